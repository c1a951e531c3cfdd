"""Major-carry glitch of the cadrung output."""

import argparse
import math
import os
import sys

CODES = 1024
CARRIES = ((127, 128), (128, 127), (511, 512), (512, 511))
SETTLED_WINDOW = 1e-6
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


def settled_level(time, level, first, last, window=SETTLED_WINDOW):
    """Time average of the level over the window that ends at index last, within the dwell from first."""
    end = time[last]
    start = end - window
    if start < time[first]:
        raise GlitchError(f"the dwell ending at {end:.6e} s is shorter than the {window:.1e} s settling window")
    area = 0.0
    for index in range(first, last):
        t0, t1 = time[index], time[index + 1]
        if t1 <= start:
            continue
        v0, v1 = level[index], level[index + 1]
        if t0 < start:
            v0 = v0 + (v1 - v0) * (start - t0) / (t1 - t0)
            t0 = start
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / window


def carries(time, level, code, lsb, window=SETTLED_WINDOW):
    """Peak and impulse of each major carry in the record, keyed by (from, to), the worst where one repeats."""
    spans = dwells(time, code)
    results = {}
    for previous, following in zip(spans, spans[1:]):
        key = (previous[0], following[0])
        if key not in CARRIES:
            continue
        before = settled_level(time, level, previous[1], previous[2], window)
        after = settled_level(time, level, following[1], following[2], window)
        start, stop = previous[2], following[2] + 1
        peak, impulse = measure(time[start:stop], level[start:stop], before, after, lsb)
        if key in results:
            peak = max(peak, results[key][0])
            impulse = max(impulse, results[key][1])
        results[key] = (peak, impulse)

    missing = [f"{old} to {new}" for old, new in CARRIES if (old, new) not in results]
    if missing:
        raise GlitchError(f"the record holds no carry from {', '.join(missing)}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of VOUT, the written code and the LSB")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    args = parser.parse_args(argv)

    path = os.path.join(args.dir, args.record)
    print(f"glitch: reading {path}")
    try:
        time, level, code, lsb = read_record(path)
        results = carries(time, level, code, lsb)
    except GlitchError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1

    # Print each carry, then the worst of the four
    for (old, new), (peak, impulse) in sorted(results.items()):
        print(f"glitch_{old}_{new}_lsb = {peak:.4f}")
        print(f"glitch_{old}_{new}_nvs = {impulse:.4f}")
    print(f"glitch_lsb = {max(peak for peak, _ in results.values()):.4f}")
    print(f"glitch_nvs = {max(impulse for _, impulse in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
