import os
from pathlib import Path

from phasor.loop import least_damped, read_impedance

STATES = (0, 2, 4, 6, 12)
MODES = {1: "common", -1: "differential"}
SITES = ("vga_i_base", "vga_i_collector", "vga_q_base", "vga_q_collector")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    sweeps = {}
    for state in STATES:
        for mode, mode_name in MODES.items():
            for index, site in enumerate(SITES):
                sweeps[(state, site, mode_name)] = read_impedance(run / f"loop_{state}_{mode}_{index}")
    damping, (state, site, mode), frequency = least_damped(sweeps)
    print(f"damping_min = {damping:.4f}")
    print(f"note: least damped resonance at {frequency / 1e9:.1f} GHz in state {state}, {site}, {mode} mode")


if __name__ == "__main__":
    main()
