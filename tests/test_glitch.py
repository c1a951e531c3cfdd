"""Tests of the major-carry glitch measurement."""

import math

import pytest

from cadrung import benchpost, glitch

LSB = 1.2 / 1024
STEP = 1e-9
DWELL = 2e-6
TAU = 50e-9


def triangle(time, start, width, height):
    """A triangle pulse of the given base and height, whose area is width x height / 2."""
    middle = start + width / 2
    if start <= time <= middle:
        return height * (time - start) / (width / 2)
    if middle < time <= start + width:
        return height * (start + width - time) / (width / 2)
    return 0.0


def waveform(codes, pulses=(), steps=None):
    """Time, level and code of a DAC that holds each code for DWELL, with triangle pulses added.

    Each pulse is (index of the code change, delay, width, height in LSB). steps maps a change to the
    settled level of the new code, in LSB, where it differs from the code itself.
    """
    steps = steps or {}
    levels = [steps.get(index, code) * LSB for index, code in enumerate(codes)]
    time, level, code = [], [], []
    count = int(round(len(codes) * DWELL / STEP))
    for sample in range(count + 1):
        t = sample * STEP
        index = min(int(t / DWELL), len(codes) - 1)
        value = levels[index]
        if index > 0:
            since = t - index * DWELL
            value = levels[index] + (levels[index - 1] - levels[index]) * math.exp(-since / TAU)
        for change, delay, width, height in pulses:
            value += triangle(t, change * DWELL + delay, width, height * LSB)
        time.append(t)
        level.append(value)
        code.append(codes[index])
    return time, level, code


def write_record(path, time, level, code, lsb=LSB):
    path.write_text("".join(f" {t:.10e} {v:.10e} {t:.10e} {c:.1f} {t:.10e} {lsb:.10e}\n"
                            for t, v, c in zip(time, level, code)))


# Band and area of one step

def test_rising_step_above_band():
    print("glitch: 3 LSB above a rising step")
    time, level, code = waveform([127, 128], [(1, 100e-9, 200e-9, 3.0)])
    before, after = 127 * LSB, 128 * LSB
    peak, impulse = glitch.measure(time, level, before, after, LSB)
    assert peak == pytest.approx(3.0 - (128 - 127) * math.exp(-200e-9 / TAU), abs=0.01)
    assert impulse > 0


def test_triangle_area_above_a_flat_band():
    print("glitch: triangle of 4 LSB over 200 ns on a flat level")
    time = [index * STEP for index in range(1001)]
    level = [100 * LSB + triangle(t, 300e-9, 200e-9, 4 * LSB) for t in time]
    peak, impulse = glitch.measure(time, level, 100 * LSB, 100 * LSB, LSB)
    assert peak == pytest.approx(4.0, abs=1e-6)
    assert impulse == pytest.approx(0.5 * 200e-9 * 4 * LSB * 1e9, rel=1e-3)


def test_dip_below_a_rising_step_counts():
    print("glitch: 5 LSB dip on the starting side of a rising step")
    time = [index * STEP for index in range(1001)]
    level = [(100 if t < 300e-9 else 101) * LSB - triangle(t, 300e-9, 100e-9, 5 * LSB) for t in time]
    peak, impulse = glitch.measure(time, level, 100 * LSB, 101 * LSB, LSB)
    assert peak == pytest.approx(4.0, abs=0.01)
    assert impulse == pytest.approx(0.5 * 100e-9 * 5 * LSB * 1e9 * (4 / 5) ** 2, rel=0.02)


def test_both_sides_give_the_larger_peak_in_either_order():
    print("glitch: 2 LSB over and 6 LSB under, then the other way round")
    time = [index * STEP for index in range(2001)]
    for over, under in ((2.0, 6.0), (6.0, 2.0)):
        level = [50 * LSB + triangle(t, 200e-9, 100e-9, over * LSB) - triangle(t, 800e-9, 100e-9, under * LSB)
                 for t in time]
        peak, impulse = glitch.measure(time, level, 50 * LSB, 50 * LSB, LSB)
        assert peak == pytest.approx(max(over, under), abs=1e-6)
        assert impulse == pytest.approx(0.5 * 100e-9 * (over + under) * LSB * 1e9, rel=1e-3)


def test_monotonic_step_with_dnl_is_clean():
    print("glitch: 1.4 LSB step without glitch")
    time = [index * STEP for index in range(2001)]
    level = [(100 + 1.4 * (1 - math.exp(-max(t - 200e-9, 0) / TAU))) * LSB for t in time]
    peak, impulse = glitch.measure(time, level, level[0], level[-1], LSB)
    assert peak < 1e-6
    assert impulse < 1e-9


def test_bad_inputs_fail():
    print("glitch: bad levels and waveforms")
    with pytest.raises(glitch.GlitchError):
        glitch.measure([0.0, 1.0], [0.0, 1.0], 0.0, 1.0, 0.0)
    with pytest.raises(glitch.GlitchError):
        glitch.measure([0.0, 1.0], [0.0, float("nan")], 0.0, 1.0, LSB)
    with pytest.raises(glitch.GlitchError):
        glitch.measure([1.0, 0.0], [0.0, 0.0], 0.0, 1.0, LSB)
    with pytest.raises(glitch.GlitchError):
        glitch.measure([0.0], [0.0], 0.0, 1.0, LSB)


# Carries in a whole record

# Every carry weight from bit 1 to bit 9, up and back down, as the carry deck walks them
WALK = [513, 514, 513, 515, 516, 515, 519, 520, 519, 527, 528, 527, 543, 544, 543, 575, 576, 575,
        639, 640, 639, 767, 768, 767, 511, 512, 511]


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_carry_weights_and_directions():
    print("glitch: weight and direction of one-code changes")
    assert glitch.carry(1, 2) == (1, "up")
    assert glitch.carry(2, 1) == (1, "down")
    assert glitch.carry(503, 504) == (3, "up")
    assert glitch.carry(504, 503) == (3, "down")
    assert glitch.carry(127, 128) == (7, "up")
    assert glitch.carry(512, 511) == (9, "down")
    assert glitch.carry(2, 3) == (0, "up")
    assert glitch.carry(5, 3) is None
    found = {glitch.carry(old, new) for old, new in zip(WALK, WALK[1:])}
    assert {(weight, direction) for weight in range(1, 10) for direction in ("up", "down")} <= found


def test_each_carry_in_both_directions(tmp_path, capsys):
    print("glitch: carries with known glitches on either side")
    changes = {WALK.index(640): 5.0, WALK.index(640) + 1: -7.0, WALK.index(520): 3.0,
               WALK.index(520) + 1: 2.0}
    pulses = [(index, 100e-9, 200e-9, height) for index, height in changes.items()]
    time, level, code = waveform(WALK, pulses)
    write_record(tmp_path / "glitch.txt", time, level, code)
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 0
    printed = printed_figures(capsys)

    # Past the new level a pulse loses the settling tail, and past the old level the 1 LSB step too
    tail = math.exp(-200e-9 / TAU)
    assert float(printed["glitch_640_639_lsb"]) == pytest.approx(7.0 - tail, abs=0.01)
    assert float(printed["glitch_639_640_lsb"]) == pytest.approx(5.0 - tail, abs=0.01)
    assert float(printed["glitch_520_519_lsb"]) == pytest.approx(2.0 - 1.0 + tail, abs=0.01)
    assert float(printed["glitch_519_520_lsb"]) == pytest.approx(3.0 - tail, abs=0.01)
    assert float(printed["glitch_512_511_lsb"]) < 1e-3
    assert float(printed["glitch_lsb"]) == pytest.approx(7.0 - tail, abs=0.01)
    assert printed["glitch_from"] == "640" and printed["glitch_to"] == "639"
    assert float(printed["glitch_nvs"]) == pytest.approx(0.5 * 200e-9 * 7.0 * LSB * 1e9, rel=0.03)


def test_worst_carry_is_picked_in_either_order(tmp_path, capsys):
    print("glitch: the worst carry wins whichever comes first")
    first_change, second_change = WALK.index(514), WALK.index(512)
    for first, second, worst in ((4.0, 9.0, "512"), (9.0, 4.0, "514")):
        pulses = [(first_change, 100e-9, 200e-9, first), (second_change, 100e-9, 200e-9, second)]
        time, level, code = waveform(WALK, pulses)
        write_record(tmp_path / "glitch.txt", time, level, code)
        assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 0
        printed = printed_figures(capsys)
        assert float(printed["glitch_lsb"]) == pytest.approx(9.0 - math.exp(-200e-9 / TAU), abs=0.01)
        assert printed["glitch_to"] == worst


def test_clean_carries_with_dnl(tmp_path, capsys):
    print("glitch: carries with 0.4 LSB of DNL and no glitch")
    steps = {index: code - 0.4 for index, code in enumerate(WALK) if code in (639, 511)}
    time, level, code = waveform(WALK, steps=steps)
    write_record(tmp_path / "glitch.txt", time, level, code)
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 0
    assert float(printed_figures(capsys)["glitch_lsb"]) < 1e-3


def test_unsettled_level_fails(tmp_path, capsys):
    print("glitch: a level that still creeps 0.2 LSB/us")
    time, level, code = waveform(WALK)
    start = WALK.index(768) * DWELL
    level = [value + (0.2 * LSB * (t - start) * 1e6 if start <= t < start + DWELL else 0.0)
             for t, value in zip(time, level)]
    write_record(tmp_path / "glitch.txt", time, level, code)
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1
    assert "still moves 0.200 LSB/us" in capsys.readouterr().err


def test_swapped_bit_lines_fail(tmp_path, capsys):
    print("glitch: bit lines 0 and 1 swapped, so 514 shows the level of 513")
    steps = {index: {513: 514, 514: 513}.get(code, code) for index, code in enumerate(WALK)}
    time, level, code = waveform(WALK, steps=steps)
    write_record(tmp_path / "glitch.txt", time, level, code)
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1
    assert "is -1.000 LSB, not one code" in capsys.readouterr().err


def test_short_codes_inside_an_edge_are_ignored():
    print("glitch: a code passed through for 2 ns")
    time, level, code = waveform(WALK)
    edge = int(round(DWELL / STEP))
    code[edge] = code[edge + 1] = 255
    spans = glitch.dwells(time, code)
    assert [span[0] for span in spans] == WALK


def test_missing_carry_fails(tmp_path, capsys):
    print("glitch: a record without the bit 3 carry down, then one without any bit 9 carry")
    time, level, code = waveform(WALK[:8] + WALK[9:])
    write_record(tmp_path / "glitch.txt", time, level, code)
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1
    assert "no carry to bit 3 down" in capsys.readouterr().err
    time, level, code = waveform(WALK[:-3])
    write_record(tmp_path / "glitch.txt", time, level, code)
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1
    assert "bit 9 up, bit 9 down" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    print("glitch: no record")
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_empty_record_fails(tmp_path):
    print("glitch: empty record")
    (tmp_path / "glitch.txt").write_text("\n")
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1


def test_garbled_records_fail(tmp_path):
    print("glitch: garbled records")
    time, level, code = waveform(WALK)
    write_record(tmp_path / "good.txt", time, level, code)
    lines = (tmp_path / "good.txt").read_text().splitlines(keepends=True)
    cases = {
        "letters": lines[:10] + [" 1.0e-8 oops 1.0e-8 128 1.0e-8 1.1e-3\n"] + lines[11:],
        "columns": lines[:10] + [" 1.0e-8 0.15 1.0e-8 128\n"] + lines[11:],
        "times": lines[:10] + [" 1.0e-8 0.15 2.0e-8 128 1.0e-8 1.171875e-03\n"] + lines[11:],
        "code": lines[:10] + [" 1.0e-8 0.15 1.0e-8 128.5 1.0e-8 1.171875e-03\n"] + lines[11:],
        "lsb": lines[:10] + [" 1.0e-8 0.15 1.0e-8 128 1.0e-8 2.0e-03\n"] + lines[11:],
        "backwards": lines[:10] + [lines[5]] + lines[11:],
    }
    for name, text in cases.items():
        (tmp_path / f"{name}.txt").write_text("".join(text))
        with pytest.raises(glitch.GlitchError):
            glitch.read_record(tmp_path / f"{name}.txt")


def test_truncated_record_fails(tmp_path, capsys):
    print("glitch: a record cut inside the last carry, and one cut mid-line")
    time, level, code = waveform(WALK)
    cut = int(round((len(WALK) - 0.8) * DWELL / STEP))
    write_record(tmp_path / "glitch.txt", time[:cut], level[:cut], code[:cut])
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1
    assert "shorter than" in capsys.readouterr().err

    write_record(tmp_path / "glitch.txt", time, level, code)
    text = (tmp_path / "glitch.txt").read_text()
    (tmp_path / "glitch.txt").write_text(text[:-20])
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1


def test_zero_lsb_fails(tmp_path):
    print("glitch: LSB of zero")
    time, level, code = waveform(WALK)
    write_record(tmp_path / "glitch.txt", time, level, code, lsb=0.0)
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1


def test_benchpost_runs_the_glitch(tmp_path, capsys):
    print("glitch: through the bench post step")
    (tmp_path / "run.log").write_text("No. of Data Rows : 1024\n")
    time, level, code = waveform(WALK, [(WALK.index(512), 100e-9, 200e-9, 3.0)])
    write_record(tmp_path / "glitch.txt", time, level, code)
    assert benchpost.main(["--dir", str(tmp_path), "--glitch", "glitch.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["glitch_lsb"]) == pytest.approx(3.0 - math.exp(-200e-9 / TAU), abs=0.01)
    (tmp_path / "glitch.txt").unlink()
    assert benchpost.main(["--dir", str(tmp_path), "--glitch", "glitch.txt"]) == 1


def test_bit_range_narrows_the_carries_needed(tmp_path, capsys):
    print("glitch: a walk of carries to bits 6 to 9 alone")
    upper = WALK[WALK.index(575):]
    time, level, code = waveform(upper)
    write_record(tmp_path / "glitch.txt", time, level, code)
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path), "--bits", "6-9"]) == 0
    capsys.readouterr()
    assert glitch.main(["glitch.txt", "--dir", str(tmp_path)]) == 1
    assert "bit 1 up" in capsys.readouterr().err
    for bad in ("0-9", "7-6", "six"):
        with pytest.raises(SystemExit):
            glitch.main(["glitch.txt", "--dir", str(tmp_path), "--bits", bad])
