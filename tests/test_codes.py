"""Tests of the CODE pin sources of the function and carry benches."""

import importlib.util
import re
from pathlib import Path

import pytest

from cadrung import glitch

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("gen_codes", ROOT / "benches" / "gen_codes.py")
gen_codes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_codes)


def levels_at(lines, time):
    """Code that the PWL sources give at a time, read back from their text."""
    code = 0
    for line in lines:
        match = re.match(r"Vcode(\d) \S+ 0 PWL\((.*)\)$", line)
        if not match:
            continue
        tokens = re.findall(r"\{[^}]*\}|\S+", match.group(2))
        level = tokens[1] != "0"
        for position in range(2, len(tokens), 4):
            change = float(tokens[position].rstrip("u")) * 1e-6
            if change + 1e-9 < time:
                level = tokens[position + 3] != "0"
        code |= level << int(match.group(1))
    return code


@pytest.mark.parametrize("name", sorted(gen_codes.WALKS))
def test_committed_sources_match_the_generator(name, tmp_path):
    print(f"codes: benches/{name}_codes.spi against benches/gen_codes.py")
    gen_codes.write(name, tmp_path / "codes.spi")
    assert (ROOT / "benches" / f"{name}_codes.spi").read_text() == (tmp_path / "codes.spi").read_text()


@pytest.mark.parametrize("name", sorted(gen_codes.WALKS))
def test_sources_give_each_code_in_its_dwell(name):
    print(f"codes: reading the {name} walk back from its sources")
    wake, changes, end = gen_codes.WALKS[name]
    lines = gen_codes.sources(wake, changes)
    assert levels_at(lines, 0.5e-6) == wake
    ends = [time for time, _ in changes[1:]] + [end]
    for (time, code), end in zip(changes, ends):
        assert levels_at(lines, (time + end) / 2) == code, f"at {time * 1e6:.2f} us"


def test_carry_walks_hold_every_carry_both_ways():
    print("codes: the two carry walks have a carry to every bit from 1 to 9 up and down")
    found = {}
    for name, bits in (("carry", range(6, 10)), ("carry_low", range(1, 6))):
        wake, changes, _ = gen_codes.WALKS[name]
        codes = [wake] + [code for _, code in changes]
        found[name] = {glitch.carry(old, new) for old, new in zip(codes, codes[1:])} - {None}
        assert found[name] == {(bit, way) for bit in bits for way in ("up", "down")}, name


def test_function_deck_lists_the_generated_walk():
    print("codes: the function deck's code and dwell lists against the generator")
    wake, changes, end = gen_codes.WALKS["function"]
    deck = (ROOT / "benches" / "function.sp").read_text()
    codes = re.search(r"^compose codes values (.*)$", deck, re.M).group(1).split()
    ends = re.search(r"^compose ends values (.*)$", deck, re.M).group(1).split()
    assert [int(code) for code in codes] == [wake] + [code for _, code in changes]
    assert [float(value.rstrip("u")) * 1e-6 for value in ends] == pytest.approx([time for time, _ in changes] + [end])
