import pytest

from phasor.netlist import DcNets, NetlistError, bipolars, limit_lines, probe_lines, read_subcircuits, save_line, swing_lines

CELLS = """.subckt ind a b l=100p
l1 a b {l}
.ends
.subckt stage in out vcc gnd
xq1 mid in tail gnd npn13G2 Nx=2
xr1 tail gnd gnd rppd w=1u l=1u
xl1 mid x2
+ ind l=100p
xq2 out bias x2 gnd npn13G2 Nx=2
xrfeed_out vcc out gnd rppd w=10u l=1.58u
xrload out in gnd rppd w=1u l=1u
.ends
.subckt top rfin rfout vcc gnd
xa rfin inner vcc gnd stage
xb inner rfout vcc gnd stage
.ends
"""


def cells(tmp_path, text=CELLS):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return read_subcircuits([path])


def test_flattened_paths_and_nets(tmp_path):
    found = dict(bipolars(cells(tmp_path), "top", "xdut", ["a", "b", "vcc", "0"]))
    assert sorted(found) == ["xdut.xa.xq1", "xdut.xa.xq2", "xdut.xb.xq1", "xdut.xb.xq2"]
    assert found["xdut.xa.xq1"] == ["xdut.xa.mid", "a", "xdut.xa.tail", "0"]
    assert found["xdut.xb.xq2"][0] == "b"


def test_windings_join_at_dc(tmp_path):
    nets = DcNets()
    found = dict(bipolars(cells(tmp_path), "top", "xdut", ["a", "b", "vcc", "0"], nets))
    assert nets.find(found["xdut.xa.xq1"][0]) == nets.find(found["xdut.xa.xq2"][2])
    assert nets.find(found["xdut.xa.xq1"][2]) != nets.find("0")


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="no subcircuit mystery"):
        bipolars(cells(tmp_path, CELLS.replace("rppd", "mystery")), "top", "xdut", ["a", "b", "vcc", "0"])


def test_port_count_mismatch_fails(tmp_path):
    with pytest.raises(NetlistError, match="ports"):
        bipolars(cells(tmp_path, CELLS.replace("xb inner rfout vcc gnd stage", "xb inner rfout gnd stage")), "top", "xdut", ["a", "b", "vcc", "0"])


def test_swing_lines_measure_every_device(tmp_path):
    devices = bipolars(cells(tmp_path), "top", "xdut", ["a", "b", "vcc", "0"])
    lines = swing_lines(devices, "$swing_file")
    assert sum(line.startswith("echo") for line in lines) == 4
    assert "let vce = v(xdut.xa.mid) - v(xdut.xa.tail)" in lines
    assert all(f"@q.{path}.qnpn13g2[ie]" in save_line(devices) for path, _ in devices)


def test_vce_is_read_between_the_terminals(tmp_path):
    devices = bipolars(cells(tmp_path), "top", "xdut", ["a", "b", "vcc", "0"])
    saved = save_line(devices).split()
    assert {"v(xdut.xa.mid)", "v(xdut.xa.tail)", "v(xdut.xb.x2)", "v(b)"} <= set(saved)
    assert "v(0)" not in saved
    assert "let vce = v(b) - v(xdut.xb.x2)" in limit_lines(devices, "$limits_file")
    probes = probe_lines(devices, "$probe_file")
    assert "let vce_terminal = v(xdut.xa.mid)[last_point] - v(xdut.xa.tail)[last_point]" in probes
    assert sum(line.startswith('echo "vce ') for line in probes) == 4


def test_ground_is_a_number(tmp_path):
    text = CELLS.replace("xr1 tail gnd gnd rppd w=1u l=1u", "xr1 tail gnd gnd rppd w=1u l=1u\nxq3 mid in gnd gnd npn13G2")
    devices = bipolars(cells(tmp_path, text), "top", "xdut", ["a", "b", "vcc", "0"])
    assert "let vce = v(xdut.xa.mid) - 0" in swing_lines(devices, "$swing_file")


def test_feed_resistors_join_at_dc_and_others_do_not(tmp_path):
    nets = DcNets()
    found = dict(bipolars(cells(tmp_path), "top", "xdut", ["a", "b", "vcc", "0"], nets))
    assert nets.find(found["xdut.xb.xq2"][0]) == nets.find("vcc")
    assert nets.find(found["xdut.xa.xq1"][1]) != nets.find(found["xdut.xa.xq2"][0])

