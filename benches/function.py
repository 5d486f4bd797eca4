import os
import sys
from pathlib import Path

import numpy as np

from phasor.tone import function_figures, tone_phasor, usage, windows

TONE = 79e9
SETTLE = 0.14e-9
LEAST_POINTS_PER_PERIOD = 40
BENCHES = {"function": 16, "fine": 32}


def main():
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1] not in BENCHES):
        raise SystemExit(f"usage: function.py [{' | '.join(BENCHES)}]")
    states = BENCHES[sys.argv[1] if len(sys.argv) == 2 else "function"]
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(run / "function_out")
    if data.ndim != 2 or data.shape[1] != 6:
        raise SystemExit("function_out: expected time and value columns for three vectors")
    time, output, window_a, window_b = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    first = windows(time, window_a)
    second = windows(time, window_b)
    if len(first) != states or len(second) != states:
        raise SystemExit(f"found {len(first)} and {len(second)} tone windows, expected {states} of each")
    phasors = []
    for spans in (first, second):
        phasors.append([tone_phasor(time, output, TONE, start + SETTLE, stop) for start, stop in spans])
    figures = function_figures(*phasors, states=states)
    steps = np.concatenate([np.diff(time[(time >= start + SETTLE) & (time <= stop)]) for start, stop in first + second])
    points_per_period = 1.0 / (TONE * np.mean(steps))
    if points_per_period < LEAST_POINTS_PER_PERIOD:
        raise SystemExit(f"{points_per_period:.1f} points a period in the read windows, fewer than {LEAST_POINTS_PER_PERIOD}: the step pacer is not working")
    print(f"rms_phase_error_deg = {figures['rms_phase_error_deg']:.4f}")
    print(f"worst_phase_error_deg = {figures['worst_phase_error_deg']:.4f}")
    print(f"worst_settling_drift_deg = {figures['worst_settling_drift_deg']:.4f}")
    seconds, points = usage(run / "function_usage")
    print(f"points_per_period = {points_per_period:.1f}")
    print(f"transient_seconds = {seconds:.1f}")
    print(f"time_points = {points}")
    print(f"microseconds_per_point = {1e6 * seconds / points:.1f}")
    for state in range(states):
        print(f"phase_error_state_{state}_deg = {figures['error'][state]:.4f}")
        print(f"drift_state_{state}_deg = {figures['drift'][state]:.4f}")
        print(f"gain_state_{state}_db = {figures['gain'][state] - 20 * np.log10(0.01):.4f}")
        print(f"phase_state_{state}_deg = {figures['phase'][state]:.4f}")


if __name__ == "__main__":
    main()
