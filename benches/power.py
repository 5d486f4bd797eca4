import os
from pathlib import Path

from phasor.headroom import parse_probes

BLOCKS = {
    "iqgen": "xdut.xiq.",
    "vga_i": "xdut.xvga_i.",
    "vga_q": "xdut.xvga_q.",
    "combiner": "xdut.xcombiner.",
    "bias": "xdut.xbias.",
}


def stack_tops(terminals):
    """Devices whose collector is not joined at DC to another device's emitter: their collector
    currents are what the bipolars draw from the supply side, each stack counted once."""
    emitters = {nodes[2] for nodes in terminals.values()}
    return {name for name, nodes in terminals.items() if nodes[0] not in emitters}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = parse_probes((run / "power_bipolars").read_text())
    terminals = {}
    for line in Path("build/probes/bipolars.terminals").read_text().splitlines():
        name, *nodes = line.split()
        terminals[name] = nodes
    if set(terminals) != set(devices):
        raise SystemExit("the probed bipolars differ from build/probes/bipolars.terminals")
    tops = stack_tops(terminals)
    unassigned = set(devices)
    for block, prefix in BLOCKS.items():
        members = [name for name in devices if name.startswith(prefix)]
        unassigned -= set(members)
        current = sum(devices[name]["ic"] for name in members if name in tops)
        print(f"{block}_ma = {1e3 * current:.4f}")
    if unassigned:
        raise SystemExit(f"bipolars outside the known blocks: {sorted(unassigned)[:4]}")


if __name__ == "__main__":
    main()
