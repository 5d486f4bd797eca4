import sys
from pathlib import Path

from phasor import Constellation, LEVELS, read_states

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

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m phasor.report RUN_FOLDER")
    print(constellation_table(Path(sys.argv[1])))
