import re

import numpy as np

COUNT_LINE = re.compile(r"^bipolars\s*=\s*(\d+)$")


def number(text, line, error):
    try:
        value = float(text)
    except ValueError:
        raise error(f"not a number in: {line}") from None
    if not np.isfinite(value):
        raise error(f"not a finite number in: {line}")
    return value


def read_device_table(path, values, error):
    """{device: its numbers} from the lines that phasor/netlist.py's probe generator prints.

    Each line is a device's full name and `values` numbers; the count line says how many devices
    the netlist holds, and a missing count, a short table or an unread line raises `error`.
    """
    devices, expected = {}, None
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        count = COUNT_LINE.match(line)
        if count:
            expected = int(count.group(1))
            continue
        fields = line.split()
        if len(fields) != values + 1:
            raise error(f"{path}: unread line: {line}")
        devices[fields[0]] = tuple(number(field, line, error) for field in fields[1:])
    if expected is None:
        raise error(f"{path}: the number of bipolars was not printed")
    if len(devices) != expected:
        raise error(f"{path}: {len(devices)} bipolars read, the netlist holds {expected}")
    return devices
