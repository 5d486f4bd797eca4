import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from phasor import Constellation, read_states
from phasor.decode import FINE_STATES
from phasor.model import TONE, dbm_of_amplitude
from phasor.model_runs import TONE_LINE, read_model_tones, tone_gains

HERE = Path(__file__).resolve().parent


def constellation_plot(result, path, title="S21 of the 16 states at 79 GHz (drawn core extracted, tt)"):
    column = result.s21[:, result.index(79e9)]
    figure, axes = plt.subplots(figsize=(4.2, 4.2), subplot_kw={"projection": "polar"})
    axes.plot(np.angle(column), np.abs(column), "o", color="tab:blue")
    for state, value in enumerate(column):
        axes.annotate(str(state), (np.angle(value), np.abs(value)), textcoords="offset points", xytext=(4, 4), fontsize=7)
    axes.set_title(title, fontsize=9)
    figure.text(0.01, 0.01, "made by doc/plots.py", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def band_plot(result, path):
    band = result.band(70e9, 90e9)
    frequency = result.frequency[band] / 1e9
    rms_phase = [result.rms_phase_error(result.frequency[point]) for point in band]
    rms_gain = [result.rms_gain_error(result.frequency[point]) for point in band]
    average = [result.average_gain(result.frequency[point]) for point in band]
    figure, axes = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    axes[0].plot(frequency, average, color="tab:blue")
    axes[0].set_ylabel("average gain, dB")
    axes[1].plot(frequency, rms_phase, color="tab:red", label="RMS phase error, deg")
    axes[1].plot(frequency, rms_gain, color="tab:green", label="RMS gain error, dB")
    axes[1].set_xlabel("frequency, GHz")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.axvspan(76, 81, color="0.92")
        axis.grid(alpha=0.3)
    axes[0].set_title("16 states, drawn core extracted, tt", fontsize=9)
    figure.text(0.01, 0.01, "made by doc/plots.py", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def state_figures(path, name):
    values = {}
    for line in Path(path).read_text().splitlines():
        key, separator, value = line.partition("=")
        key = key.strip()
        if separator and key.startswith(f"{name}_state_") and key.endswith("_db"):
            values[int(key[len(name) + 7:-3])] = float(value)
    if sorted(values) != list(range(16)):
        raise SystemExit(f"{path}: expected {name}_state_0_db to {name}_state_15_db")
    return [values[state] for state in range(16)]


def finish_corner_plot(figure, axes, title, path):
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=9)
    figure.text(0.01, 0.01, "made by doc/plots.py", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def noise_plot(spec, path):
    figure, axes = plt.subplots(figsize=(6.2, 3.2))
    for corner in CORNERS:
        axes.plot(range(16), state_figures(spec / "noise" / corner / "post.log", "nf"), "o-", markersize=3, label=corner)
    axes.axhline(14, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("state")
    axes.set_ylabel("noise figure at 79 GHz, dB")
    axes.set_xticks(range(16))
    finish_corner_plot(figure, axes, "noise figure by state, drawn core extracted (limit 14 dB dashed)", path)


def model_gains(path):
    amplitudes = set()
    for line in Path(path).read_text().splitlines():
        match = TONE_LINE.match(line.strip())
        if match:
            amplitudes.add(float(match.group(2)))
    amplitudes = sorted(amplitudes)
    if len(amplitudes) < 2:
        raise SystemExit(f"{path}: fewer than two tone amplitudes")
    gains = tone_gains(read_model_tones(path, range(16), amplitudes), TONE, range(16), amplitudes)
    power = [dbm_of_amplitude(amplitude) for amplitude in amplitudes]
    return np.array(power), np.mean([gains[state] for state in range(16)], axis=0)


def compression_plot(spec, path):
    figure, axes = plt.subplots(figsize=(6.2, 3.2))
    for corner in CORNERS:
        power, gain = model_gains(spec / "model" / corner / "model_tones_0")
        axes.plot(power, gain, "o-", markersize=3, label=corner)
    axes.axvline(-12, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input power at 79 GHz, dBm")
    axes.set_ylabel("gain, average of 16 states, dB")
    finish_corner_plot(figure, axes, "gain against input power on the model (P1dB limit -12 dBm dashed)", path)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/plots.py SPEC_FOLDER (build/signoff/phasor/spec of a run)")
    spec = Path(sys.argv[1])
    result = Constellation.from_networks(read_states(spec / "sp" / "tt", "sp_{:02d}.s2p"))
    constellation_plot(result, HERE / "constellation.png")
    fine = Constellation.from_networks(read_states(spec / "sp" / "tt", "sp_fine_{:02d}.s2p", FINE_STATES), FINE_STATES)
    constellation_plot(fine, HERE / "fine_constellation.png", "S21 of the 32 fine states at 79 GHz (drawn core extracted, tt)")
    band_plot(result, HERE / "band.png")
    noise_plot(spec, HERE / "noise.png")
    compression_plot(spec, HERE / "compression.png")
