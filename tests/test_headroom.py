import pytest

from phasor.headroom import HeadroomError, headroom_figures, parse_show

SHOW = """ VBIC: Vertical Bipolar Inter-Company Model
     device         q.x1.xq1.qnpn13g2 q.x1.xq2.qnpn13g2
      model    x1.xq1:npn13g2_nx_vbic x1.xq2:npn13g2_nx_vbic
        vbe              0.85      -1.25
        vbc             -0.35      -2.40
         ic            0.002       1e-12
         ie           -0.002      -1e-12
"""


def test_parse_two_devices():
    devices = parse_show(SHOW)
    assert devices["q.x1.xq2.qnpn13g2"]["vbc"] == pytest.approx(-2.40)


def test_off_device_counts_for_high_and_reverse_but_not_low():
    figures = headroom_figures([parse_show(SHOW)])
    assert figures["vce_max_v"] == pytest.approx(1.20)
    assert figures["vce_min_v"] == pytest.approx(1.20)
    assert figures["veb_reverse_max_v"] == pytest.approx(1.25)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_either_order(order):
    low = parse_show(SHOW.replace("-0.35", "0.25"))
    high = parse_show(SHOW.replace("-0.35", "-0.75"))
    states = [low, high] if order == 0 else [high, low]
    figures = headroom_figures(states)
    assert figures["vce_max_v"] == pytest.approx(1.60)
    assert figures["vce_min_v"] == pytest.approx(0.60)


def test_no_conducting_device_fails():
    with pytest.raises(HeadroomError, match="10 uA"):
        headroom_figures([parse_show(SHOW.replace("-0.002", "-1e-6"))])


def test_garbled_line_fails():
    with pytest.raises(HeadroomError):
        parse_show(SHOW.replace("-1.25", "nan?"))


def test_empty_output_fails():
    with pytest.raises(HeadroomError, match="no bipolar"):
        parse_show("")


def test_not_a_number_fails():
    with pytest.raises(HeadroomError, match="nan"):
        parse_show(SHOW.replace("-1.25", "nan"))
