"""Tests of the bus resistance reader."""

import klayout.db as db
import pytest

from cadrung import bus

SHEET = 0.125
MICRON = 1000


def um(value):
    return int(round(value * MICRON))


def write_gds(path, bars, port, taps, label="VREF", label_layer=(69, 5)):
    """A met2 layout of bars, a pin with its label, and via2 cuts as taps (all in um)."""
    layout = db.Layout()
    layout.dbu = 1.0 / MICRON
    top = layout.create_cell("top")
    metal = layout.layer(69, 20)
    for x1, y1, x2, y2 in bars:
        top.shapes(metal).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    if port is not None:
        x1, y1, x2, y2 = port
        top.shapes(layout.layer(69, 16)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        centre = db.Point(um((x1 + x2) / 2), um((y1 + y2) / 2))
        top.shapes(layout.layer(*label_layer)).insert(db.Text(label, db.Trans(centre.to_v())))
    for x1, y1, x2, y2 in taps:
        top.shapes(layout.layer(69, 44)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    layout.write(str(path))
    return str(path)


def test_bar_of_known_squares(tmp_path):
    print("bus: a 100 by 10 um bar, port and tap across its ends")
    gds = write_gds(tmp_path / "bar.gds", [(0, 0, 100, 10)], (0, 0, 1, 10), [(99, 0, 100, 10)])
    ohms, taps = bus.bus_resistance(gds, "VREF", sheet=SHEET)
    assert taps == 1
    assert ohms == pytest.approx(9.8 * SHEET, rel=0.01)


def test_two_bars_in_parallel(tmp_path):
    print("bus: two 100 by 10 um bars joined at both ends")
    bars = [(0, 0, 100, 10), (0, 20, 100, 30), (0, 0, 1, 30), (99, 0, 100, 30)]
    gds = write_gds(tmp_path / "pair.gds", bars, (0, 0, 1, 30), [(99, 0, 100, 30)])
    ohms, _ = bus.bus_resistance(gds, "VREF", sheet=SHEET)
    assert ohms == pytest.approx(9.8 * SHEET / 2, rel=0.02)


def test_largest_tap_is_taken_either_way(tmp_path):
    print("bus: taps at 30 and 90 um, listed in both orders")
    near, far = (29.8, 4.8, 30.2, 5.2), (89.8, 4.8, 90.2, 5.2)
    first = write_gds(tmp_path / "near_first.gds", [(0, 0, 100, 10)], (0, 0, 1, 10), [near, far])
    second = write_gds(tmp_path / "far_first.gds", [(0, 0, 100, 10)], (0, 0, 1, 10), [far, near])
    one, taps = bus.bus_resistance(first, "VREF", sheet=SHEET)
    two, _ = bus.bus_resistance(second, "VREF", sheet=SHEET)
    assert taps == 2
    assert one == pytest.approx(two, rel=1e-6)

    # A small tap adds spreading resistance, so the far tap reads a little over 8.9 squares
    assert 8.9 * SHEET < one < 9.6 * SHEET


def test_upright_bar(tmp_path):
    print("bus: the same bar drawn upright")
    gds = write_gds(tmp_path / "upright.gds", [(0, 0, 10, 100)], (0, 0, 10, 1), [(0, 99, 10, 100)])
    ohms, _ = bus.bus_resistance(gds, "VREF", sheet=SHEET)
    assert ohms == pytest.approx(9.8 * SHEET, rel=0.01)


def test_missing_gds_fails(tmp_path):
    print("bus: no layout")
    with pytest.raises(bus.BusError, match="no layout"):
        bus.bus_resistance(str(tmp_path / "absent.gds"), "VREF")
    assert bus.main([str(tmp_path / "absent.gds"), "--tech", str(tmp_path / "absent.tech")]) == 1


def test_missing_layer_fails(tmp_path):
    print("bus: the bus drawn on metal2 but asked for on metal3")
    gds = write_gds(tmp_path / "bar.gds", [(0, 0, 100, 10)], (0, 0, 1, 10), [(99, 0, 100, 10)])
    with pytest.raises(bus.BusError, match="no met3"):
        bus.bus_resistance(gds, "VREF", metal="met3")


def test_missing_label_fails(tmp_path):
    print("bus: a bar without its label")
    gds = write_gds(tmp_path / "bar.gds", [(0, 0, 100, 10)], (0, 0, 1, 10), [(99, 0, 100, 10)], label="AVSS")
    with pytest.raises(bus.BusError, match="no met2 label VREF"):
        bus.bus_resistance(gds, "VREF")


def test_bus_without_taps_fails(tmp_path):
    print("bus: a bar that nothing lands on")
    gds = write_gds(tmp_path / "bar.gds", [(0, 0, 100, 10)], (0, 0, 1, 10), [])
    with pytest.raises(bus.BusError, match="nothing lands"):
        bus.bus_resistance(gds, "VREF")


def test_garbled_gds_fails(tmp_path):
    print("bus: a file that is not GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all\n")
    with pytest.raises(bus.BusError):
        bus.bus_resistance(str(path), "VREF")


def test_sheet_resistance_from_tech(tmp_path):
    print("bus: sheet resistance by variant")
    tech = tmp_path / "kit.tech"
    tech.write_text(
        "extract\n"
        " variants (),(orig),(si)\n"
        " resist (allm2)/metal2\t\t   125\n"
        " variants (hrhc),(hrlc)\n"
        " resist (allm2)/metal2\t\t   145\n"
        " resist (allm3)/metal3\t\t    56\n"
        "end\n"
    )
    assert bus.sheet_resistance(str(tech), "met2", "hrhc") == pytest.approx(0.145)
    assert bus.sheet_resistance(str(tech), "met2", "orig") == pytest.approx(0.125)
    assert bus.sheet_resistance(str(tech), "met3", "hrlc") == pytest.approx(0.056)
    with pytest.raises(bus.BusError, match="no sheet resistance"):
        bus.sheet_resistance(str(tech), "met4", "hrhc")
    with pytest.raises(bus.BusError, match="cannot read"):
        bus.sheet_resistance(str(tmp_path / "absent.tech"), "met2")


NETLIST = """* extracted
.subckt cadrung_ladder VREF AVSS LOUT
X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5
Cw0 AVSS VREF 100f
Cw1 VREF LOUT 2.5e-15
Cw2 LOUT AVSS 7f
.ends
"""


def test_bus_capacitance_sums_each_net(tmp_path):
    print("bus: capacitance on VREF and AVSS from a small netlist")
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    totals = bus.bus_capacitance(str(path), ["VREF", "AVSS"])
    assert totals["VREF"] == pytest.approx(102.5e-15)
    assert totals["AVSS"] == pytest.approx(107e-15)


def test_bus_capacitance_needs_the_ports(tmp_path):
    print("bus: a netlist whose ladder has no AVSS port")
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("VREF AVSS LOUT", "VREF LOUT"))
    with pytest.raises(bus.BusError, match="no port AVSS"):
        bus.bus_capacitance(str(path), ["VREF", "AVSS"])
    with pytest.raises(bus.BusError, match="cannot read"):
        bus.bus_capacitance(str(tmp_path / "absent.spice"), ["VREF"])


def test_worse_bus_is_reported_either_way(tmp_path, capsys):
    print("bus: a 40 um AVSS bar and a 100 um VREF bar, named in both orders")
    layout = db.Layout()
    layout.dbu = 1.0 / MICRON
    top = layout.create_cell("top")
    metal, pin, label, cut = (layout.layer(69, 20), layout.layer(69, 16), layout.layer(69, 5), layout.layer(69, 44))
    for name, length, y in (("VREF", 100, 0), ("AVSS", 40, 20)):
        top.shapes(metal).insert(db.Box(0, um(y), um(length), um(y + 10)))
        top.shapes(pin).insert(db.Box(0, um(y), um(1), um(y + 10)))
        top.shapes(label).insert(db.Text(name, db.Trans(db.Vector(um(0.5), um(y + 5)))))
        top.shapes(cut).insert(db.Box(um(length - 1), um(y), um(length), um(y + 10)))
    gds = str(tmp_path / "two.gds")
    layout.write(gds)
    tech = tmp_path / "kit.tech"
    tech.write_text(" variants (hrhc),(hrlc)\n resist (allm2)/metal2 125\n")

    for nets in (["VREF", "AVSS"], ["AVSS", "VREF"]):
        arguments = [gds, "--tech", str(tech)] + [word for net in nets for word in ("--net", net)]
        assert bus.main(arguments) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(printed["bus_ohm"]) == pytest.approx(9.8 * SHEET, rel=0.01)
        assert float(printed["avss_ohm"]) == pytest.approx(3.8 * SHEET, rel=0.02)
