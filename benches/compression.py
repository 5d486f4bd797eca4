import os
from pathlib import Path

import numpy as np

from phasor.compression import CompressionError, read_sp_gains, read_swing, small_tone_error, swing_figures, tone_gain_db
from phasor.ring import swing

TONE = 79e9
AMPLITUDE = {"small": 0.01589, "large": 0.1589}
WINDOW = (0.65e-9, 1.0e-9)
STAGES = ("q1", "q3", "q4", "vga_i_ce", "vga_q_ce", "buffer_input", "buffer_cascode")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    gains, worst_state = read_sp_gains(run / "compression_sp")
    drops, small = {}, {}
    for state in sorted({0, worst_state}):
        tone = {}
        for level in AMPLITUDE:
            data = np.loadtxt(run / f"compression_{state}_{level}")
            if data.ndim != 2 or data.shape[1] != 2 * (1 + len(STAGES)):
                raise CompressionError(f"compression_{state}_{level}: expected the output and {len(STAGES)} collector currents")
            tone[level] = tone_gain_db(data[:, 0], data[:, 1], TONE, AMPLITUDE[level], *WINDOW)
            if level == "large":
                for index, stage in enumerate(STAGES):
                    current = data[:, 2 * index + 3]
                    inside = (data[:, 0] >= WINDOW[0]) & (data[:, 0] <= WINDOW[1])
                    peak = swing(data[:, 0], current, *WINDOW) / 2
                    print(f"peak_ratio_{stage}_state_{state} = {peak / np.mean(current[inside]):.4f}")
        drops[state] = tone["small"] - tone["large"]
        small[state] = tone["small"]
        print(f"gain_small_state_{state}_db = {tone['small']:.3f}")
        print(f"gain_large_state_{state}_db = {tone['large']:.3f}")
        print(f"gain_sp_state_{state}_db = {gains[state]:.3f}")
        print(f"tone_against_sp_state_{state}_db = {tone['small'] - gains[state]:.3f}")
        print(f"gain_drop_state_{state}_db = {drops[state]:.3f}")
        figures = swing_figures(read_swing(run / f"compression_{state}_swing"))
        print(f"vce_tone_max_state_{state}_v = {figures['vce_max_v']:.4f}")
        print(f"vce_tone_min_state_{state}_v = {figures['vce_min_v']:.4f}")
        print(f"note: state {state} highest VCE {figures['worst_high'][0]:.3f} V at {figures['worst_high'][1]}, "
              f"lowest {figures['worst_low'][0]:.3f} V at {figures['worst_low'][1]}")
        drops[state] = (drops[state], figures)
    error, error_state = small_tone_error(small, gains)
    print(f"compressing_state = {worst_state}")
    print(f"small_tone_sp_error_db = {error:.3f}")
    print(f"note: the small tone is furthest from .sp in state {error_state}")
    print(f"gain_drop_db = {max(drop for drop, _ in drops.values()):.3f}")
    print(f"vce_tone_max_v = {max(figures['vce_max_v'] for _, figures in drops.values()):.4f}")
    print(f"vce_tone_min_v = {min(figures['vce_min_v'] for _, figures in drops.values()):.4f}")


if __name__ == "__main__":
    main()
