"""Tests of the cadrung error and noise model."""

import math
from pathlib import Path

import numpy
import pytest

from cadrung import model, model_runs
from cadrung.model_runs import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
VREF = 1.2
UNIT = 100e3


def ideal_follower():
    levels = numpy.linspace(0.0, 1.3, 27)
    return model.Follower(levels, levels)


def flat_switch(resistance):
    levels = numpy.linspace(0.0, 1.3, 14)
    return model.Switch(levels, numpy.full(levels.shape, resistance))


def lout(resistance):
    ladder = model.Ladder()
    conducting = ladder.conducting(numpy.arange(model.CODES))
    return ladder.solve(resistance, conducting, VREF, source_resistance=1e-12)["LOUT"]


def unit_cells(ladder, **changes):
    resistance = numpy.full(len(ladder.cells), UNIT)
    for cell, factor in changes.items():
        resistance[ladder.cells.index(cell)] *= factor
    return resistance


def test_ideal_ladder_gives_code_over_1024():
    print("ideal ladder, every cell equal, no switch resistance")
    levels = lout(unit_cells(model.Ladder()))
    expected = VREF * numpy.arange(model.CODES) / 1024
    assert numpy.max(numpy.abs(levels - expected)) < 1e-12


def test_high_unit_in_a_thermometer_leg_gives_known_step():
    # T6_top 1 % high makes leg 6 2.01 R: it joins at code 896 and takes delta codes of level with it
    print("T6_top 1 % high")
    delta = 128 * (1 - 2 / 2.01)
    below = 767 * delta / (895 - delta)
    above = -127 * delta / (895 - delta)
    errors = model.inl(lout(unit_cells(model.Ladder(), T6_top=1.01)))
    assert errors[895] == pytest.approx(below, rel=1e-6)
    assert errors[896] == pytest.approx(above, rel=1e-6)
    assert errors[896] - errors[895] == pytest.approx(-delta * 894 / (895 - delta), rel=1e-6)
    assert errors[128] == pytest.approx(0.0, abs=1e-9) and errors[1023] == pytest.approx(0.0, abs=1e-9)


def test_high_unit_in_a_binary_leg_moves_other_codes():
    errors = model.inl(lout(unit_cells(model.Ladder(), B6_top=1.01)))
    assert numpy.max(numpy.abs(errors[model.FIRST_CODE:])) > 0.05


def test_equal_switch_resistance_gives_no_inl():
    print("every switch 150 Ohm, reference source of no resistance")
    dac = model.Model(UNIT, flat_switch(150.0), ideal_follower(), VREF, source_resistance=1e-12)
    levels = dac.transfer()
    assert numpy.max(numpy.abs(model.inl(levels))) < 1e-9
    assert levels[1023] == pytest.approx(VREF * 1023 / 1024, rel=1e-12)


def test_reference_resistance_bows_the_transfer():
    dac = model.Model(UNIT, flat_switch(150.0), ideal_follower(), VREF, source_resistance=10.0)
    assert numpy.max(numpy.abs(model.inl(dac.transfer()))) > 0.01


def test_switch_resistance_follows_its_level():
    # A switch whose resistance rises with its level bends the held-on cells apart
    levels = numpy.linspace(0.0, 1.3, 14)
    switch = model.Switch(levels, 75.0 + 45.0 * levels)
    dac = model.Model(UNIT, switch, ideal_follower(), VREF, source_resistance=1e-12)
    voltages = dac.ladder_voltages()
    switch_levels = dac.ladder.switch_levels(voltages)
    reference = dac.ladder.switch_end.index("VREF")
    assert switch_levels[1023, reference] == pytest.approx(VREF)
    assert numpy.max(numpy.abs(model.inl(dac.transfer()))) > 1e-3


def test_follower_adds_offset_and_error():
    inputs = numpy.linspace(0.0, 1.25, 126)
    outputs = inputs + 0.002 + 1e-4 * (inputs - 0.6) ** 2
    follower = model.Follower(inputs, outputs)
    assert follower.offset == pytest.approx(0.002)
    assert float(follower(1.2)) == pytest.approx(1.2 + 0.002 + 1e-4 * 0.36, abs=1e-7)
    assert float(follower(1.2, 0.001)) == pytest.approx(1.2 + 0.003 + 1e-4 * 0.36, abs=1e-7)
    with pytest.raises(SimulationError):
        follower(1.3)


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_takes_the_largest_difference_of_either_sign(sign):
    transistors = VREF * numpy.arange(model.CODES) / 1024
    predicted = transistors.copy()
    lsb = VREF / 1024
    predicted[300] += sign * 0.10 * lsb
    predicted[700] -= sign * 0.20 * lsb
    predicted[1] += sign * 0.15 * lsb
    code, size = model.agreement(predicted, transistors)
    assert code == 700
    assert size == pytest.approx(0.20, rel=1e-9)


def test_agreement_covers_the_floor_below_code_128():
    transistors = VREF * numpy.arange(model.CODES) / 1024
    predicted = transistors.copy()
    predicted[0] += 0.4 * VREF / 1024
    assert model.agreement(predicted, transistors) == (0, pytest.approx(0.4))


def test_monte_carlo_without_mismatch_repeats_the_nominal_inl():
    levels = numpy.linspace(0.0, 1.3, 14)
    dac = model.Model(UNIT, model.Switch(levels, 75.0 + 45.0 * levels), ideal_follower(), VREF)
    nominal = numpy.max(numpy.abs(model.inl(dac.transfer())[model.FIRST_CODE:]))
    results = model.monte_carlo(dac, numpy.arange(1, 5), 0.0, numpy.zeros(len(dac.ladder.cells)), 0.0, chunk=3)
    assert results.shape == (4, 2)
    assert numpy.allclose(results[:, 0], nominal, rtol=1e-6)


def test_monte_carlo_seeds_are_fixed_and_spread():
    dac = model.Model(UNIT, flat_switch(100.0), ideal_follower(), VREF, source_resistance=1e-12)
    sigma = numpy.full(len(dac.ladder.cells), 0.001)
    first = model.monte_carlo(dac, numpy.arange(1, 7), 0.001, sigma, 0.003, chunk=4)
    again = model.monte_carlo(dac, numpy.arange(4, 7), 0.001, sigma, 0.003)
    assert numpy.array_equal(first[3:], again)
    assert numpy.std(first[:, 0]) > 0
    # Each INL is the pure effect of mismatch, so doubling every sigma roughly doubles it
    double = model.monte_carlo(dac, numpy.arange(1, 7), 0.002, 2 * sigma, 0.003)
    assert numpy.median(double[:, 0] / first[:, 0]) == pytest.approx(2.0, rel=0.05)


def test_white_noise_integrates_to_known_rms():
    frequency = numpy.logspace(1, 6, 101)
    density = numpy.full(frequency.shape, 100e-9)
    assert model.integrate_noise(frequency, density) == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-9)
    with pytest.raises(SimulationError):
        model.integrate_noise(frequency, numpy.where(frequency > 1e3, numpy.nan, density))


def test_switch_noise_scales_its_resistor():
    # One resistor of 40 nV/rtHz at the output, its switch one thousandth of its resistance
    frequency = [10.0, 100.0]
    vectors = {
        "frequency": frequency,
        "onoise_r.xdut.xladder.x1.x0.rbody_thermal": [40e-9, 40e-9],
        "onoise_r.xdut.xladder.x1.x0.rhead_thermal": [0.0, 0.0],
        "onoise.m.xdut.xladder.x2.msky130_fd_pr__nfet_g5v0d10v5.id": [math.nan, math.nan],
        "onoise.m.xdut.xbuffer.xm1.msky130_fd_pr__pfet_g5v0d10v5.id": [30e-9, 30e-9],
        "onoise.m.xdut.xbuffer.xm1.msky130_fd_pr__pfet_g5v0d10v5": [30e-9, 30e-9],
        "onoise_spectrum": [50e-9, 50e-9],
    }
    devices = {"x1": ("t0_top", "resistor"), "x2": ("t0_top", "switch")}
    _, density, switches, dropped, blocks = model.noise_density(vectors, devices, {"t0_top": 100.0}, 100e3)
    assert switches[0] == pytest.approx(40e-9 * math.sqrt(1e-3))
    assert density[0] == pytest.approx(math.sqrt(40e-9 ** 2 * 1.001 + 30e-9 ** 2))
    assert dropped == []
    # Each block keeps its own part, and the switch's part counts in the ladder's
    assert sorted(blocks) == ["xbuffer", "xladder"]
    assert blocks["xladder"][0] == pytest.approx(40e-9 * math.sqrt(1.001))
    assert blocks["xbuffer"][0] == pytest.approx(30e-9)


def test_noise_without_ladder_resistors_fails():
    vectors = {"frequency": [10.0], "onoise_spectrum": [1e-8]}
    with pytest.raises(SimulationError, match="resistors"):
        model.noise_density(vectors, {"x1": ("t0_top", "resistor")}, {"t0_top": 100.0}, 100e3)


def test_ladder_devices_come_from_inner_nets():
    text = ("X1 xa3_mid n4 AVSS sky130_fd_pr__res_high_po_1p41 l=432\n"
            "X2 xt2_gnd_mid SG_2 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5\n"
            "X5 net_n0_705_215_92 AVSS AVSS sky130_fd_pr__res_high_po_1p41 l=432\n")
    assert model.ladder_devices(text) == {"x1": ("a3", "resistor"), "x2": ("t2_gnd", "switch")}


def test_garbled_sweep_fails():
    with pytest.raises(SimulationError, match="not a number"):
        model_runs.read_columns(CASES / "model_garbled_sweep.txt", 2)


def test_short_sweep_fails():
    with pytest.raises(SimulationError, match="expected 4 fields"):
        model_runs.read_columns(CASES / "model_short_sweep.txt", 2)


def test_missing_result_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        model_runs.read_columns(tmp_path / "unit_sweep.txt", 4)
    with pytest.raises(SimulationError, match="cannot read"):
        model_runs.read_raw(tmp_path / "noise_density.raw")


# An ascii raw file of the noise run, cut off inside its last point
SHORT_RAW = """Title: cadrung model: output noise at code 512
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+01
\t2.0e-08
 1\t1.000000e+02
\t1.5e-08
 2\t1.000000e+03
"""


def test_short_raw_fails(tmp_path):
    path = tmp_path / "noise_density.raw"
    path.write_text(SHORT_RAW)
    with pytest.raises(SimulationError, match="values, expected 6"):
        model_runs.read_raw(path)


def test_failed_run_log_fails():
    with pytest.raises(SimulationError, match="no such vector"):
        model_runs.check_log((CASES / "model_failed_run.log").read_text(), "model_static.log")


def test_printed_value_must_be_there_once_and_finite():
    assert model_runs.printed("missing = 0.0000000000e+00\n", "missing") == 0.0
    with pytest.raises(SimulationError, match="expected one"):
        model_runs.printed("iavdd_ua = 54.4\n", "missing")
    with pytest.raises(SimulationError, match="not finite"):
        model_runs.printed("offset_3 = nan\n", "offset_3")


def test_deck_without_its_values_fails():
    with pytest.raises(SimulationError, match="placeholders"):
        model_runs.fill("* deck\n.include @HEADER@\n", {})


def test_sample_blocks_repeat_with_their_index():
    template = "* top\n* BEGIN SAMPLE\nX@INDEX@ a@INDEX@ b cell\n* END SAMPLE\n.end\n"
    assert model_runs.fill(template, {}, samples=2) == "* top\nX0 a0 b cell\nX1 a1 b cell\n.end\n"


def test_environment_needs_signoff():
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        model_runs.Environment({})


def test_schematic_ladder_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cadrung_ladder\n.subckt cadrung_ladder VREF AVSS LOUT ON\n.ends\n")
    with pytest.raises(SimulationError, match="not marked as extracted"):
        model_runs.check_netlist(netlist)
    netlist.write_text("* cadrung_ladder, extracted by Magic\n.subckt cadrung_ladder A\n.ends\n"
                       ".subckt cadrung_ladder B\n.ends\n")
    with pytest.raises(SimulationError, match="2 definitions"):
        model_runs.check_netlist(netlist)


def test_undefined_noise_outside_the_ladder_fails_unless_a_fully_on_nfet():
    vectors = {
        "frequency": [10.0],
        "onoise_r.xdut.xladder.x1.x0.rbody_thermal": [40e-9],
        "onoise.m.xdut.xdr_t0.xm2.msky130_fd_pr__nfet_g5v0d10v5.id": [math.nan],
    }
    devices = {"x1": ("t0_top", "resistor")}
    _, _, _, dropped, _ = model.noise_density(vectors, devices, {"t0_top": 100.0}, 100e3)
    assert dropped == ["onoise.m.xdut.xdr_t0.xm2.msky130_fd_pr__nfet_g5v0d10v5.id"]
    vectors["onoise.m.xdut.xbuffer.xm1.msky130_fd_pr__pfet_g5v0d10v5.1overf"] = [-1e-9]
    with pytest.raises(SimulationError, match="negative or undefined"):
        model.noise_density(vectors, devices, {"t0_top": 100.0}, 100e3)


# Models that leave out a part of the ladder

FIT = CASES / "model_fit_tt.txt"
FINE_LIMIT = 0.02


def fitted_case():
    fitted, transistors = model.read_fit(FIT)
    return fitted, transistors, fitted.switch.levels


def test_fitted_model_meets_the_fine_agreement():
    print("model: the stored fit at tt against its own transistor sweep")
    fitted, transistors, _ = fitted_case()
    code, largest = model.agreement(fitted.transfer(), transistors)
    print(f"model: fitted model {largest:.4f} LSB at code {code}")
    assert largest < FINE_LIMIT


def test_model_without_a_ladder_fails_the_fine_agreement():
    print("model: a straight line through the follower table, no ladder")
    fitted, transistors, _ = fitted_case()
    line = fitted.follower(fitted.vref * numpy.arange(model.CODES) / 1024)
    code, largest = model.agreement(line, transistors)
    print(f"model: no-ladder model {largest:.4f} LSB at code {code}, {largest / FINE_LIMIT:.1f} times the limit")
    assert largest > 5 * FINE_LIMIT


def test_model_with_one_switch_resistance_fails_the_fine_agreement():
    print("model: every switch at the mean of its VREF-side and AVSS-side on-resistance")
    fitted, transistors, levels = fitted_case()
    resistance = (float(fitted.switch(fitted.vref)) + float(fitted.switch(0.0))) / 2
    constant = model.Model(fitted.unit_resistance, model.Switch(levels, numpy.full(levels.shape, resistance)),
                           fitted.follower, fitted.vref)
    code, largest = model.agreement(constant.transfer(), transistors)
    print(f"model: constant on-resistance {largest:.4f} LSB at code {code}, "
          f"{largest / FINE_LIMIT:.1f} times the limit")
    assert largest > 2 * FINE_LIMIT


def test_fit_file_round_trips(tmp_path):
    print("model: write_fit and read_fit give back the same model")
    fitted, transistors, _ = fitted_case()
    model.write_fit(tmp_path / "fit.txt", fitted, transistors, "tt")
    again, levels = model.read_fit(tmp_path / "fit.txt")
    assert numpy.allclose(again.transfer(), fitted.transfer(), rtol=0, atol=1e-12)
    assert numpy.array_equal(levels, transistors)


def test_garbled_fit_fails(tmp_path):
    print("model: fit files with a bad line, a missing code and two references")
    lines = FIT.read_text().splitlines(keepends=True)
    cases = {
        "word": lines[:5] + ["switch 0.1 oops\n"] + lines[5:],
        "kind": lines[:5] + ["shunt 0.1 2.0\n"] + lines[5:],
        "code": [line for line in lines if not line.startswith("transistor 700 ")],
        "vref": lines + ["vref 1.3\n"],
    }
    for name, text in cases.items():
        (tmp_path / f"{name}.txt").write_text("".join(text))
        with pytest.raises(SimulationError):
            model.read_fit(tmp_path / f"{name}.txt")
