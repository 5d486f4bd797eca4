import numpy as np

CONDUCTING_AMPERES = 10e-6


class HeadroomError(ValueError):
    pass


def parse_show(text, needed=("vbe", "vbc", "ie")):
    """Operating points of every bipolar from ngspice 'show q : vbe vbc ic ie' output."""
    devices = {}
    names = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
            for name in names:
                devices.setdefault(name, {})
        elif fields[0] in ("vbe", "vbc", "ic", "ie"):
            if len(fields) != len(names) + 1:
                raise HeadroomError(f"'{line.strip()}' does not match the {len(names)} devices above it")
            for name, value in zip(names, fields[1:]):
                try:
                    number = float(value)
                except ValueError:
                    number = float("nan")
                if not np.isfinite(number):
                    raise HeadroomError(f"{name}: {fields[0]} is '{value}'")
                devices[name][fields[0]] = number
    for name, values in devices.items():
        missing = set(needed) - values.keys()
        if missing:
            raise HeadroomError(f"{name}: no {', '.join(sorted(missing))}")
    if not devices:
        raise HeadroomError("no bipolar operating points were found")
    return devices


def headroom_figures(states):
    """Worst collector-emitter and reverse emitter-base voltages over a list of parsed states.

    The lowest VCE counts only devices whose emitter current exceeds 10 uA, and an empty set fails.
    """
    vce_all, vce_conducting, veb_reverse = [], [], []
    worst_low = worst_high = None
    for state, devices in enumerate(states):
        for name, values in devices.items():
            vce = values["vbe"] - values["vbc"]
            vce_all.append(vce)
            veb_reverse.append(-values["vbe"])
            if worst_high is None or vce > worst_high[0]:
                worst_high = (vce, state, name)
            if abs(values["ie"]) > CONDUCTING_AMPERES:
                vce_conducting.append(vce)
                if worst_low is None or vce < worst_low[0]:
                    worst_low = (vce, state, name)
    if not vce_conducting:
        raise HeadroomError("no bipolar conducts more than 10 uA")
    return {
        "vce_max_v": float(np.max(vce_all)),
        "vce_min_v": float(np.min(vce_conducting)),
        "veb_reverse_max_v": float(np.max(veb_reverse)),
        "worst_high": worst_high,
        "worst_low": worst_low,
    }
