import re
import sys
from pathlib import Path

KIT_CELLS = re.compile(
    r"^(rppd|rhigh|rsil|cap_cmim|cap_rfcmim|cparasitic|sg13_(hv|lv)_(nmos|pmos)|ntap1|ptap1|sg13g2_\w+)$"
)
BIPOLAR = "npn13g2"

# windings of the lumped passives, as groups of port positions joined at DC
WINDINGS = {"ind": [(0, 1)], "coupler": [(0, 1), (2, 3)], "balun": [(0, 1, 2), (3, 4, 5)]}

# a supply feed resistor carries a stack's current from vcc to a balun's centre tap, so its two
# ends count as one net when the supply current is split by stack
FEED = re.compile(r"^xrfeed_\w+$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            fields = line.lower().split()
            if fields[0] == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
                current = {"ports": ports, "instances": []}
                subcircuits[fields[1]] = current
            elif fields[0] == ".ends":
                current = None
            elif current is not None and fields[0].startswith("x"):
                nodes = [field for field in fields[1:] if "=" not in field]
                current["instances"].append((fields[0], nodes[:-1], nodes[-1]))
    return subcircuits


class DcNets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def bipolars(subcircuits, top_name, top_instance, top_nodes, dc_nets=None):
    """Flattened instance paths and terminal nets of every npn13G2 under one top-level instance.

    dc_nets, if given, learns which nets the windings of the lumped passives and the supply feed
    resistors join at DC.
    """
    found = []

    def expand(cell, path, nets):
        for name, nodes, model in subcircuits[cell]["instances"]:
            mapped = [nets.get(node, node if node == "0" else f"{path}.{node}") for node in nodes]
            if dc_nets is not None and model in WINDINGS:
                for group in WINDINGS[model]:
                    for position in group[1:]:
                        dc_nets.join(mapped[group[0]], mapped[position])
            if dc_nets is not None and model == "rppd" and FEED.match(name):
                dc_nets.join(mapped[0], mapped[1])
            if model == BIPOLAR:
                found.append((f"{path}.{name}", mapped))
            elif model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(mapped):
                    raise NetlistError(f"{path}.{name}: {len(mapped)} nodes for {model}'s {len(ports)} ports")
                expand(model, f"{path}.{name}", dict(zip(ports, mapped)))
            elif not KIT_CELLS.match(model):
                raise NetlistError(f"{path}.{name}: no subcircuit {model}")

    ports = subcircuits[top_name]["ports"]
    expand(top_name, top_instance, dict(zip(ports, top_nodes)))
    if not found:
        raise NetlistError(f"no {BIPOLAR} under {top_instance}")
    return found


def node_voltage(net):
    """ngspice expression of a net's voltage; ground is the number 0, since v(0) is no vector."""
    return "0" if net == "0" else f"v({net})"


def terminal_vce(nets):
    """ngspice expression of a device's VCE between its collector and emitter terminals.

    The VBIC's own [vbe] - [vbc] is the intrinsic figure, which leaves out the drop across the
    device's collector and emitter resistances, so VCE is read from the terminal nets instead.
    """
    return f"{node_voltage(nets[0])} - {node_voltage(nets[2])}"


def probe_lines(devices, target):
    """ngspice lines that print each device's operating point at the end of a transient.

    The junction voltages and currents come from the device; the VCE between its terminals is
    the last point of its collector and emitter nets.
    """
    lines = ["let last_point = length(time) - 1"]
    for path, nets in devices:
        device = f"@q.{path}.qnpn13g2"
        lines.append(f"print {device}[vbe] {device}[vbc] {device}[ic] {device}[ie] >> {target}")
        collector, emitter = (
            "0" if net == "0" else f"v({net})[last_point]" for net in (nets[0], nets[2])
        )
        lines.append(f"let vce_terminal = {collector} - {emitter}")
        lines.append(f'echo "vce {path} = $&vce_terminal" >> {target}')
    return lines


def save_line(devices):
    names = [f"@q.{path}.qnpn13g2" for path, _ in devices]
    nets = sorted({net for _, nodes in devices for net in (nodes[0], nodes[2]) if net != "0"})
    return "save " + " ".join(
        [f"{name}[vbe] {name}[vbc] {name}[ie]" for name in names] + [f"v({net})" for net in nets]
    )


def swing_lines(devices, target):
    """ngspice lines that write each device's highest and lowest terminal VCE and mean emitter current."""
    lines = []
    for path, nets in devices:
        device = f"@q.{path}.qnpn13g2"
        lines.append(f"let vce = {terminal_vce(nets)}")
        lines.append("let vce_high = vecmax(vce)")
        lines.append("let vce_low = vecmin(vce)")
        lines.append(f"let emitter = mean({device}[ie])")
        lines.append(f'echo "{path} $&vce_high $&vce_low $&emitter" >> {target}')
    return lines


def limit_lines(devices, target, conducting=1e-6, carrying=10e-6):
    """ngspice lines that write each device's limits over a whole transient, time point by time point.

    For each device: the highest terminal VCE at any time, the highest while its emitter current
    exceeds conducting, the lowest while it exceeds carrying, the highest reverse emitter-base
    voltage, and whether it ever met each of the two current conditions (1 or 0).
    """
    lines = []
    for path, nets in devices:
        device = f"@q.{path}.qnpn13g2"
        lines.append(f"let vce = {terminal_vce(nets)}")
        lines.append(f"let conducting = abs({device}[ie]) gt {conducting:g}")
        lines.append(f"let carrying = abs({device}[ie]) gt {carrying:g}")
        lines.append("let vce_high = vecmax(vce)")
        lines.append("let vce_conducting_high = vecmax(vce * conducting - 1000 * (1 - conducting))")
        lines.append("let vce_carrying_low = vecmin(vce * carrying + 1000 * (1 - carrying))")
        lines.append(f"let veb_reverse = vecmax(-{device}[vbe])")
        lines.append("let ever_conducting = vecmax(conducting)")
        lines.append("let ever_carrying = vecmax(carrying)")
        lines.append(
            f'echo "{path} $&vce_high $&vce_conducting_high $&vce_carrying_low $&veb_reverse '
            f'$&ever_conducting $&ever_carrying" >> {target}'
        )
    return lines


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 -m phasor.netlist OUTPUT SPICE_FILE...")
    cells = read_subcircuits(sys.argv[2:])
    top_nodes = ["rfin", "rfout", "iref", "pd"] + [f"off_{side}{bit}" for side in "iq" for bit in range(9)] + ["vcc", "0"]
    dc_nets = DcNets()
    devices = bipolars(cells, "phasor", "xdut", top_nodes, dc_nets)
    text = [f"* every npn13G2 of the phase shifter, {len(devices)} in all; written by phasor/netlist.py from the netlists"]
    text += [f"echo \"bipolars = {len(devices)}\" >> $probe_file"]
    text += probe_lines(devices, "$probe_file")
    Path(sys.argv[1]).write_text("\n".join(text) + "\n")
    header = f"* every npn13G2 under the tone, {len(devices)} in all; written by phasor/netlist.py from the netlists"
    Path(sys.argv[1]).with_suffix(".save").write_text("\n".join([header, save_line(devices)]) + "\n")
    measures = [header, f'echo "bipolars = {len(devices)}" >> $swing_file'] + swing_lines(devices, "$swing_file")
    Path(sys.argv[1]).with_suffix(".swing").write_text("\n".join(measures) + "\n")
    limits = [header.replace("under the tone", "over a transient"), f'echo "bipolars = {len(devices)}" >> $limits_file']
    limits += limit_lines(devices, "$limits_file")
    Path(sys.argv[1]).with_suffix(".limits").write_text("\n".join(limits) + "\n")
    terminals = [f"supply {dc_nets.find('vcc')}"]
    terminals += [f"{path} {' '.join(dc_nets.find(node) for node in nodes[:3])}" for path, nodes in devices]
    Path(sys.argv[1]).with_suffix(".terminals").write_text("\n".join(terminals) + "\n")
