#!/usr/bin/env python3
"""Search the column order of the ladder array."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy  # noqa: E402

from cadrung import gradient, linearity  # noqa: E402

DUMMIES = 2
SLOPE = 0.01
STEP = 1e-4


def inl_vector(resistance):
    table = linearity.inl(dict(enumerate(gradient.levels(resistance))))
    return numpy.array([table[code] for code in sorted(table)])


def sensitivity(cells):
    """INL at each code per unit change of each cell's resistance, one row per cell."""
    flat = dict.fromkeys(cells, 1.0)
    base = inl_vector(flat)
    rows = []
    for cell in cells:
        bent = dict(flat)
        bent[cell] += STEP
        rows.append((inl_vector(bent) - base) / STEP)
    return numpy.array(rows)


def search(cells, rows, seed, steps):
    """Anneal the slot of each cell against linear and quadratic gradients.

    Every thermometer leg must keep its three cells' centroid on the centre slot, which also centres
    the binary section.
    """
    count = len(cells)
    span = count + 2 * DUMMIES - 1
    slots = numpy.array([(slot + DUMMIES) / span - 0.5 for slot in range(count)])
    bowl = slots**2 - (slots**2).mean()
    centre_sum = 3 * (count - 1) // 2
    legs = [[cells.index(f"T{leg}_{role}") for role in ("top", "ref", "gnd")] for leg in range(gradient.LEGS)]

    def cost(slot_of):
        penalty = sum(abs(int(slot_of[legs_cells].sum()) - centre_sum) for legs_cells in legs)
        linear = numpy.abs(SLOPE * slots[slot_of] @ rows).max()
        quadratic = numpy.abs(SLOPE * bowl[slot_of] @ rows).max()
        return max(linear, quadratic) + 0.05 * penalty, penalty

    random = numpy.random.default_rng(seed)
    slot_of = random.permutation(count)
    current, _ = cost(slot_of)
    best = (current, slot_of.copy())
    temperature, final = 0.05, 1e-4
    cooling = (final / temperature) ** (1.0 / steps)
    for step in range(steps):
        first, second = random.integers(count, size=2)
        slot_of[[first, second]] = slot_of[[second, first]]
        trial, _ = cost(slot_of)
        if trial < current or random.random() < numpy.exp((current - trial) / temperature):
            current = trial
            if current < best[0]:
                best = (current, slot_of.copy())
        else:
            slot_of[[first, second]] = slot_of[[second, first]]
        temperature *= cooling
        if step % 100000 == 0:
            print(f"place_ladder: step {step}, best {best[0]:.4f} LSB")

    slot_of = best[1]
    if cost(slot_of)[1]:
        raise SystemExit("place_ladder: no order found that centres every thermometer leg")
    order = [None] * count
    for cell, slot in zip(cells, slot_of):
        order[slot] = cell
    return ["D"] * DUMMIES + order + ["D"] * DUMMIES


def table(order):
    lines = [" ".join(order[start:start + 8]) for start in range(0, len(order), 8)]
    return "set placement {\n" + "".join(f"    {line}\n" for line in lines) + "}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=5)
    parser.add_argument("--steps", type=int, default=800000)
    parser.add_argument("--write", help="layout script whose placement table is replaced")
    args = parser.parse_args(argv)

    cells = sorted(gradient.cells())
    print(f"place_ladder: sensitivity of {len(cells)} cells")
    rows = sensitivity(cells)
    order = search(cells, rows, args.seed, args.steps)
    print(f"place_ladder: drawn {gradient.inl_change(order):.4f} LSB, plain {gradient.inl_change(gradient.plain_order()):.4f} LSB")
    text = table(order)
    print(text)
    if args.write:
        script = Path(args.write)
        source = script.read_text()
        updated, found = re.subn(r"^set placement \{.*?^\}", text, source, flags=re.MULTILINE | re.DOTALL)
        if found != 1:
            raise SystemExit(f"place_ladder: no placement table in {script}")
        script.write_text(updated)
        print(f"place_ladder: wrote the table into {script}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
