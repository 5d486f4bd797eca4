import re

import numpy as np

CONDUCTING_AMPERES = 10e-6
LINE = re.compile(r"^@q\.(\S+)\.qnpn13g2\[(vbe|vbc|ic|ie)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)
TERMINAL_LINE = re.compile(r"^vce\s+(\S+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
COUNT = re.compile(r"^bipolars\s*=\s*(\d+)\s*$")
PARAMETERS = {"vbe", "vbc", "ic", "ie", "vce"}


class HeadroomError(ValueError):
    pass


def parse_probes(text):
    """Operating points of every bipolar from the printed @q...[vbe|vbc|ic|ie] and vce lines.

    The file starts with the number of bipolars that the netlist holds, and every one of them must
    have all five values: the four of the device and the VCE between its terminals.
    """
    devices = {}
    expected = None
    for line in text.splitlines():
        if not line.strip():
            continue
        count = COUNT.match(line.strip())
        if count:
            expected = int(count.group(1))
            continue
        match = LINE.match(line.strip())
        terminal = TERMINAL_LINE.match(line.strip())
        if match:
            name, parameter, value = match.groups()
        elif terminal:
            name, value = terminal.groups()
            parameter = "vce"
        else:
            raise HeadroomError(f"unread line: {line.strip()}")
        try:
            number = float(value)
        except ValueError:
            number = float("nan")
        if not np.isfinite(number):
            raise HeadroomError(f"{name}: {parameter} is '{value}'")
        devices.setdefault(name, {})[parameter] = number
    if expected is None:
        raise HeadroomError("the number of bipolars was not printed")
    if len(devices) != expected:
        raise HeadroomError(f"{len(devices)} bipolars printed, the netlist holds {expected}")
    for name, values in devices.items():
        missing = PARAMETERS - values.keys()
        if missing:
            raise HeadroomError(f"{name}: no {', '.join(sorted(missing))}")
    return devices


def headroom_figures(states):
    """Worst collector-emitter and reverse emitter-base voltages over a list of parsed states.

    VCE is read between each device's collector and emitter terminals, and the reverse
    emitter-base voltage across its junction. The lowest VCE counts only devices whose emitter
    current exceeds 10 uA, and an empty set fails.
    """
    vce_all, vce_conducting, veb_reverse = [], [], []
    worst_low = worst_high = None
    for state, devices in enumerate(states):
        for name, values in devices.items():
            vce = values["vce"]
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
