import math
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from phasor.decode import FINE_STATES, STATES
from phasor.model import SIDES, TONE, ModelError, amplitude_of_dbm
from phasor.noise import NoiseError, read_noise_print
from phasor.spice import SpiceOutputError, read_sparameters, read_wrdata
from phasor.tone import tone_phasor

AC_NODES = ("rfin", "i_p", "i_n", "q_p", "q_n", "sum_p", "sum_n", "rfout")
TONE_NODES = ("i_p", "i_n", "q_p", "q_n", "sum_p", "sum_n", "rfout")
TONE_LINE = re.compile(r"^tone\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)$")


def read_ac(path, frequencies=None):
    """One state's ac run: the frequency and the phasor of each node in AC_NODES."""
    try:
        frequency, values = read_wrdata(path, len(AC_NODES))
    except SpiceOutputError as error:
        raise ModelError(f"block ac result: {error}") from None
    if frequencies is not None:
        missing = [f for f in frequencies if not np.any(np.abs(frequency - f) <= 1e-6 * f)]
        if missing:
            raise ModelError(f"{path}: no point at {', '.join(f'{f / 1e9:g}' for f in missing)} GHz")
    return frequency, {node: values[:, column] for column, node in enumerate(AC_NODES)}


def read_tone(path):
    """A tone run's time and the differential I, Q and summing-node voltages and rfout."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file (did the tone run finish?)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: garbled: {error}") from None
    if data.shape[0] < 100 or data.shape[1] != 2 * len(TONE_NODES):
        raise ModelError(f"{path}: expected {2 * len(TONE_NODES)} columns of {len(TONE_NODES)} nodes, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    time = data[:, 0]
    if not np.allclose(data[:, 0::2], time[:, None]):
        raise ModelError(f"{path}: the nodes have different time scales")
    value = {node: data[:, 2 * column + 1] for column, node in enumerate(TONE_NODES)}
    return time, {
        "i": value["i_p"] - value["i_n"],
        "q": value["q_p"] - value["q_n"],
        "sum": value["sum_p"] - value["sum_n"],
        "out": value["rfout"],
    }


def tone_phasors(time, signals, windows, frequency=TONE):
    """Each signal's phasor in each window of whole periods: {signal: array over the windows}."""
    return {name: np.array([tone_phasor(time, value, frequency, start, stop) for start, stop in windows])
            for name, value in signals.items()}


def amplitude_key(amplitude):
    """An amplitude as the model deck writes it and ngspice echoes it back."""
    return f"{amplitude:.9g}"


def read_model_tones(path, states, amplitudes):
    """The model sweep's lines 'tone STATE AMPLITUDE COSINE SINE', one for every state and amplitude."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file (did the model sweep run?)")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = TONE_LINE.match(line)
        if not match:
            raise ModelError(f"{path}:{number}: unread line: {line}")
        try:
            state, amplitude, cosine, sine = int(match.group(1)), *(float(match.group(k)) for k in (2, 3, 4))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line}") from None
        if not all(math.isfinite(value) for value in (amplitude, cosine, sine)):
            raise ModelError(f"{path}:{number}: a value is not finite")
        found[(state, amplitude_key(amplitude))] = complex(cosine, sine)
    wanted = [(state, amplitude_key(amplitude)) for state in states for amplitude in amplitudes]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise ModelError(f"{path}: {len(missing)} of {len(wanted)} tones missing, first state {missing[0][0]} at {missing[0][1]} V")
    return {key: found[key] for key in wanted}


# tone steps of the circuit run: each level is held, and read over its last whole periods
TONE_SETTLE = 0.3e-9
TONE_HOLD = 0.19e-9
TONE_RAMP = 0.01e-9
TONE_READ_PERIODS = 8
TONE_SAVE_FROM = 0.15e-9


def tone_schedule(levels_dbm, frequency=TONE):
    """The envelope's PWL points (time, open-circuit amplitude), each level's read window and the stop time."""
    if len(levels_dbm) < 2 or any(b <= a for a, b in zip(levels_dbm, levels_dbm[1:])):
        raise ModelError("the tone levels must be two or more and rise")
    amplitudes = [amplitude_of_dbm(level) for level in levels_dbm]
    points = [(0.0, amplitudes[0])]
    ends = []
    time = TONE_SETTLE
    for index, amplitude in enumerate(amplitudes):
        if index:
            points.append((time + TONE_RAMP, amplitude))
            time += TONE_RAMP + TONE_HOLD
        points.append((time, amplitude))
        ends.append(time)
    read = TONE_READ_PERIODS / frequency
    windows = [(end - read, end) for end in ends]
    return points, windows, ends[-1]


def circuit_deck(header, netlist, root, levels_dbm, frequency=TONE):
    """The whole circuit's deck: ac at 76 to 81 GHz and .noise at the tone in every state, ac at 76 to 81 GHz
    in every odd fine state, then the tone steps in state 0 and the highest-gain state."""
    points, _, stop = tone_schedule(levels_dbm, frequency)
    pwl = " ".join(f"{time * 1e9:.4f}n {amplitude:.6g}" for time, amplitude in points)
    nodes = " ".join(f"v(xdut.{node})" if node != "rfout" else "v(rfout)" for node in TONE_NODES)
    ac_nodes = " ".join(f"v({node})" if node in ("rfin", "rfout") else f"v(xdut.{node})" for node in AC_NODES)
    states = " ".join(str(state) for state in range(STATES))
    odd_states = " ".join(str(state) for state in range(1, FINE_STATES, 2))
    return f"""drift-phasor model bench: the whole circuit's block nodes, ac and noise in every state, and stepped tones
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
.include {root}/benches/static_bits.spice
.include {root}/benches/held_bits.spice

* the ac source drives the ac runs, and the tone in series with it drives the transients
venvelope envelope 0 pwl({pwl})
vport_in source 0 dc 0 ac 1 portnum 1 z0 50
btone rfin source v = v(envelope) * sin({2 * math.pi * frequency:.12g} * time)
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set worst_state = 0
set worst_gain = 0
foreach code {states}
  .include {root}/benches/static_bits.control
  ac lin 6 76g 81g
  wrdata ac_state_$code {ac_nodes}
  let gain = mag(v(rfout)[3])
  if gain > $worst_gain
    set worst_gain = "$&gain"
    set worst_state = $code
  end
  destroy all
  * the ports' own resistances are noiseless, so the figure is the circuit's against a 290 K source
  noise v(rfout) vport_in lin 1 {frequency / 1e9:.9g}g {frequency / 1e9:.9g}g 1
  setplot noise1
  print all > noise_state_$code
  destroy all
end
echo "compressing_state $worst_state" >> compressing_state

* the odd fine states; the even ones are the states above
foreach code {odd_states}
  .include {root}/benches/fine_bits.control
  ac lin 6 76g 81g
  wrdata ac_fine_state_$code {ac_nodes}
  destroy all
end

if $worst_state > 0
  set tone_states = ( 0 $worst_state )
else
  set tone_states = ( 0 )
end
foreach code $tone_states
  alterparam state = $code
  reset
  * trap at 0.2 ps agrees with .sp; reset drops options set in control, so they follow it
  option method=trap reltol=1e-4
  save {nodes}
  tran 0.2p {stop * 1e9:.4f}n {TONE_SAVE_FROM * 1e9:.4f}n 0.2p
  wrdata tone_state_$code {nodes}
  destroy all
end
.endc
.end
"""


def read_compressing_state(path, circuit_s21):
    """The state the deck chose for its second tone run, which must be the highest-gain state at 79 GHz."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file (did the ac runs finish?)")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    match = re.match(r"^compressing_state\s+(\d+)$", lines[0]) if len(lines) == 1 else None
    if not match:
        raise ModelError(f"{path}: expected one line 'compressing_state N'")
    state = int(match.group(1))
    highest = int(np.argmax(np.abs(circuit_s21)))
    if state != highest:
        raise ModelError(f"{path}: state {state} was chosen, but state {highest} has the highest gain")
    return state


# the model's own runs: a tone of each amplitude, read over whole periods after it settles
MODEL_STOP = 0.4e-9
MODEL_READ = 0.2e-9


def model_window(frequency):
    periods = math.ceil(MODEL_READ * frequency)
    return MODEL_STOP - periods / frequency, MODEL_STOP


def model_card(stages, weights, noise_density=0.0, name="phasor_card"):
    """The .model card of the fitted model.

    stages maps iq_i, iq_q, vga_i, vga_q and buffer to a Stage, weights holds each side's level,
    fine and crossed weights and the odd states' factor, and noise_density the input noise in
    V^2/Hz (zero for a noiseless model).
    """
    lines = [f".model {name} phasor state={{state}} fine={{fine}}"]
    for key in ("iq_i", "iq_q", "vga_i", "vga_q", "buffer"):
        stage = stages[key]
        lines.append(f"+ {key}_gain={stage.gain:.9g} {key}_centre={stage.centre:.9g} {key}_q={stage.q:.9g} "
                     f"{key}_allpass={stage.allpass:.9g} {key}_knee={stage.knee:.9g}")
    for side in SIDES:
        for level in (1, 2):
            value = complex(weights[side]["levels"][level - 1])
            lines.append(f"+ weight_{side}_{level}={value.real:.9g} weight_{side}_{level}_quadrature={value.imag:.9g}")
        for units, value in zip(("one_unit", "three_units"), weights[side]["fine"]):
            value = complex(value)
            lines.append(f"+ weight_{side}_{units}={value.real:.9g} weight_{side}_{units}_quadrature={value.imag:.9g}")
        value = complex(weights[side]["crossed"])
        lines.append(f"+ weight_{side}_crossed={value.real:.9g} weight_{side}_crossed_quadrature={value.imag:.9g}")
    value = complex(weights["odd"])
    lines.append(f"+ weight_odd={value.real:.9g} weight_odd_quadrature={value.imag:.9g}")
    lines.append(f"+ noise_density={noise_density:.9g}")
    return "\n".join(lines) + "\n"


def model_deck(card, osdi, amplitudes, frequencies=(TONE,), states=range(STATES), sp=True):
    """The model's deck: with sp, .sp at 76 to 81 GHz and .noise at 79 GHz in each state and .sp in
    each state with fine set; then a tone of each amplitude at each frequency in each state.

    Each tone's cosine and sine integrals over its window are echoed to model_tones as
    'tone STATE AMPLITUDE COSINE SINE', one file a frequency. The runs with fine set are named by
    their fine state, 2 state + 1.
    """
    blocks = []
    for index, frequency in enumerate(frequencies):
        start, stop = model_window(frequency)
        blocks.append(f"""  alterparam frequency = {frequency:.9g}
  foreach amplitude {" ".join(amplitude_key(a) for a in amplitudes)}
    alterparam amplitude = $amplitude
    reset
    option method=trap reltol=1e-4
    tran 0.2p {MODEL_STOP * 1e9:.4f}n 0 0.2p
    meas tran cosine integ v(cosine) from={start * 1e9:.6f}n to={stop * 1e9:.6f}n
    meas tran sine integ v(sine) from={start * 1e9:.6f}n to={stop * 1e9:.6f}n
    echo "tone $code $amplitude $&cosine $&sine" >> model_tones_{index}
    destroy all
  end""")
    sweep = "\n".join(blocks)
    codes = " ".join(str(state) for state in states)
    sp_lines = f"""  reset
  sp lin 6 76g 81g
  wrdata model_sp_state_$code s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
  noise v(rfout) vport_in lin 1 {TONE / 1e9:.9g}g {TONE / 1e9:.9g}g 1
  setplot noise1
  print all > model_noise_state_$code
  destroy all
""" if sp else ""
    fine_lines = f"""
alterparam fine = 1
foreach code {codes}
  alterparam state = $code
  reset
  sp lin 6 76g 81g
  let fine_state = 2 * $code + 1
  wrdata model_sp_fine_state_$&fine_state s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
end""" if sp else ""
    return f"""drift-phasor model: small signal, noise and tone sweeps of the fitted Verilog-A model
.param state = 0
.param fine = 0
.param amplitude = 0.02
.param frequency = 79e9
.include {card}
nphasor rfin rfout phasor_card
vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50 sin(0 {{amplitude}} {{frequency}})
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50
* the fundamental's cosine and sine parts, integrated over the window
bcosine cosine 0 v = v(rfout) * cos(6.283185307179586 * {{frequency}} * time)
bsine sine 0 v = v(rfout) * sin(6.283185307179586 * {{frequency}} * time)

.control
pre_osdi {osdi}
set num_threads=1
foreach code {codes}
  alterparam state = $code
{sp_lines}{sweep}
end{fine_lines}
.endc
.end
"""


def read_input_noise(path):
    """The input-referred noise density, V/sqrt(Hz), of a one-point .noise run's 'print all'."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file (did the noise run finish?)")
    try:
        return read_noise_print(path)["inoise_spectrum"]
    except NoiseError as error:
        raise ModelError(str(error)) from None


def read_s21(path, frequency=TONE):
    """S21 at one frequency from a wrdata file of s_1_1 s_2_1 s_1_2 s_2_2."""
    try:
        grid, s = read_sparameters(path)
    except SpiceOutputError as error:
        raise ModelError(f"model .sp: {error}") from None
    index = np.flatnonzero(np.abs(grid - frequency) < 1e-6 * frequency)
    if index.size != 1:
        raise ModelError(f"{path}: no point at {frequency / 1e9:g} GHz")
    return s[index[0], 1, 0]


def tone_gains(tones, frequency, states, amplitudes):
    """Each state's gain in dB at each amplitude, from the cosine and sine integrals of model_tones."""
    start, stop = model_window(frequency)
    gains = {}
    for state in states:
        row = []
        for amplitude in amplitudes:
            integral = tones[(state, amplitude_key(amplitude))]
            phasor = 2.0 * (integral.real - 1j * integral.imag) / (stop - start)
            if phasor == 0:
                raise ModelError(f"state {state}: the model's output is zero at {amplitude:g} V")
            row.append(20.0 * math.log10(2.0 * abs(phasor) / amplitude))
        gains[state] = np.array(row)
    return gains


def run_tool(command, log, minutes, cwd):
    """Run a tool into its log and return its seconds; a non-zero exit, a time-out or an ngspice error line fails."""
    start = time.monotonic()
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
        except subprocess.TimeoutExpired:
            raise ModelError(f"{' '.join(map(str, command))} ran past {minutes} minutes (log {log})") from None
    if status != 0:
        raise ModelError(f"{' '.join(map(str, command))} exited {status} (log {log})")
    errors = [line for line in Path(log).read_text(errors="replace").splitlines() if line.lower().startswith("error")]
    if errors:
        raise ModelError(f"{log}: {errors[0]}")
    return time.monotonic() - start


