import os
import sys
from pathlib import Path

import numpy as np

from phasor import Constellation, mu_edwards_sinsky, read_states, write_touchstone
from phasor.decode import FINE_STATES
from phasor.spice import read_sparameters

STATES = 16


def figure(name, value):
    print(f"{name} = {value:.6g}")


def touchstone_files(run, prefix, states=STATES):
    for state in range(states):
        frequency, s = read_sparameters(run / f"{prefix}_state_{state}")
        write_touchstone(run / f"{prefix}_{state:02d}.s2p", frequency, s, f"beam state {state}, written by benches/sparameters.py")
    return frequency.size


def constellation(run):
    points = touchstone_files(run, "sp")
    result = Constellation.from_networks(read_states(run, "sp_{:02d}.s2p", STATES, points))
    for frequency, name in ((76e9, "76"), (79e9, "79"), (81e9, "81")):
        figure(f"rms_phase_{name}_deg", result.rms_phase_error(frequency))
    figure("gain_avg_79_db", result.average_gain(79e9))
    figure("rms_gain_worst_db", result.rms_gain_error_worst(76e9, 81e9))
    figure("rms_gain_79_db", result.rms_gain_error(79e9))
    figure("s11_worst_db", result.s11_worst_db(76e9, 81e9))
    figure("iq_phase_imbalance_79_deg", result.iq_phase_imbalance(79e9))
    figure("iq_gain_imbalance_79_db", result.iq_gain_imbalance_db(79e9))
    gain = result.gain_db(79e9)
    phase = result.relative_phase(79e9)
    error = result.phase_error(79e9)
    for state in range(STATES):
        figure(f"gain_state_{state}_db", gain[state])
        figure(f"phase_state_{state}_deg", phase[state])
        figure(f"phase_error_state_{state}_deg", error[state])
    fine_constellation(run)


def fine_touchstone_files(run):
    """All 32 fine states on the odd states' 76 to 81 GHz grid: even ones from the 4-bit runs."""
    frequency, _ = read_sparameters(run / "sp_fine_state_1")
    for fine_state in range(FINE_STATES):
        if fine_state % 2:
            grid, s = read_sparameters(run / f"sp_fine_state_{fine_state}")
        else:
            wide, s = read_sparameters(run / f"sp_state_{fine_state // 2}")
            picked = [int(np.argmin(np.abs(wide - point))) for point in frequency]
            grid, s = wide[picked], s[picked]
        if grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9):
            raise SystemExit(f"fine state {fine_state}: its frequencies are not those of the odd states")
        write_touchstone(run / f"sp_fine_{fine_state:02d}.s2p", grid, s, f"fine state {fine_state}, written by benches/sparameters.py")
    return frequency.size


def fine_constellation(run):
    points = fine_touchstone_files(run)
    result = Constellation.from_networks(read_states(run, "sp_fine_{:02d}.s2p", FINE_STATES, points), FINE_STATES)
    for frequency, name in ((76e9, "76"), (79e9, "79"), (81e9, "81")):
        figure(f"fine_rms_phase_{name}_deg", result.rms_phase_error(frequency))
    figure("fine_gain_avg_79_db", result.average_gain(79e9))
    figure("fine_rms_gain_worst_db", result.rms_gain_error_worst(76e9, 81e9))
    figure("fine_rms_gain_79_db", result.rms_gain_error(79e9))
    gain = result.gain_db(79e9)
    error = result.phase_error(79e9)
    for fine_state in range(1, FINE_STATES, 2):
        figure(f"fine_gain_state_{fine_state}_db", gain[fine_state])
        figure(f"fine_phase_error_state_{fine_state}_deg", error[fine_state])


def mismatch(run):
    points = touchstone_files(run, "mismatch")
    result = Constellation.from_networks(read_states(run, "mismatch_{:02d}.s2p", STATES, points))
    figure("rms_phase_79_deg", result.rms_phase_error(79e9))
    figure("iq_phase_imbalance_deg", result.iq_phase_imbalance(79e9))
    figure("gain_avg_79_db", result.average_gain(79e9))


def fine_mismatch(run):
    points = touchstone_files(run, "mismatch_fine", FINE_STATES)
    result = Constellation.from_networks(read_states(run, "mismatch_fine_{:02d}.s2p", FINE_STATES, points), FINE_STATES)
    figure("rms_phase_79_deg", result.rms_phase_error(79e9))
    figure("iq_phase_imbalance_deg", result.iq_phase_imbalance(79e9))
    figure("gain_avg_79_db", result.average_gain(79e9))


def stability(run):
    points = touchstone_files(run, "stab")
    networks = read_states(run, "stab_{:02d}.s2p", STATES, points)
    mu = np.array([mu_edwards_sinsky(network.s) for network in networks])
    state, point = np.unravel_index(np.argmin(mu), mu.shape)
    figure("mu_min", mu[state, point])
    figure("mu_min_state", state)
    figure("mu_min_frequency_ghz", networks[state].f[point] / 1e9)


if __name__ == "__main__":
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    {"sp": constellation, "stab": stability, "mismatch": mismatch, "mismatch_fine": fine_mismatch}[sys.argv[1]](run)
