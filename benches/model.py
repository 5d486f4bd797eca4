import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from phasor.decode import FINE_STATES, STATES
from phasor.model import (
    FIT_FREQUENCIES,
    TONE,
    ModelError,
    amplitude_of_dbm,
    average_noise_figure,
    block_responses,
    fine_responses,
    fine_s21,
    fit_noise_density,
    fit_stage,
    p1db,
    rms_phase_error,
    stage_knees,
    state_check,
)
from phasor.model_runs import (
    circuit_deck,
    model_card,
    model_deck,
    read_ac,
    read_compressing_state,
    read_input_noise,
    read_model_tones,
    read_s21,
    read_tone,
    run_tool,
    tone_gains,
    tone_phasors,
    tone_schedule,
)

ROOT = Path.cwd()
TONE_LEVELS_DBM = (-30.0, -12.0, -9.0, -6.0)
# the model's sweep: a small-signal reference, then 2 dB steps through the compression
SWEEP_DBM = (-30.0,) + tuple(float(level) for level in range(-20, 7, 2))
GAIN_TOLERANCE_DB = 0.5
PHASE_TOLERANCE_DEG = 3.0
CIRCUIT_MINUTES = 8
MODEL_MINUTES = 4


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)} (run it through signoff sim)")
    return {name: os.environ[name] for name in names}


def circuit_runs(folder, settings):
    deck = folder / "circuit.sp"
    deck.write_text(circuit_deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], ROOT, TONE_LEVELS_DBM))
    seconds = run_tool(["ngspice", "-b", deck.name], folder / "circuit.log", CIRCUIT_MINUTES, folder)
    print(f"note: circuit runs took {seconds:.0f} s")
    runs = {state: read_ac(folder / f"ac_state_{state}", FIT_FREQUENCIES) for state in range(STATES)}
    fine_runs = {state: read_ac(folder / f"ac_fine_state_{state}", FIT_FREQUENCIES) for state in range(1, FINE_STATES, 2)}
    input_noise = [read_input_noise(folder / f"noise_state_{state}") for state in range(STATES)]
    return runs, fine_runs, input_noise


def tone_readings(folder, tone_states):
    """Each tone state's phasors of the I, Q, summing-node and output signals at each level."""
    _, windows, _ = tone_schedule(TONE_LEVELS_DBM)
    readings = {}
    for state in tone_states:
        time_axis, signals = read_tone(folder / f"tone_state_{state}")
        readings[state] = tone_phasors(time_axis, signals, windows)
    return readings


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"]).resolve()
    started = time.monotonic()
    print("note: every figure below named model_ or phase_agreement comes from the Verilog-A model fitted at this corner;"
          " circuit_ figures come from the circuit in the same command")

    # circuit: block nodes and noise in every state, the fine states, and the stepped tones
    runs, fine_runs, input_noise = circuit_runs(folder, settings)
    blocks = block_responses(runs, FIT_FREQUENCIES)
    point = FIT_FREQUENCIES.index(TONE)
    circuit_s21 = blocks["s21"][:, point]
    compressing = read_compressing_state(folder / "compressing_state", circuit_s21)
    tone_states = sorted({0, compressing})
    circuit_rms = rms_phase_error(circuit_s21)
    figure("circuit_rms_phase_79_deg", circuit_rms)
    figure("circuit_gain_avg_79_db", float(np.mean(20 * np.log10(np.abs(circuit_s21)))))
    figure("compressing_state", compressing)
    figure("weight_misfit_79", blocks["weight_misfit"][point])

    # fit: each stage's response at 76, 79 and 81 GHz, then its knee
    stages = {}
    for key in ("iq_i", "iq_q", "vga_i", "vga_q", "buffer"):
        stage, misfit_db, misfit_deg = fit_stage(np.array(FIT_FREQUENCIES), blocks[key])
        stages[key] = stage
        print(f"note: {key} gain {stage.gain:.4g}, centre {stage.centre / 1e9:.2f} GHz, Q {stage.q:.3g}, "
              f"all-pass {stage.allpass / 1e9:.1f} GHz, misfit {misfit_db:.3f} dB {misfit_deg:.2f} deg")
    incident = np.array([amplitude_of_dbm(level) / 2.0 for level in TONE_LEVELS_DBM])
    knees, drops = stage_knees(tone_readings(folder, tone_states), blocks["weights"][point], incident)
    for key, (knee, misfit_db, ceiling) in knees.items():
        stages[key].knee = knee
        print(f"note: {key} knee {knee:.4g} V, misfit {misfit_db:.3f} dB" + (", no compression seen" if ceiling else ""))
    for state, drop in drops.items():
        level = TONE_LEVELS_DBM.index(-12.0)
        figure(f"circuit_gain_drop_12dbm_state_{state}_db", drop[level], 4)

    # fit: the fine states' weights of 1 and 3 units, the 16 states' weights held
    fine = fine_responses(fine_runs, blocks["weights"][point], blocks["iq_i"][point], blocks["iq_q"][point])
    weights = fine["weights"]
    circuit_fine_s21 = fine_s21(circuit_s21, fine["s21"])
    circuit_fine_rms = rms_phase_error(circuit_fine_s21)
    figure("circuit_fine_rms_phase_79_deg", circuit_fine_rms)
    figure("fine_weight_misfit_79", fine["weight_misfit"])
    for side in ("i", "q"):
        levels = ", ".join(f"{abs(value):.4f} at {np.angle(value, deg=True):+.2f} deg" for value in weights[side]["levels"])
        units = ", ".join(f"{abs(value):.4f} at {np.angle(value, deg=True):+.2f} deg" for value in weights[side]["fine"])
        crossed = weights[side]["crossed"]
        print(f"note: {side} weights of levels 1 and 2 {levels}, crossed outputs {abs(crossed):.4f} at {np.angle(crossed, deg=True):+.2f} deg")
        print(f"note: {side} weights of 1 and 3 units {units}")
    print(f"note: odd states' summing node {abs(weights['odd']):.4f} at {np.angle(weights['odd'], deg=True):+.2f} deg")

    # fit: the input noise density that gives the circuit's average noise figure
    density, circuit_nf, circuit_nf_states = fit_noise_density(input_noise)
    figure("circuit_nf_79_db", circuit_nf, 5)
    print(f"note: circuit noise figure at 79 GHz from {min(circuit_nf_states):.2f} dB (state {int(np.argmin(circuit_nf_states))}) "
          f"to {max(circuit_nf_states):.2f} dB (state {int(np.argmax(circuit_nf_states))}); input noise density {density:.4g} V^2/Hz")
    card = folder / "phasor_card.spice"
    card.write_text(model_card(stages, weights, density))

    # model: compile, then small signal, noise and the tone sweep in every state
    seconds = run_tool(["openvaf", str(ROOT / "model/phasor.va"), "-o", str(folder / "phasor.osdi")], folder / "openvaf.log", 2, folder)
    print(f"note: openvaf took {seconds:.1f} s")
    amplitudes = [amplitude_of_dbm(level) for level in SWEEP_DBM]
    deck = folder / "model.sp"
    deck.write_text(model_deck(card, folder / "phasor.osdi", amplitudes))
    seconds = run_tool(["ngspice", "-b", deck.name], folder / "model.log", MODEL_MINUTES, folder)
    print(f"note: model runs took {seconds:.0f} s")
    model_s21 = np.array([read_s21(folder / f"model_sp_state_{state}") for state in range(STATES)])
    check = state_check(model_s21, circuit_s21, GAIN_TOLERANCE_DB, PHASE_TOLERANCE_DEG)
    model_rms = rms_phase_error(model_s21)
    tones = read_model_tones(folder / "model_tones_0", range(STATES), amplitudes)
    gains = tone_gains(tones, TONE, range(STATES), amplitudes)
    points = {}
    for state in range(STATES):
        points[state] = p1db(SWEEP_DBM, gains[state])
        figure(f"model_gain_state_{state}_db", 20 * math.log10(abs(model_s21[state])), 5)
        figure(f"model_gain_error_state_{state}_db", check["gain"][state], 4)
        figure(f"model_phase_error_state_{state}_deg", check["phase"][state], 4)
        figure(f"model_p1db_state_{state}_dbm", points[state], 4)
    for state, drop in drops.items():
        model_drop = gains[state][0] - np.interp(-12.0, SWEEP_DBM, gains[state])
        figure(f"model_gain_drop_12dbm_state_{state}_db", model_drop, 4)
    figure("model_rms_phase_79_deg", model_rms)
    figure("model_worst_gain_error_db", check["worst_gain"][0], 4)
    figure("model_worst_phase_error_deg", check["worst_phase"][0], 4)
    figure("p1db_avg_79_dbm", float(np.mean(list(points.values()))), 5)
    figure("p1db_worst_79_dbm", min(points.values()), 5)
    figure("phase_agreement_deg", abs(model_rms - circuit_rms), 4)

    # model: the fine states
    model_odd_s21 = np.array([read_s21(folder / f"model_sp_fine_state_{state}") for state in range(1, FINE_STATES, 2)])
    model_fine_s21 = fine_s21(model_s21, model_odd_s21)
    fine_check = state_check(model_fine_s21, circuit_fine_s21, GAIN_TOLERANCE_DB, PHASE_TOLERANCE_DEG)
    model_fine_rms = rms_phase_error(model_fine_s21)
    for state in range(1, FINE_STATES, 2):
        figure(f"model_gain_error_fine_state_{state}_db", fine_check["gain"][state], 4)
        figure(f"model_phase_error_fine_state_{state}_deg", fine_check["phase"][state], 4)
    figure("model_fine_rms_phase_79_deg", model_fine_rms)
    figure("model_fine_worst_gain_error_db", fine_check["worst_gain"][0], 4)
    figure("model_fine_worst_phase_error_deg", fine_check["worst_phase"][0], 4)
    figure("fine_phase_agreement_deg", abs(model_fine_rms - circuit_fine_rms), 4)

    # model: its noise figure, as the circuit's is taken
    model_nf, _ = average_noise_figure([read_input_noise(folder / f"model_noise_state_{state}") for state in range(STATES)])
    figure("model_nf_79_db", model_nf, 5)
    figure("nf_agreement_db", abs(model_nf - circuit_nf), 4)
    print("note: p1db_avg_79_dbm and p1db_worst_79_dbm are the model's, from its tone sweep; phase_agreement_deg and "
          "fine_phase_agreement_deg are the model's RMS phase error at 79 GHz less the circuit's, over the 16 states "
          "and the 32 fine states, and nf_agreement_db the model's noise figure at 79 GHz less the circuit's, each in magnitude")
    print(f"note: the whole command took {time.monotonic() - started:.0f} s")
    failures = [f"state {state}" for state in check["failures"]] + [f"fine state {state}" for state in fine_check["failures"] if state % 2]
    if failures:
        raise ModelError(
            f"the model misses the circuit's S21 at 79 GHz by more than {GAIN_TOLERANCE_DB} dB or "
            f"{PHASE_TOLERANCE_DEG} deg in {', '.join(failures)} (worst {check['worst_gain'][0]:+.2f} dB "
            f"in state {check['worst_gain'][1]}, {check['worst_phase'][0]:+.2f} deg in state {check['worst_phase'][1]}; "
            f"over the fine states {fine_check['worst_gain'][0]:+.2f} dB in fine state {fine_check['worst_gain'][1]}, "
            f"{fine_check['worst_phase'][0]:+.2f} deg in fine state {fine_check['worst_phase'][1]})")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
