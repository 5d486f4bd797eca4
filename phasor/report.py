import re
import statistics
import sys
from pathlib import Path

from phasor import Constellation, LEVELS, read_states
from phasor.agreement import AgreementError, read_figures
from phasor.decode import FINE_STATES, fine_units

def constellation_table(folder):
    result = Constellation.from_networks(read_states(folder, "sp_{:02d}.s2p"))
    gain = result.gain_db(79e9)
    phase = result.relative_phase(79e9)
    error = result.phase_error(79e9)
    lines = ["state  levels (I, Q)  gain dB  phase deg  error deg"]
    for state in range(16):
        level_i, level_q = LEVELS[state]
        lines.append(f"{state:5d}  {level_i:+d}, {level_q:+d}        {gain[state]:7.2f}  {phase[state]:9.2f}  {error[state]:+9.2f}")
    lines.append("")
    lines.append(f"average gain at 79 GHz      {result.average_gain(79e9):7.2f} dB")
    lines.append(f"RMS gain error at 79 GHz    {result.rms_gain_error(79e9):7.2f} dB")
    for frequency in (76e9, 79e9, 81e9):
        lines.append(f"RMS phase error at {frequency / 1e9:.0f} GHz   {result.rms_phase_error(frequency):7.2f} deg")
    lines.append(f"worst S11, 76 to 81 GHz     {result.s11_worst_db(76e9, 81e9):7.2f} dB")
    lines.append(f"I/Q phase imbalance         {result.iq_phase_imbalance(79e9):+7.2f} deg")
    return "\n".join(lines)


def fine_constellation_table(folder):
    result = Constellation.from_networks(read_states(folder, "sp_fine_{:02d}.s2p", FINE_STATES), FINE_STATES)
    gain = result.gain_db(79e9)
    phase = result.relative_phase(79e9)
    error = result.phase_error(79e9)
    lines = ["fine state  units (I, Q)  gain dB  phase deg  error deg"]
    for fine_state in range(FINE_STATES):
        units_i, units_q = fine_units(fine_state)
        lines.append(f"{fine_state:10d}  {units_i:+d}, {units_q:+d}       {gain[fine_state]:7.2f}  {phase[fine_state]:9.2f}  {error[fine_state]:+9.2f}")
    lines.append("")
    lines.append(f"average gain at 79 GHz      {result.average_gain(79e9):7.2f} dB")
    lines.append(f"RMS gain error at 79 GHz    {result.rms_gain_error(79e9):7.2f} dB")
    for frequency in (76e9, 79e9, 81e9):
        lines.append(f"RMS phase error at {frequency / 1e9:.0f} GHz   {result.rms_phase_error(frequency):7.2f} deg")
    return "\n".join(lines)

def sample_number(folder):
    numbers = re.findall(r"\d+", folder.name)
    return (int(numbers[-1]) if numbers else -1, folder.name)


def mismatch_table(bench_folder, samples):
    """Each mismatch sample's RMS phase error and I/Q phase imbalance at 79 GHz, with the mean and
    3 sigma of the imbalance; sigma is the sample standard deviation."""
    logs = sorted((path for path in Path(bench_folder).rglob("post.log")), key=lambda path: sample_number(path.parent))
    if len(logs) != samples or samples < 2:
        raise SystemExit(f"{bench_folder}: {len(logs)} mismatch samples, expected {samples}")
    lines = ["sample        RMS phase error deg  I/Q phase imbalance deg"]
    imbalances = []
    for log in logs:
        try:
            figures = read_figures(log)
        except AgreementError as error:
            raise SystemExit(str(error)) from None
        missing = [name for name in ("rms_phase_79_deg", "iq_phase_imbalance_deg") if name not in figures]
        if missing:
            raise SystemExit(f"{log}: no {', '.join(missing)}")
        imbalances.append(figures["iq_phase_imbalance_deg"])
        lines.append(f"{log.parent.name:<12}  {figures['rms_phase_79_deg']:19.2f}  {figures['iq_phase_imbalance_deg']:+23.2f}")
    mean = statistics.mean(imbalances)
    sigma = statistics.stdev(imbalances)
    lines.append("")
    lines.append(f"I/Q phase imbalance, {len(imbalances)} samples: mean {mean:+.2f} deg, 3 sigma {3 * sigma:.2f} deg")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--mismatch":
        print(mismatch_table(Path(sys.argv[2]), int(sys.argv[3])))
    elif len(sys.argv) == 2:
        print(constellation_table(Path(sys.argv[1])))
        print()
        print(fine_constellation_table(Path(sys.argv[1])))
    else:
        raise SystemExit("usage: python3 -m phasor.report RUN_FOLDER, or python3 -m phasor.report --mismatch BENCH_FOLDER SAMPLES")
