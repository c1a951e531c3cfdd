"""Tests of the ladder wiring reader."""

import klayout.db as db
import pytest

from cadrung import wiring

SHEETS = {"met2": 0.1, "met3": 0.05}
MICRON = 1000


def um(value):
    return int(round(value * MICRON))


def write_gds(path, shapes):
    """A layout of boxes given as (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 1.0 / MICRON
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    layout.write(str(path))
    return str(path)


def test_bar_between_two_terminals(tmp_path):
    print("wiring: a 100 by 1 um metal2 bar with a via1 at each end")
    gds = write_gds(tmp_path / "bar.gds", [
        (69, 20, 0, 0, 100, 1), (68, 44, 0.2, 0.2, 0.8, 0.8), (68, 44, 99.2, 0.2, 99.8, 0.8),
        (70, 20, 200, 0, 201, 1)])
    results, shapes = wiring.net_resistances(gds, SHEETS)
    assert shapes == 1
    assert max(ohms for ohms, _, _ in results) == pytest.approx(99.0 * SHEETS["met2"], rel=0.03)


def test_lane_and_track_add_in_series(tmp_path):
    print("wiring: a metal3 lane dropped through a via2 onto a metal2 track")
    gds = write_gds(tmp_path / "lane.gds", [
        (70, 20, 0, 0, 1, 200), (69, 44, 0.2, 0.2, 0.8, 0.8), (69, 20, 0, 0, 50, 1),
        (68, 44, 49.2, 0.2, 49.8, 0.8), (70, 44, 0.2, 199.2, 0.8, 199.8)])
    results, _ = wiring.net_resistances(gds, SHEETS)
    expected = 199.0 * SHEETS["met3"] + 49.0 * SHEETS["met2"]
    assert max(ohms for ohms, _, _ in results) == pytest.approx(expected, rel=0.03)


def test_missing_layout_is_an_error(tmp_path):
    print("wiring: a layout that is not there")
    with pytest.raises(wiring.WiringError):
        wiring.net_resistances(str(tmp_path / "none.gds"), SHEETS)
