import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from phasor.decode import STATES
from phasor.model import (
    FIT_FREQUENCIES,
    TONE,
    ModelError,
    amplitude_of_dbm,
    block_responses,
    circuit_deck,
    fit_knee,
    fit_stage,
    model_card,
    model_deck,
    p1db,
    read_ac,
    read_compressing_state,
    read_model_tones,
    read_tone,
    rms_phase_error,
    run_tool,
    state_weight,
    state_check,
    tone_gains,
    tone_phasors,
    tone_schedule,
)
from phasor.spice import SpiceOutputError, read_sparameters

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
    return runs


def fit_knees(folder, blocks, tone_states):
    """Each stage's knee from the stepped tones of the circuit, with each stage's input as read."""
    _, windows, _ = tone_schedule(TONE_LEVELS_DBM)
    incident = np.array([amplitude_of_dbm(level) / 2.0 for level in TONE_LEVELS_DBM])
    point = FIT_FREQUENCIES.index(TONE)
    readings = {}
    for state in tone_states:
        time_axis, signals = read_tone(folder / f"tone_state_{state}")
        readings[state] = tone_phasors(time_axis, signals, windows)
    knees = {}
    for side in ("i", "q"):
        drive = np.concatenate([readings[s][side][0] / incident[0] * incident for s in tone_states])
        measured = np.concatenate([np.abs(readings[s][side]) for s in tone_states])
        knees[f"iq_{side}"] = fit_knee(drive, measured)
    drives, passes, measured = [], [], []
    for state in tone_states:
        columns = []
        passed = []
        for column, side in enumerate(("i", "q")):
            weights = blocks["weights"][point]
            columns.append(weights[side]["gain"] * readings[state][side])
            passed.append(state_weight(state, column, weights))
        columns = np.array(columns).T
        linear = columns @ np.array(passed)
        scale = readings[state]["sum"][0] / linear[0]
        drives.append(columns)
        passes.append(np.tile(np.array(passed) * scale, (len(TONE_LEVELS_DBM), 1)))
        measured.append(np.abs(readings[state]["sum"]))
    knee = fit_knee(np.vstack(drives), np.concatenate(measured), np.vstack(passes))
    knees["vga_i"] = knees["vga_q"] = knee
    drive = np.concatenate([readings[s]["sum"] * readings[s]["out"][0] / readings[s]["sum"][0] for s in tone_states])
    measured = np.concatenate([np.abs(readings[s]["out"]) for s in tone_states])
    knees["buffer"] = fit_knee(drive, measured)
    drops = {}
    for state in tone_states:
        gain = 20 * np.log10(np.abs(readings[state]["out"]) / incident)
        drops[state] = gain[0] - gain
    return knees, drops


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"]).resolve()
    started = time.monotonic()
    print("note: every figure below named model_ or phase_agreement comes from the Verilog-A model fitted at this corner;"
          " circuit_ figures come from the circuit in the same command")

    # circuit: block nodes in every state, and the stepped tones
    runs = circuit_runs(folder, settings)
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
    knees, drops = fit_knees(folder, blocks, tone_states)
    for key, (knee, misfit_db, ceiling) in knees.items():
        stages[key].knee = knee
        print(f"note: {key} knee {knee:.4g} V, misfit {misfit_db:.3f} dB" + (", no compression seen" if ceiling else ""))
    for state, drop in drops.items():
        level = TONE_LEVELS_DBM.index(-12.0)
        figure(f"circuit_gain_drop_12dbm_state_{state}_db", drop[level], 4)
    weights = blocks["weights"][point]
    for side in ("i", "q"):
        levels = ", ".join(f"{abs(value):.4f} at {np.angle(value, deg=True):+.2f} deg" for value in weights[side]["levels"])
        crossed = weights[side]["crossed"]
        print(f"note: {side} weights of levels 1 and 2 {levels}, crossed outputs {abs(crossed):.4f} at {np.angle(crossed, deg=True):+.2f} deg")
    print(f"note: odd states' summing node {abs(weights['odd']):.4f} at {np.angle(weights['odd'], deg=True):+.2f} deg")
    card = folder / "phasor_card.spice"
    card.write_text(model_card(stages, weights))

    # model: compile, then small signal and the tone sweep in every state
    seconds = run_tool(["openvaf", str(ROOT / "model/phasor.va"), "-o", str(folder / "phasor.osdi")], folder / "openvaf.log", 2, folder)
    print(f"note: openvaf took {seconds:.1f} s")
    amplitudes = [amplitude_of_dbm(level) for level in SWEEP_DBM]
    deck = folder / "model.sp"
    deck.write_text(model_deck(card, folder / "phasor.osdi", amplitudes))
    seconds = run_tool(["ngspice", "-b", deck.name], folder / "model.log", MODEL_MINUTES, folder)
    print(f"note: model runs took {seconds:.0f} s")
    model_s21 = []
    for state in range(STATES):
        try:
            frequency, s = read_sparameters(folder / f"model_sp_state_{state}")
        except SpiceOutputError as error:
            raise ModelError(f"model .sp: {error}") from None
        index = np.flatnonzero(np.abs(frequency - TONE) < 1e-6 * TONE)
        if index.size != 1:
            raise ModelError(f"model .sp of state {state} has no point at 79 GHz")
        model_s21.append(s[index[0], 1, 0])
    model_s21 = np.array(model_s21)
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
    print("note: p1db_avg_79_dbm and p1db_worst_79_dbm are the model's, from its tone sweep; "
          "phase_agreement_deg is the model's RMS phase error at 79 GHz less the circuit's, in magnitude")
    print(f"note: the whole command took {time.monotonic() - started:.0f} s")
    if check["failures"]:
        raise ModelError(
            f"the model misses the circuit's S21 at 79 GHz by more than {GAIN_TOLERANCE_DB} dB or "
            f"{PHASE_TOLERANCE_DEG} deg in states {check['failures']} (worst {check['worst_gain'][0]:+.2f} dB "
            f"in state {check['worst_gain'][1]}, {check['worst_phase'][0]:+.2f} deg in state {check['worst_phase'][1]})")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
