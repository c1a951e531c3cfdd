"""Tests of the gradient model of the ladder."""

import numpy
import pytest

from cadrung import gradient


def test_ideal_ladder_divides_exactly():
    print("gradient: equal cells give code / 1024")
    levels = gradient.levels(dict.fromkeys(gradient.cells(), 1.0))
    assert numpy.abs(levels - numpy.arange(1024) / 1024).max() < 1e-12


def test_no_gradient_gives_no_change():
    print("gradient: a zero slope leaves the INL alone, drawn and plain")
    assert gradient.inl_change(gradient.read_placement(), slope=0.0) < 1e-9
    assert gradient.inl_change(gradient.plain_order(), slope=0.0) < 1e-9


def test_one_long_leg_has_known_level():
    print("gradient: thermometer leg 0 made 1 % long, at codes 128 and 256")
    resistance = dict.fromkeys(gradient.cells(), 1.0)
    resistance["T0_top"] = 1.02
    levels = gradient.levels(resistance)

    # Eight 2R legs on LOUT, leg 0 at 2R x 1.01 and the only one on VREF at code 128
    assert levels[128] == pytest.approx(1 / (1 + 7 * 1.01), rel=1e-9)
    assert levels[256] == pytest.approx((1 / 1.01 + 1) / (1 / 1.01 + 7), rel=1e-9)


def test_switch_pair_selects_the_right_cell():
    print("gradient: a long reference cell moves only the codes that use it")
    resistance = dict.fromkeys(gradient.cells(), 1.0)
    resistance["B6_ref"] = 1.5
    levels = gradient.levels(resistance)
    assert levels[63] == pytest.approx(63 / 1024, abs=1e-12)
    assert levels[64] < 64 / 1024


def test_change_scales_with_slope():
    print("gradient: 2 % gives about twice the change of 1 %")
    order = gradient.plain_order()
    one = gradient.inl_change(order, slope=0.01)
    two = gradient.inl_change(order, slope=0.02)
    assert one > 0.1
    assert two / one == pytest.approx(2.0, rel=0.03)


def test_drawn_order_beats_plain_order():
    print("gradient: the drawn order against each leg side by side")
    drawn = gradient.inl_change(gradient.read_placement())
    plain = gradient.inl_change(gradient.plain_order())
    assert drawn < plain / 5


def test_missing_cell_fails():
    print("gradient: a placement without E1")
    order = [cell for cell in gradient.plain_order() if cell != "E1"]
    with pytest.raises(gradient.PlacementError, match="E1"):
        gradient.inl_change(order)


def test_unknown_cell_fails():
    print("gradient: a placement with a stray name")
    order = gradient.plain_order() + ["X9"]
    with pytest.raises(gradient.PlacementError, match="X9"):
        gradient.inl_change(order)


def test_script_without_table_fails(tmp_path):
    print("gradient: a layout script without its placement table")
    script = tmp_path / "ladder.tcl"
    script.write_text("set pitch 2.66\n")
    with pytest.raises(gradient.PlacementError, match="no placement table"):
        gradient.read_placement(script)
    with pytest.raises(gradient.PlacementError, match="cannot read"):
        gradient.read_placement(tmp_path / "absent.tcl")
    assert gradient.main(["--layout", str(script)]) == 1


def test_bow_against_plain_order():
    print("gradient: a 1 % bow moves the drawn order less than the plain one, and a zero bow not at all")
    drawn = gradient.read_placement()
    assert max(gradient.changes(gradient.bow_resistance(drawn, 0.0))) < 1e-9
    drawn_inl, drawn_dnl = gradient.changes(gradient.bow_resistance(drawn, 0.01))
    plain_inl, plain_dnl = gradient.changes(gradient.bow_resistance(gradient.plain_order(), 0.01))
    assert drawn_inl < plain_inl and drawn_dnl < plain_dnl
