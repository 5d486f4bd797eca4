import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """A run's wall time: from the first file that signoff writes into its folder to the last that the run or its post writes."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise SystemExit(f"{folder}: fewer than two files, so no time can be read")
    return max(times) - min(times)


def place(signoff_folder, spec):
    parts = spec.relative_to(signoff_folder).parts[:-1]
    if "faults" in parts:
        return f"{parts[0]}, fault {parts[parts.index('faults') + 1]}"
    return parts[0]


def bench_times(signoff_folder):
    """{(bench, place): [runs, seconds]} over every run folder spec/BENCH/RUN under a signoff output folder."""
    signoff_folder = Path(signoff_folder)
    totals = defaultdict(lambda: [0, 0.0])
    for spec in sorted(signoff_folder.rglob("spec")):
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                total = totals[(bench.name, place(signoff_folder, spec))]
                total[0] += 1
                total[1] += run_seconds(run)
    if not totals:
        raise SystemExit(f"{signoff_folder}: no run folders")
    return dict(totals)


def table(totals):
    lines = ["| Bench | Where | Runs | Wall time of its runs, s |", "|---|---|---|---|"]
    for (bench, where), (runs, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {where} | {runs} | {seconds:.0f} |")
    lines.append(f"| all | | {sum(runs for runs, _ in totals.values())} | {sum(seconds for _, seconds in totals.values()):.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/bench_times.py SIGNOFF_FOLDER (build/signoff of a run)")
    print(table(bench_times(sys.argv[1])))
