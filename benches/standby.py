import os
from pathlib import Path

import numpy as np

from phasor.standby import StandbyError, limit_figures, read_limits, read_sp, settling_time, tone_error, wake_time, window_average
from phasor.tone import tone_phasor, usage, windows

TONE = 79e9
SETTLE = 0.14e-9
LEAST_POINTS_PER_PERIOD = 40
TONE_AMPLITUDE = 0.02
REFERENCE_AMPERES = 50e-6
REFERENCE_OHMS = 1e6
STANDBY_START = 100e-9
WAKE_START = 700e-9
AWAKE_READ = (50e-9, 100e-9)
STANDBY_READ = (500e-9, 700e-9)
WINDOW_DELAYS = (0.1e-6, 0.2e-6, 0.3e-6, 0.5e-6, 0.7e-6, 1.0e-6, 1.4e-6)
RAILS = ("vb_ce", "vb_cb", "vb_vga", "vb_mx", "vb_buf", "vb_cbuf")
COLUMNS = ("vcc_current", "vlogic_current", "iref", "pd", "window", "rfout") + RAILS


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(run / "standby_out")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise StandbyError(f"standby_out: expected time and value columns for {len(COLUMNS)} vectors")
    time = data[:, 0]
    column = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}

    # supply currents
    awake = -window_average(time, column["vcc_current"] + column["vlogic_current"], *AWAKE_READ)
    vcc = -window_average(time, column["vcc_current"], *STANDBY_READ)
    vlogic = -window_average(time, column["vlogic_current"], *STANDBY_READ)
    diverted = REFERENCE_AMPERES - window_average(time, column["iref"], *STANDBY_READ) / REFERENCE_OHMS
    print(f"awake_supply_current_ua = {1e6 * awake:.3f}")
    print(f"supply_current_ua = {1e6 * (vcc + vlogic):.4f}")
    print(f"vcc_current_ua = {1e6 * vcc:.4f}")
    print(f"vlogic_current_ua = {1e6 * vlogic:.4f}")
    print(f"iref_diverted_ua = {1e6 * diverted:.3f}")

    # hbt limits
    figures = limit_figures(read_limits(run / "standby_limits"))
    for name in ("vce_max_v", "vce_min_v", "veb_reverse_max_v", "vce_off_max_v"):
        value, device = figures[name]
        print(f"{name} = {value:.4f}")
        print(f"note: {name} at {device}")

    # wake-up windows against .sp
    reference = read_sp(run / "standby_sp")
    spans = windows(time, column["window"])
    if len(spans) != len(WINDOW_DELAYS):
        raise StandbyError(f"found {len(spans)} tone windows, expected {len(WINDOW_DELAYS)}")
    delays, gains, phases, steps = [], [], [], []
    for (start, stop), planned in zip(spans, WINDOW_DELAYS):
        delay = start - WAKE_START
        if abs(delay - planned) > 1e-9:
            raise StandbyError(f"a window starts {1e6 * delay:.3f} us after pd falls, planned {1e6 * planned:.3f} us")
        phasor = tone_phasor(time, column["rfout"], TONE, start + SETTLE, stop)
        # the source is a sine, a cosine 90 degrees late, behind the port's 50 ohm
        gain, phase = tone_error(2 * phasor * 1j / TONE_AMPLITUDE, reference)
        delays.append(planned)
        gains.append(gain)
        phases.append(phase)
        steps.append(np.diff(time[(time >= start + SETTLE) & (time <= stop)]))
    points_per_period = 1.0 / (TONE * np.mean(np.concatenate(steps)))
    if points_per_period < LEAST_POINTS_PER_PERIOD:
        raise StandbyError(f"{points_per_period:.1f} points a period in the read windows, fewer than {LEAST_POINTS_PER_PERIOD}: the step pacer is not working")
    print(f"wake_time_us = {1e6 * wake_time(delays, gains, phases):.3f}")
    print(f"sp_gain_79_db = {20 * np.log10(abs(reference)):.4f}")
    for index, (delay, gain, phase) in enumerate(zip(delays, gains, phases), start=1):
        print(f"window_{index}_delay_us = {1e6 * delay:.3f}")
        print(f"window_{index}_gain_error_db = {max(gain, -999.0):.4f}")
        print(f"window_{index}_phase_error_deg = {phase:.4f}")

    # rail start-up from standby
    for rail in RAILS:
        print(f"settle_{rail}_us = {1e6 * settling_time(time, column[rail], WAKE_START):.4f}")

    seconds, points = usage(run / "standby_usage")
    print(f"points_per_period = {points_per_period:.1f}")
    print(f"transient_seconds = {seconds:.1f}")
    print(f"time_points = {points}")


if __name__ == "__main__":
    main()
