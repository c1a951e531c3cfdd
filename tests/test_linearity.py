"""Tests of the INL and DNL arithmetic."""

import pytest

from cadrung import linearity

LSB = 1.2 / 1024


def write_transfer(path, levels):
    path.write_text("".join(f" {code:d} {level:.12e}\n" for code, level in sorted(levels.items())))
    return path


def ideal():
    return {code: code * LSB for code in range(1024)}


def test_ideal_transfer_has_no_error(tmp_path):
    levels = linearity.read_transfer(write_transfer(tmp_path / "t.txt", ideal()))
    assert linearity.worst(linearity.inl(levels))[1] == pytest.approx(0.0, abs=1e-9)
    assert linearity.worst(linearity.dnl(levels))[1] == pytest.approx(0.0, abs=1e-9)


def test_offset_and_gain_are_removed():
    levels = {code: 0.013 + 0.97 * code * LSB for code in range(1024)}
    assert abs(linearity.worst(linearity.inl(levels))[1]) < 1e-9
    lsb, _ = linearity.endpoint_line(levels)
    assert lsb == pytest.approx(0.97 * LSB)


def test_bow_gives_known_inl():
    # Raise codes 576 and up by 0.3 LSB: the fitted line splits it by code
    levels = ideal()
    for code in range(576, 1024):
        levels[code] += 0.3 * LSB
    inl = linearity.inl(levels)
    fitted = 1 + 0.3 / (1023 - 128)
    assert inl[575] == pytest.approx((575 - 128) * (1 / fitted - 1), rel=1e-6)
    assert inl[576] == pytest.approx((576 - 128 + 0.3) / fitted - (576 - 128), rel=1e-6)
    assert inl[575] == pytest.approx(-0.1498, abs=1e-3)
    code, value = linearity.worst(linearity.dnl(levels))
    assert code == 576
    assert value == pytest.approx(1.3 / fitted - 1, rel=1e-6)


def test_negative_step_keeps_its_sign():
    levels = ideal()
    for code in range(300, 1024):
        levels[code] -= 0.2 * LSB
    code, value = linearity.worst(linearity.dnl(levels))
    assert code == 300
    assert value < -0.19


def test_codes_below_128_are_not_judged():
    levels = ideal()
    levels[64] += 5 * LSB
    levels[127] += 5 * LSB
    assert abs(linearity.worst(linearity.inl(levels))[1]) < 1e-9
    assert abs(linearity.worst(linearity.dnl(levels))[1]) < 1e-9


@pytest.mark.parametrize("order", [(1.5, -2.5), (-2.5, 1.5), (2.5, -1.5), (-1.5, 2.5)])
def test_worst_takes_largest_magnitude_in_either_order(order):
    first, second = order
    errors = {200: first, 700: second}
    code, value = linearity.worst(errors)
    expected = max(order, key=abs)
    assert value == expected
    assert code == (200 if expected == first else 700)


def test_main_prints_magnitudes(tmp_path, capsys):
    levels = ideal()
    for code in range(576, 1024):
        levels[code] -= 0.4 * LSB
    assert linearity.main([str(write_transfer(tmp_path / "t.txt", levels))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    fitted = 1 - 0.4 / 895
    assert float(printed["dnl_lsb"]) == pytest.approx(1 - 0.6 / fitted, rel=1e-4)
    assert float(printed["dnl_signed_lsb"]) < 0
    assert int(printed["dnl_code"]) == 576


def test_missing_file_fails(tmp_path, capsys):
    assert linearity.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read transfer" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    path = write_transfer(tmp_path / "t.txt", ideal())
    path.write_text(path.read_text().replace(" 700 ", " 700 oops ", 1).replace(" 701 ", " x"))
    with pytest.raises(linearity.TransferError, match="not"):
        linearity.read_transfer(path)


def test_missing_code_fails(tmp_path):
    levels = ideal()
    del levels[640]
    with pytest.raises(linearity.TransferError, match="codes missing, first 640"):
        linearity.read_transfer(write_transfer(tmp_path / "t.txt", levels))


def test_falling_transfer_fails():
    levels = {code: -code * LSB for code in range(1024)}
    with pytest.raises(linearity.TransferError, match="does not rise"):
        linearity.inl(levels)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("")
    with pytest.raises(linearity.TransferError):
        linearity.read_transfer(path)


def test_usable_range_of_an_ideal_transfer_starts_at_code_0():
    assert linearity.first_usable_code(ideal()) == 0


def test_output_floor_sets_the_usable_range():
    # Hold codes 0 to 5 at 6.5 LSB: code 5 lies 1.5 LSB high and code 4 2.5 LSB
    levels = ideal()
    for code in range(6):
        levels[code] = 6.5 * LSB
    assert linearity.first_usable_code(levels) == 6
    assert linearity.first_usable_code(levels, limit=2.0) == 5


def test_usable_range_ignores_an_error_above_it():
    # A single bad code high up ends the usable range there, since every code above must hold
    levels = ideal()
    levels[700] += 1.5 * LSB
    assert linearity.first_usable_code(levels) == 701


def test_usable_range_needs_every_code_from_0(tmp_path):
    levels = ideal()
    del levels[40]
    with pytest.raises(linearity.TransferError, match="code 40 is missing"):
        linearity.first_usable_code(levels)
    partial = {code: level for code, level in ideal().items() if code >= 128}
    with pytest.raises(linearity.TransferError, match="does not start at code 0"):
        linearity.first_usable_code(partial)


def test_main_prints_the_floor_when_code_0_is_there(tmp_path, capsys):
    levels = ideal()
    for code in range(3):
        levels[code] = 2.5 * LSB
    assert linearity.main([str(write_transfer(tmp_path / "t.txt", levels))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["floor_mv"]) == pytest.approx(2.5 * LSB * 1e3, rel=1e-4)
    assert int(printed["usable_code"]) == 2


def test_main_fails_on_a_gap_below_128(tmp_path, capsys):
    levels = ideal()
    del levels[50]
    assert linearity.main([str(write_transfer(tmp_path / "t.txt", levels))]) == 1
    assert "code 50 is missing" in capsys.readouterr().err
