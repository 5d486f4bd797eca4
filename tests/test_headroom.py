import pytest

from phasor.headroom import HeadroomError, headroom_figures, parse_probes

PROBES = """bipolars = 2
@q.xdut.xiq.xcore.xq1.qnpn13g2[vbe] = 0.85
@q.xdut.xiq.xcore.xq1.qnpn13g2[vbc] = -0.35
@q.xdut.xiq.xcore.xq1.qnpn13g2[ic] = 2e-3
@q.xdut.xiq.xcore.xq1.qnpn13g2[ie] = -2e-3
vce xdut.xiq.xcore.xq1 = 1.25
@q.xdut.xvga_i.xmatrix.xqan1.qnpn13g2[vbe] = -1.25
@q.xdut.xvga_i.xmatrix.xqan1.qnpn13g2[vbc] = -2.40
@q.xdut.xvga_i.xmatrix.xqan1.qnpn13g2[ic] = 1e-12
@q.xdut.xvga_i.xmatrix.xqan1.qnpn13g2[ie] = -1e-12
vce xdut.xvga_i.xmatrix.xqan1 = 1.15
"""


def test_parse_two_devices():
    devices = parse_probes(PROBES)
    assert devices["xdut.xvga_i.xmatrix.xqan1"]["vbc"] == pytest.approx(-2.40)


def test_vce_is_the_terminal_figure():
    devices = parse_probes(PROBES)
    assert devices["xdut.xiq.xcore.xq1"]["vce"] == pytest.approx(1.25)
    assert headroom_figures([devices])["vce_max_v"] == pytest.approx(1.25)


def test_off_device_counts_for_high_and_reverse_but_not_low():
    figures = headroom_figures([parse_probes(PROBES.replace("= 1.15", "= 1.45"))])
    assert figures["vce_max_v"] == pytest.approx(1.45)
    assert figures["vce_min_v"] == pytest.approx(1.25)
    assert figures["veb_reverse_max_v"] == pytest.approx(1.25)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_either_order(order):
    low = parse_probes(PROBES.replace("= 1.25", "= 0.60"))
    high = parse_probes(PROBES.replace("= 1.25", "= 1.60"))
    states = [low, high] if order == 0 else [high, low]
    figures = headroom_figures(states)
    assert figures["vce_max_v"] == pytest.approx(1.60)
    assert figures["vce_min_v"] == pytest.approx(0.60)


def test_no_conducting_device_fails():
    with pytest.raises(HeadroomError, match="10 uA"):
        headroom_figures([parse_probes(PROBES.replace("-2e-3", "-1e-6"))])


def test_missing_device_fails():
    with pytest.raises(HeadroomError, match="netlist holds 3"):
        parse_probes(PROBES.replace("bipolars = 2", "bipolars = 3"))


def test_missing_count_fails():
    with pytest.raises(HeadroomError, match="number of bipolars"):
        parse_probes(PROBES.replace("bipolars = 2\n", ""))


def test_device_without_terminal_vce_fails():
    with pytest.raises(HeadroomError, match="no vce"):
        parse_probes(PROBES.replace("vce xdut.xiq.xcore.xq1 = 1.25\n", ""))


def test_garbled_line_fails():
    with pytest.raises(HeadroomError, match="unread line"):
        parse_probes(PROBES + "Error: no such vector\n")


def test_not_a_number_fails():
    with pytest.raises(HeadroomError, match="nan"):
        parse_probes(PROBES.replace("-1.25", "nan"))
