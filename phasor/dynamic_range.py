import math
import re
from pathlib import Path

from phasor.model import SIDES, TONE, Stage, dbm_of_amplitude, state_weight, tanh_one_db_amplitude

THERMAL_DBM_PER_HZ = -174.0
STAGE_KEYS = ("iq_i", "iq_q", "vga_i", "vga_q", "buffer")
STAGE_PARAMETERS = ("gain", "centre", "q", "allpass", "knee")
# the model's stages that each block of the noise budget holds
BLOCK_STAGES = {"iqgen": ("iq_i", "iq_q"), "vga": ("vga_i", "vga_q"), "output": ("buffer",)}
CARD_VALUE = re.compile(r"(\w+)=(\S+)")


class DynamicRangeError(ValueError):
    pass


def read_card(path):
    """The stages and weights of a fitted model card, as phasor.model uses them."""
    path = Path(path)
    if not path.is_file():
        raise DynamicRangeError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.startswith("+"):
            continue
        for name, text in CARD_VALUE.findall(line):
            try:
                values[name] = float(text)
            except ValueError:
                raise DynamicRangeError(f"{path}: not a number: {name}={text}") from None
    needed = [f"{key}_{parameter}" for key in STAGE_KEYS for parameter in STAGE_PARAMETERS]
    needed += [f"weight_{side}_{part}{suffix}" for side in SIDES for part in ("1", "2", "crossed") for suffix in ("", "_quadrature")]
    needed += ["weight_odd", "weight_odd_quadrature"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise DynamicRangeError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in needed):
        raise DynamicRangeError(f"{path}: a parameter is not finite")
    stages = {key: Stage(*(values[f"{key}_{parameter}"] for parameter in STAGE_PARAMETERS)) for key in STAGE_KEYS}
    for key, stage in stages.items():
        if stage.knee <= 0:
            raise DynamicRangeError(f"{path}: {key} has a knee of {stage.knee:g} V")

    def weight(name):
        return complex(values[f"weight_{name}"], values[f"weight_{name}_quadrature"])

    weights = {side: {"levels": [weight(f"{side}_1"), weight(f"{side}_2")], "crossed": weight(f"{side}_crossed")} for side in SIDES}
    weights["odd"] = weight("odd")
    return stages, weights


def stage_drives(stages, weights, state=0, frequency=TONE):
    """Each stage's uncompressed output per volt at rfin, and its share of the output, in one state.

    A side whose level is zero passes nothing on, so its stages get a share of zero; the buffer
    carries the whole output.
    """
    buffer = stages["buffer"].response(frequency)
    sides = {}
    for column, side in enumerate(SIDES):
        first = stages[f"iq_{side}"].response(frequency)
        second = first * stages[f"vga_{side}"].response(frequency)
        sides[side] = (first, second, complex(state_weight(state, column, weights)) * second)
    total = sum(weighted for _, _, weighted in sides.values())
    if abs(total) == 0:
        raise DynamicRangeError(f"state {state}: the model passes nothing at {frequency / 1e9:g} GHz")
    drives, shares = {}, {}
    for side, (first, second, weighted) in sides.items():
        share = float((weighted / total).real)
        drives[f"iq_{side}"], shares[f"iq_{side}"] = abs(first), share
        drives[f"vga_{side}"], shares[f"vga_{side}"] = abs(second), share
    drives["buffer"], shares["buffer"] = abs(total * buffer), 1.0
    return drives, shares


def compression_parts(stages, weights, state=0, frequency=TONE):
    """Each block's part p of 1/P1dB, in 1/mW, from the knees of its stages and the gain ahead of them.

    A stage alone would compress the chain by 1 dB at the input power whose drive at its tanh is
    the tanh's 1 dB amplitude. Weak compressions add in 1/P, each weighted by the stage's share
    of the output.
    """
    drives, shares = stage_drives(stages, weights, state, frequency)
    one_db = tanh_one_db_amplitude()
    parts = {}
    for block, keys in BLOCK_STAGES.items():
        part = 0.0
        for key in keys:
            if shares[key] == 0 or drives[key] == 0:
                continue
            # the drive is per volt at rfin, which a matched source of open-circuit peak a sets to a / 2
            alone_dbm = dbm_of_amplitude(2.0 * one_db * stages[key].knee / drives[key])
            part += shares[key] / 10 ** (alone_dbm / 10.0)
        parts[block] = part
    return parts


def dynamic_range_db_hz(p1db_dbm, excess_noise_factor):
    """DR = P1dB - kT0 - 10 log10(F - 1), in dB Hz."""
    if not excess_noise_factor > 0 or not math.isfinite(p1db_dbm):
        raise DynamicRangeError(f"no dynamic range for P1dB {p1db_dbm} dBm and F - 1 = {excess_noise_factor}")
    return p1db_dbm - THERMAL_DBM_PER_HZ - 10.0 * math.log10(excess_noise_factor)


def needed_db_hz(p1db_dbm, noise_figure_db):
    """The dynamic range at which a chain meets both a P1dB row and a noise figure row with no margin."""
    return dynamic_range_db_hz(p1db_dbm, 10 ** (noise_figure_db / 10.0) - 1.0)


def bound_db_hz(noise_parts, compression_parts_per_mw):
    """The best dynamic range that any gain distribution reaches: 1/DR = kT0 (sum of sqrt(n p))^2.

    Moving gain ahead of a block scales its n and p in opposite ways and leaves n p alone, so the
    bound depends on the blocks alone. Every block of either budget must be in both.
    """
    if set(noise_parts) != set(compression_parts_per_mw):
        raise DynamicRangeError(f"the noise blocks {sorted(noise_parts)} differ from the compression blocks {sorted(compression_parts_per_mw)}")
    values = [(noise_parts[block], compression_parts_per_mw[block]) for block in noise_parts]
    if any(not (math.isfinite(n) and math.isfinite(p)) or n < 0 or p < 0 for n, p in values):
        raise DynamicRangeError("a block's noise or compression part is negative or not finite")
    total = sum(math.sqrt(n * p) for n, p in values)
    if total == 0:
        raise DynamicRangeError("no block both adds noise and compresses")
    return -THERMAL_DBM_PER_HZ - 20.0 * math.log10(total)


def corner_range(noise_parts, compression_parts_per_mw, p1db_row_dbm, noise_figure_row_db):
    """A corner's dynamic range at its present distribution and at the best one, and what both rows need.

    p1db_row_dbm and noise_figure_row_db are the corner's row figures (16-state averages); the
    block parts are those of one state.
    """
    excess = sum(noise_parts.values())
    inverse = sum(compression_parts_per_mw.values())
    if not inverse > 0:
        raise DynamicRangeError("no block compresses")
    return {
        "excess": excess,
        "p1db_dbm": -10.0 * math.log10(inverse),
        "state": dynamic_range_db_hz(-10.0 * math.log10(inverse), excess),
        "bound": bound_db_hz(noise_parts, compression_parts_per_mw),
        "rows": dynamic_range_db_hz(p1db_row_dbm, 10 ** (noise_figure_row_db / 10.0) - 1.0),
    }


def current_factor(short_db):
    """The current that a shortfall of dynamic range asks, if dynamic range follows current."""
    return 10 ** (max(short_db, 0.0) / 10.0)


def slowest(values):
    """The corner of the lowest dynamic range, from a mapping of corner to dB Hz."""
    if not values:
        raise DynamicRangeError("no corner to pick from")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]

