"""INL and DNL of the cadrung transfer by end-point fit."""

import argparse
import math
import sys

CODES = 1024
FIRST_CODE = 128
LAST_CODE = CODES - 1


class TransferError(ValueError):
    """A transfer file that cannot be read as one level per code."""


def read_transfer(path):
    """Read code and output level pairs, as ngspice's wrdata writes them."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TransferError(f"cannot read transfer {path}: {error.strerror}") from None

    levels = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise TransferError(f"{path}:{number}: expected a code and a level, got {line.strip()!r}")
        try:
            code_value = float(fields[0])
            level = float(fields[1])
        except ValueError:
            raise TransferError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        code = round(code_value)
        if abs(code_value - code) > 1e-6 or not 0 <= code < CODES:
            raise TransferError(f"{path}:{number}: {fields[0]} is not a code from 0 to {CODES - 1}")
        if not math.isfinite(level):
            raise TransferError(f"{path}:{number}: level {fields[1]} is not finite")
        if code in levels:
            raise TransferError(f"{path}:{number}: code {code} appears twice")
        levels[code] = level

    missing = [code for code in range(FIRST_CODE, LAST_CODE + 1) if code not in levels]
    if missing:
        raise TransferError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return levels


def endpoint_line(levels, first=FIRST_CODE, last=LAST_CODE):
    """Return the LSB size and the level of the end-point line at code 0."""
    lsb = (levels[last] - levels[first]) / (last - first)
    if lsb <= 0:
        raise TransferError(f"transfer does not rise from code {first} to {last} (LSB {lsb:.3e} V)")
    return lsb, levels[first] - first * lsb


def inl(levels, first=FIRST_CODE, last=LAST_CODE):
    """INL in LSB at each code from first to last."""
    lsb, zero = endpoint_line(levels, first, last)
    return {code: (levels[code] - zero - code * lsb) / lsb for code in range(first, last + 1)}


def dnl(levels, first=FIRST_CODE, last=LAST_CODE):
    """DNL in LSB at each code from first + 1 to last."""
    lsb, _ = endpoint_line(levels, first, last)
    return {code: (levels[code] - levels[code - 1]) / lsb - 1.0 for code in range(first + 1, last + 1)}


def first_usable_code(levels, limit=1.0, first=FIRST_CODE, last=LAST_CODE):
    """Lowest code from which every code up to the last lies within the limit of the end-point line, in LSB."""
    if 0 not in levels:
        raise TransferError("the transfer does not start at code 0")
    lsb, zero = endpoint_line(levels, first, last)
    usable = last
    for code in range(last, -1, -1):
        if code not in levels:
            raise TransferError(f"code {code} is missing below the last code")
        if abs((levels[code] - zero - code * lsb) / lsb) > limit:
            break
        usable = code
    return usable


def worst(errors):
    """The code and value of the largest magnitude, keeping its sign."""
    if not errors:
        raise TransferError("no codes to judge")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, errors[code]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transfer", help="file of code and level pairs")
    args = parser.parse_args(argv)

    try:
        levels = read_transfer(args.transfer)
        inl_code, inl_value = worst(inl(levels))
        dnl_code, dnl_value = worst(dnl(levels))
        lsb, zero = endpoint_line(levels)
        usable = first_usable_code(levels) if 0 in levels else None
    except TransferError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"lsb_uv = {lsb * 1e6:.4f}")
    print(f"inl_lsb = {abs(inl_value):.5f}")
    print(f"inl_code = {inl_code}")
    print(f"inl_signed_lsb = {inl_value:.5f}")
    print(f"dnl_lsb = {abs(dnl_value):.5f}")
    print(f"dnl_code = {dnl_code}")
    print(f"dnl_signed_lsb = {dnl_value:.5f}")
    if usable is not None:
        print(f"floor_mv = {levels[0] * 1e3:.4f}")
        print(f"usable_code = {usable}")
        print(f"usable_mv = {levels[usable] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
