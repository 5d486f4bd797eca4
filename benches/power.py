import os
import re
from pathlib import Path

from phasor.headroom import parse_probes

BLOCKS = {
    "iqgen": "xdut.xiq.",
    "vga_i": "xdut.xvga_i.",
    "vga_q": "xdut.xvga_q.",
    "combiner": "xdut.xcombiner.",
    "bias": "xdut.xbias.",
}


def supplied(terminals, supply):
    """Devices whose collector is joined to the supply at DC through the windings: their collector
    currents are what the stacks draw, each stack counted once."""
    return {name for name, nodes in terminals.items() if nodes[0] == supply}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = parse_probes((run / "power_bipolars").read_text())
    terminals = {}
    supply = None
    for line in Path("build/probes/bipolars.terminals").read_text().splitlines():
        name, *nodes = line.split()
        if name == "supply":
            supply = nodes[0]
        else:
            terminals[name] = nodes
    if supply is None:
        raise SystemExit("build/probes/bipolars.terminals names no supply net")
    if set(terminals) != set(devices):
        raise SystemExit("the probed bipolars differ from build/probes/bipolars.terminals")
    tops = supplied(terminals, supply)
    unassigned = set(devices)
    stacks = 0.0
    for block, prefix in BLOCKS.items():
        members = [name for name in devices if name.startswith(prefix)]
        unassigned -= set(members)
        if block == "bias":
            continue
        current = sum(devices[name]["ic"] for name in members if name in tops)
        stacks += current
        print(f"{block}_ma = {1e3 * current:.4f}")
    total = float(re.search(r"vcc_ma\s*=\s*(\S+)", (run / "power_total").read_text()).group(1))
    print(f"bias_ma = {total - 1e3 * stacks:.4f}")
    if unassigned:
        raise SystemExit(f"bipolars outside the known blocks: {sorted(unassigned)[:4]}")


if __name__ == "__main__":
    main()
