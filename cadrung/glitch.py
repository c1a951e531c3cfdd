"""Carry glitch of the cadrung output."""

import argparse
import math
import os
import sys

CODES = 1024
BITS = (1, 9)
DIRECTIONS = ("up", "down")
SETTLED_WINDOW = 0.5e-6
# A level still moving 0.05 LSB/us with the output's 0.3 us time constant is 0.015 LSB from its end.
SETTLED_SLOPE = 0.05
SHORTEST_DWELL = 100e-9
COLUMNS = 6


class GlitchError(ValueError):
    """A record or a level that cannot give a glitch figure."""


def _area_above(t0, t1, e0, e1):
    """Area of the positive part of the straight segment from (t0, e0) to (t1, e1)."""
    if e0 <= 0 and e1 <= 0:
        return 0.0
    if e0 >= 0 and e1 >= 0:
        return 0.5 * (e0 + e1) * (t1 - t0)
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    if e0 > 0:
        return 0.5 * e0 * (crossing - t0)
    return 0.5 * e1 * (t1 - crossing)


def _check_waveform(time, level):
    if len(time) != len(level):
        raise GlitchError(f"{len(time)} times against {len(level)} levels")
    if len(time) < 2:
        raise GlitchError("a waveform needs at least two points")
    for value in list(time) + list(level):
        if not math.isfinite(value):
            raise GlitchError(f"waveform holds {value}")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise GlitchError(f"time runs backwards at {later:.6e} s")


def measure(time, level, before, after, lsb):
    """Peak (LSB) and impulse (nV s) of a waveform outside the band between two settled levels."""
    _check_waveform(time, level)
    for name, value in (("before", before), ("after", after), ("lsb", lsb)):
        if not math.isfinite(value):
            raise GlitchError(f"{name} level is {value}")
    if lsb <= 0:
        raise GlitchError(f"LSB of {lsb} V")
    low, high = min(before, after), max(before, after)

    # Sum the parts above and below the band apart, so a path across the band splits at its edges
    peak = 0.0
    area = 0.0
    for index in range(len(time) - 1):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = level[index], level[index + 1]
        area += _area_above(t0, t1, v0 - high, v1 - high)
        area += _area_above(t0, t1, low - v0, low - v1)
    for value in level:
        peak = max(peak, value - high, low - value)
    return peak / lsb, area * 1e9


def read_record(path):
    """Read time, output level, written code and LSB as ngspice's wrdata writes three vectors."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise GlitchError(f"cannot read record {path}: {error.strerror}") from None

    time, level, code = [], [], []
    lsb = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != COLUMNS:
            raise GlitchError(f"{where}: expected {COLUMNS} columns of time and value, got {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GlitchError(f"{where}: not a number in {line.strip()!r}") from None
        if not values[0] == values[2] == values[4]:
            raise GlitchError(f"{where}: the three vectors are at different times")
        written = round(values[3])
        if abs(values[3] - written) > 1e-6 or not 0 <= written < CODES:
            raise GlitchError(f"{where}: {fields[3]} is not a code from 0 to {CODES - 1}")
        if lsb is None:
            lsb = values[5]
        elif values[5] != lsb:
            raise GlitchError(f"{where}: the LSB changes from {lsb} to {values[5]}")
        time.append(values[0])
        level.append(values[1])
        code.append(written)
    if not time:
        raise GlitchError(f"record {path} is empty")
    if not (math.isfinite(lsb) and lsb > 0):
        raise GlitchError(f"record {path} gives an LSB of {lsb} V")
    _check_waveform(time, level)
    return time, level, code, lsb


def dwells(time, code, shortest=SHORTEST_DWELL):
    """Spans of one code as (code, first index, last index), without the short ones inside an edge."""
    spans = []
    first = 0
    for index in range(1, len(code) + 1):
        if index == len(code) or code[index] != code[first]:
            spans.append((code[first], first, index - 1))
            first = index

    # Drop the codes that the pins pass through while their edges cross, then join equal neighbours
    kept = []
    for position, span in enumerate(spans):
        inside = 0 < position < len(spans) - 1
        if inside and time[span[2]] - time[span[1]] < shortest:
            continue
        if kept and kept[-1][0] == span[0]:
            kept[-1] = (span[0], kept[-1][1], span[2])
        else:
            kept.append(span)
    return kept


def carry(old, new):
    """Weight and direction of a one-code change, the weight being the bit that the carry reaches.

    A change that moves only bit 0 has weight 0.
    """
    if new == old + 1:
        return (old ^ new).bit_length() - 1, "up"
    if new == old - 1:
        return (old ^ new).bit_length() - 1, "down"
    return None


def _average(time, level, first, last, start, stop):
    """Time average of the level from start to stop, both inside the samples first to last."""
    area = 0.0
    for index in range(first, last):
        t0, t1 = time[index], time[index + 1]
        if t1 <= start or t0 >= stop:
            continue
        v0, v1 = level[index], level[index + 1]
        if t0 < start:
            v0 = v0 + (v1 - v0) * (start - t0) / (t1 - t0)
            t0 = start
        if t1 > stop:
            v1 = v0 + (v1 - v0) * (stop - t0) / (t1 - t0)
            t1 = stop
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def settled_level(time, level, first, last, lsb, window=SETTLED_WINDOW, slope=SETTLED_SLOPE):
    """Time average of the level over the window that ends at index last, within the dwell from first.

    The level must have settled in the window: its two halves may differ by at most slope (LSB/us).
    """
    end = time[last]
    start = end - window
    if start < time[first]:
        raise GlitchError(f"the dwell ending at {end:.6e} s is shorter than the {window:.1e} s settling window")
    middle = start + window / 2
    early = _average(time, level, first, last, start, middle)
    late = _average(time, level, first, last, middle, end)
    moving = abs(late - early) / lsb / (window / 2 * 1e6)
    if moving > slope:
        raise GlitchError(f"the level before {end:.6e} s still moves {moving:.3f} LSB/us, over {slope} LSB/us")
    return _average(time, level, first, last, start, end)


def carries(time, level, code, lsb, window=SETTLED_WINDOW, bits=BITS):
    """Peak and impulse of each carry in the record, keyed by (from, to), the worst where one repeats.

    The record must hold a carry to every bit from bits[0] to bits[1] in both directions.
    """
    spans = dwells(time, code)
    results = {}
    for previous, following in zip(spans, spans[1:]):
        key = (previous[0], following[0])
        kind = carry(*key)
        if kind is None or kind[0] == 0:
            continue
        before = settled_level(time, level, previous[1], previous[2], lsb, window)
        after = settled_level(time, level, following[1], following[2], lsb, window)

        # Refuse a step that is not one code in the carry's direction, as a swapped gate line would give
        step = (after - before) / lsb * (1 if kind[1] == "up" else -1)
        if not 0.5 < step < 1.5:
            raise GlitchError(f"the step from code {key[0]} to {key[1]} is {step:.3f} LSB, not one code")
        start, stop = previous[2], following[2] + 1
        peak, impulse = measure(time[start:stop], level[start:stop], before, after, lsb)
        if key in results:
            peak = max(peak, results[key][0])
            impulse = max(impulse, results[key][1])
        results[key] = (peak, impulse)

    found = {carry(*key) for key in results}
    missing = [f"bit {weight} {direction}" for weight in range(bits[0], bits[1] + 1) for direction in DIRECTIONS
               if (weight, direction) not in found]
    if missing:
        raise GlitchError(f"the record holds no carry to {', '.join(missing)}")
    return results


def bit_range(text):
    """Bits as FIRST-LAST, within BITS."""
    try:
        first, last = (int(part) for part in text.split("-"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not FIRST-LAST") from None
    if not BITS[0] <= first <= last <= BITS[1]:
        raise argparse.ArgumentTypeError(f"bits {text} lie outside {BITS[0]} to {BITS[1]}")
    return first, last


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of VOUT, the written code and the LSB")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--bits", type=bit_range, default=BITS, help="carries the record must hold, as FIRST-LAST")
    args = parser.parse_args(argv)

    path = os.path.join(args.dir, args.record)
    print(f"glitch: reading {path}")
    try:
        time, level, code, lsb = read_record(path)
        results = carries(time, level, code, lsb, bits=args.bits)
    except GlitchError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1

    # Print each carry, then the worst peak with its carry, and the worst impulse
    for (old, new), (peak, impulse) in sorted(results.items(), key=lambda item: carry(*item[0])):
        weight, direction = carry(old, new)
        print(f"glitch: bit {weight} {direction}, {old} to {new}: {peak:.4f} LSB, {impulse:.4f} nV s")
        print(f"glitch_{old}_{new}_lsb = {peak:.4f}")
        print(f"glitch_{old}_{new}_nvs = {impulse:.4f}")
    (old, new), (peak, _) = max(results.items(), key=lambda item: item[1][0])
    print(f"glitch_lsb = {peak:.4f}")
    print(f"glitch_from = {old}")
    print(f"glitch_to = {new}")
    print(f"glitch_nvs = {max(impulse for _, impulse in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
