import math
import re
import sys
from pathlib import Path

from phasor.compression import CompressionError, read_swing
from phasor.dynamic_range import BLOCK_STAGES, DynamicRangeError, compression_parts, corner_range, current_factor, needed_db_hz, read_card, slowest
from phasor.noise import BOLTZMANN, SOURCE_KELVIN, NoiseError, device_shares, read_noise_print

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
BLOCKS = ("iqgen", "vga", "output", "bias", "fixture")
NAMES = {
    "iqgen": "I/Q generator",
    "vga": "VGAs",
    "output": "combiner and buffer",
    "bias": "bias",
    "fixture": "bench drivers and reference",
}
GAINS = {"iqgen": "gain_iqgen_db", "vga": "gain_vga_db", "output": "gain_output_db"}
PREFIXES = {
    "xdut.xiq.": "iqgen",
    "xdut.xvga_i.": "vga",
    "xdut.xvga_q.": "vga",
    "xdut.xcombiner.": "output",
    "xdut.xbias.": "bias",
}
STAGES = {
    "iqgen": ("q1", "q3", "q4"),
    "vga": ("vga_i_ce", "vga_q_ce"),
    "output": ("buffer_input", "buffer_cascode"),
}
# the input devices of each stack, whose emitter currents are the block's supply current
INPUTS = {
    "iqgen": ("xdut.xiq.xcore.xq1", "xdut.xiq.xcore.xq2"),
    "vga": tuple(f"xdut.xvga_{path}.xgm.xq{side}{unit}" for path in "iq" for side in "ab" for unit in (1, 2)),
    "output": ("xdut.xcombiner.xbuffer.xq1", "xdut.xcombiner.xbuffer.xq2"),
}
# both rows with no margin, and the plan's own budget of -10 dBm and 13 dB
ROWS = {"rows": (-12.0, 14.0), "plan": (-10.0, 13.0)}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PEAK = re.compile(r"^peak_ratio_(\w+)_state_(\d+)$")


class BudgetError(ValueError):
    pass


def read_figures(path):
    """The name = number lines of a run's log; a line that names a figure but holds no number fails."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BudgetError(f"{path}: not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}: not a finite number: {line.strip()}")
        figures[match.group(1)] = value
    return figures


def need(figures, name, path):
    if name not in figures:
        raise BudgetError(f"{path}: no {name}")
    return figures[name]


def worst(values, highest=True):
    """The worst of a corner row: the highest for noise and compression, the lowest for gain."""
    values = list(values)
    if not values:
        raise BudgetError("no value to take the worst of")
    return max(values) if highest else min(values)


def block_of(device):
    """The block that a noise device belongs to, from its instance path without the kind letter."""
    path = device.split(".", 1)[1] if "." in device else device
    for prefix, block in PREFIXES.items():
        if path.startswith(prefix):
            return block
    if path.startswith("xdut"):
        raise BudgetError(f"device {device} is in no known block")
    return "fixture"


def noise_budget(path, source_ohms=50.0):
    """Each block's part of the noise factor above 1 in a state's .noise print; the parts add up to F - 1."""
    try:
        values = read_noise_print(path)
    except (NoiseError, OSError) as error:
        raise BudgetError(str(error)) from None
    excess = values["inoise_spectrum"] ** 2 / (4.0 * BOLTZMANN * SOURCE_KELVIN * source_ohms)
    shares = device_shares(values)
    if abs(sum(shares.values()) - 1.0) > 1e-3:
        raise BudgetError(f"{path}: the device shares add up to {sum(shares.values()):.4f}, not 1")
    parts = dict.fromkeys(BLOCKS, 0.0)
    for device, share in shares.items():
        parts[block_of(device)] += share * excess
    return excess, parts


def compression_budget(path):
    """Each block's highest peak signal current against its bias over its stages and both states,
    with the stage, and the whole-chain gain drop."""
    figures = read_figures(path)
    drop = need(figures, "gain_drop_db", path)
    peaks = {}
    for name, value in figures.items():
        match = PEAK.match(name)
        if match:
            peaks.setdefault(match.group(1), []).append(value)
    result = {}
    for block, stages in STAGES.items():
        found = [(worst(peaks[stage]), stage) for stage in stages if stage in peaks]
        if len(found) != len(stages):
            raise BudgetError(f"{path}: no peak ratio of {', '.join(stage for stage in stages if stage not in peaks)}")
        result[block] = max(found)
    return drop, result


def block_currents(path):
    """Each block's supply current in amperes, from the mean emitter currents under the -12 dBm tone."""
    try:
        devices = read_swing(Path(path))
    except (CompressionError, OSError) as error:
        raise BudgetError(str(error)) from None
    missing = [name for names in INPUTS.values() for name in names if name not in devices]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    return {block: sum(abs(devices[name][2]) for name in names) for block, names in INPUTS.items()}


def range_budget(chain, model, corner, noise):
    """A corner's dynamic range from the block parts of state 0 (noise shares and the fitted model's
    knees) and from its row figures (the 16-state averages of the noise bench and the model).

    The bias block and the bench's drivers add noise but do not compress, so they count in F - 1
    and add nothing to the bound.
    """
    folder = Path(model) / "spec" / "model" / corner
    try:
        stages, weights = read_card(folder / "phasor_card.spice")
        compression = compression_parts(stages, weights)
    except DynamicRangeError as error:
        raise BudgetError(str(error)) from None
    model_log = folder / "command.log"
    model_figures = read_figures(model_log)
    noise_log = Path(chain) / "spec" / "noise" / corner / "post.log"
    noise_row = need(read_figures(noise_log), "nf_avg_79_db", noise_log)
    parts = {block: noise[block] for block in BLOCK_STAGES}
    parts["other"] = noise["bias"] + noise["fixture"]
    compression["other"] = 0.0
    try:
        result = corner_range(parts, compression, need(model_figures, "p1db_avg_79_dbm", model_log), noise_row)
    except DynamicRangeError as error:
        raise BudgetError(f"{corner}: {error}") from None
    result.update(noise=parts, compression=compression, model_p1db_dbm=need(model_figures, "model_p1db_state_0_dbm", model_log))
    return result


def corner_budget(chain, compression, model, corner):
    gains_path = Path(chain) / "spec" / "budget" / corner / "run.log"
    gains = read_figures(gains_path)
    gain = {block: need(gains, name, gains_path) for block, name in GAINS.items()}
    gain["chain"] = need(gains, "gain_chain_db", gains_path)
    if abs(sum(gain[block] for block in GAINS) - gain["chain"]) > 0.01:
        raise BudgetError(f"{gains_path}: the block gains do not add up to the chain's")
    excess, noise = noise_budget(Path(chain) / "spec" / "noise" / corner / "noise_state_0")
    folder = Path(compression) / "spec" / "compression" / corner
    drop, peaks = compression_budget(folder / "post.log")
    currents = block_currents(folder / "compression_0_swing")
    dynamic_range = range_budget(chain, model, corner, noise)
    return {"gain": gain, "excess": excess, "noise": noise, "drop": drop, "peaks": peaks, "currents": currents, "range": dynamic_range}


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def tables(budgets):
    header = ["Block"] + list(budgets) + ["Worst"]
    gain_rows = []
    for block in list(GAINS) + ["chain"]:
        values = [budget["gain"][block] for budget in budgets.values()]
        name = "whole chain (S21)" if block == "chain" else NAMES[block]
        gain_rows.append([name] + [f"{value:+.1f}" for value in values] + [f"{worst(values, highest=False):+.1f}"])
    noise_rows = []
    # the bias block and the bench's drivers get a row only where they reach 0.05
    blocks = [block for block in BLOCKS if block in STAGES or max(budget["noise"][block] for budget in budgets.values()) >= 0.05]
    for block in blocks:
        values = [budget["noise"][block] for budget in budgets.values()]
        noise_rows.append([NAMES[block]] + [f"{value:.1f}" for value in values] + [f"{worst(values):.1f}"])
    excess = [budget["excess"] for budget in budgets.values()]
    noise_rows.append(["F - 1"] + [f"{value:.1f}" for value in excess] + [f"{worst(excess):.1f}"])
    figures = [10 * math.log10(1 + value) for value in excess]
    noise_rows.append(["noise figure in state 0, dB"] + [f"{value:.1f}" for value in figures] + [f"{worst(figures):.1f}"])
    compression_rows = []
    for block in STAGES:
        values = [budget["peaks"][block][0] for budget in budgets.values()]
        compression_rows.append([NAMES[block]] + [f"{value:.2f}" for value in values] + [f"{worst(values):.2f}"])
    for block in STAGES:
        values = [1000 * budget["currents"][block] for budget in budgets.values()]
        compression_rows.append([f"{NAMES[block]} current, mA"] + [f"{value:.2f}" for value in values] + ["-"])
    drops = [budget["drop"] for budget in budgets.values()]
    compression_rows.append(["gain drop at -12 dBm, dB"] + [f"{value:.2f}" for value in drops] + [f"{worst(drops):.2f}"])
    return {
        "gain": table(header, gain_rows),
        "noise": table(header, noise_rows),
        "compression": table(header, compression_rows),
        "dynamic range": table(header, range_rows(budgets)),
    }


def range_rows(budgets):
    ranges = {corner: budget["range"] for corner, budget in budgets.items()}
    rows = []

    def add(name, values, text, lowest=None):
        values = list(values)
        last = "-" if lowest is None else text(worst(values, highest=not lowest))
        rows.append([name] + [text(value) for value in values] + [last])

    for block in BLOCK_STAGES:
        add(f"{NAMES[block]} n", (item["noise"][block] for item in ranges.values()), lambda value: f"{value:.1f}", lowest=False)
    add("bias and drivers n", (item["noise"]["other"] for item in ranges.values()), lambda value: f"{value:.2f}", lowest=False)
    for block in BLOCK_STAGES:
        add(f"{NAMES[block]} p, 1/W", (1000 * item["compression"][block] for item in ranges.values()), lambda value: f"{value:.0f}", lowest=False)
    for block in BLOCK_STAGES:
        add(f"{NAMES[block]} sqrt(n p), 1/sqrt(W)",
            (math.sqrt(1000 * item["noise"][block] * item["compression"][block]) for item in ranges.values()), lambda value: f"{value:.0f}")
    add("P1dB of the parts, state 0, dBm", (item["p1db_dbm"] for item in ranges.values()), lambda value: f"{value:+.1f}", lowest=True)
    add("model P1dB, state 0, dBm", (item["model_p1db_dbm"] for item in ranges.values()), lambda value: f"{value:+.1f}", lowest=True)
    add("DR, state 0, dB Hz", (item["state"] for item in ranges.values()), lambda value: f"{value:.1f}", lowest=True)
    add("DR bound, dB Hz", (item["bound"] for item in ranges.values()), lambda value: f"{value:.1f}", lowest=True)
    add("DR of the rows, dB Hz", (item["rows"] for item in ranges.values()), lambda value: f"{value:.1f}", lowest=True)
    for key, (p1db_dbm, noise_figure_db) in ROWS.items():
        need_db_hz = needed_db_hz(p1db_dbm, noise_figure_db)
        shorts = [need_db_hz - item["bound"] for item in ranges.values()]
        add(f"bound short of {need_db_hz:.1f}, dB", shorts, lambda value: f"{value:.1f}" if value > 0 else "none", lowest=False)
        add(f"current for {need_db_hz:.1f}, times", (current_factor(short) for short in shorts), lambda value: f"{value:.2f}", lowest=False)
    return rows


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python3 doc/budget.py CHAIN COMPRESSION MODEL")
    budgets = {corner: corner_budget(*arguments, corner) for corner in CORNERS}
    for title, text in tables(budgets).items():
        print(f"{title}\n\n{text}\n")
    corner, value = slowest({corner: budget["range"]["bound"] for corner, budget in budgets.items()})
    print(f"note: the lowest bound is {value:.1f} dB Hz at {corner}; n and p are parts of F - 1 and of 1/P1dB in state 0")
    for corner, budget in budgets.items():
        stages = ", ".join(f"{NAMES[block]} {budget['peaks'][block][1]}" for block in STAGES)
        print(f"note: {corner} compressing stages: {stages}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BudgetError as error:
        raise SystemExit(f"budget: {error}")
