import os
from pathlib import Path

from phasor.headroom import parse_show

BLOCKS = {
    "iqgen": "xdut.xiq.",
    "vga_i": "xdut.xvga_i.",
    "vga_q": "xdut.xvga_q.",
    "combiner": "xdut.xcombiner.",
    "bias": "xdut.xbias.",
}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = parse_show((run / "power_bipolars").read_text(), needed=("ic", "ie"))
    unassigned = set(devices)
    for block, prefix in BLOCKS.items():
        members = [name for name in devices if name.startswith("q." + prefix)]
        unassigned -= set(members)
        collector = sum(devices[name]["ic"] for name in members)
        print(f"{block}_collector_ma = {1e3 * collector:.4f}")
    if unassigned:
        raise SystemExit(f"bipolars outside the known blocks: {sorted(unassigned)[:4]}")


if __name__ == "__main__":
    main()
