"""INL and DNL of the ladder under linear and quadratic resistance gradients across its placement."""

import argparse
import os
import re
import sys
from pathlib import Path

# Pin OpenBLAS to one thread before numpy loads, since its threads spin against the simulators.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy  # noqa: E402

from cadrung import linearity  # noqa: E402

LEGS = 7
BITS = 7
CODES = 1024
LAYOUT_SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "cadrung_ladder.tcl"


class PlacementError(ValueError):
    """A placement that does not hold every cell of the ladder once."""


def cells():
    """Every active cell with its switch end, resistor end and the code bit that selects it.

    The bit is (kind, index, level): the cell conducts when that leg or bit is at level.
    Cells that are always on carry None.
    """
    table = {}
    for kind, count in (("T", LEGS), ("B", BITS)):
        for index in range(count):
            node = "LOUT" if kind == "T" else f"N{index}"
            middle = f"{kind}{index}_mid"
            table[f"{kind}{index}_top"] = (middle, node, None)
            table[f"{kind}{index}_ref"] = ("VREF", middle, (kind, index, 1))
            table[f"{kind}{index}_gnd"] = ("AVSS", middle, (kind, index, 0))
    for index in range(BITS - 1):
        table[f"A{index}"] = (f"N{index}", f"N{index + 1}", None)
    table["A_top"] = ("N6", "LOUT", None)
    table["E0"] = ("E_mid", "N0", None)
    table["E1"] = ("AVSS", "E_mid", None)
    return table


def plain_order():
    """Each leg's cells side by side, in netlist order, between two dummies at each end."""
    order = ["D", "D"]
    for kind, count in (("T", LEGS), ("B", BITS)):
        for index in range(count):
            order += [f"{kind}{index}_top", f"{kind}{index}_ref", f"{kind}{index}_gnd"]
    order += [f"A{index}" for index in range(BITS - 1)] + ["A_top", "E0", "E1"]
    return order + ["D", "D"]


def read_placement(path=LAYOUT_SCRIPT):
    """Column order of the layout script's placement table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlacementError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^set placement \{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise PlacementError(f"{path}: no placement table")
    body = "\n".join(line.split("#")[0] for line in match.group(1).splitlines())
    return body.split()


def check(order):
    active = [cell for cell in order if cell != "D"]
    expected = sorted(cells())
    if sorted(active) != expected:
        missing = sorted(set(expected) - set(active))
        extra = sorted(set(active) - set(expected))
        doubled = sorted({cell for cell in active if active.count(cell) > 1})
        raise PlacementError(f"placement holds the wrong cells (missing {missing}, unknown {extra}, doubled {doubled})")


def levels(resistance):
    """LOUT at every code, with VREF at 1 V, for ideal switches and the given cell resistances."""
    table = cells()
    nodes = sorted({end for ends in table.values() for end in ends[:2]} - {"VREF", "AVSS"})
    position = {node: number for number, node in enumerate(nodes)}
    codes = numpy.arange(CODES)
    legs_on = codes // 128
    conductance = numpy.zeros((CODES, len(nodes), len(nodes)))
    source = numpy.zeros((CODES, len(nodes)))

    for cell, (switch_end, resistor_end, select) in table.items():
        if select is None:
            active = numpy.ones(CODES, dtype=bool)
        else:
            kind, index, level = select
            state = (legs_on > index) if kind == "T" else ((codes >> index) & 1).astype(bool)
            active = state if level == 1 else ~state
        g = active / resistance[cell]
        for here, there in ((switch_end, resistor_end), (resistor_end, switch_end)):
            if here not in position:
                continue
            row = position[here]
            conductance[:, row, row] += g
            if there in position:
                conductance[:, row, position[there]] -= g
            elif there == "VREF":
                source[:, row] += g

    voltages = numpy.linalg.solve(conductance, source[:, :, None])[:, :, 0]
    return voltages[:, position["LOUT"]]


def gradient_resistance(order, slope):
    """Cell resistance under a gradient that rises by slope across the drawn row."""
    check(order)
    span = len(order) - 1
    return {cell: 1.0 + slope * (column / span - 0.5) for column, cell in enumerate(order) if cell != "D"}


def bow_resistance(order, bow):
    """Cell resistance under a quadratic bow, bow higher at both ends of the row than at its centre."""
    check(order)
    span = len(order) - 1
    return {cell: 1.0 + 4.0 * bow * (column / span - 0.5) ** 2 for column, cell in enumerate(order) if cell != "D"}


def changes(resistance):
    """Largest change of INL and of DNL, in LSB over codes 128 to 1023, from equal cells."""
    flat = dict(enumerate(levels(dict.fromkeys(cells(), 1.0))))
    moved = dict(enumerate(levels(resistance)))
    result = []
    for measure in (linearity.inl, linearity.dnl):
        base = measure(flat)
        bent = measure(moved)
        result.append(max(abs(bent[code] - base[code]) for code in base))
    return tuple(result)


def inl_change(order, slope=0.01):
    """Largest change of INL, in LSB by end-point fit over codes 128 to 1023, under the gradient."""
    return changes(gradient_resistance(order, slope))[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", default=str(LAYOUT_SCRIPT), help="layout script with the placement table")
    parser.add_argument("--slope", type=float, default=0.01, help="resistance change across the row, and the bow's from centre to ends")
    args = parser.parse_args(argv)

    # Solve each order under the slope and under a bow of the same size
    try:
        drawn = read_placement(args.layout)
        print(f"gradient: {len(drawn)} columns from {args.layout}, {args.slope * 100:g} % across the row")
        figures = {}
        for name, order in (("drawn", drawn), ("plain", plain_order())):
            figures[name] = changes(gradient_resistance(order, args.slope))
            figures[f"{name}_bow"] = changes(bow_resistance(order, args.slope))
    except PlacementError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    for name, (inl_lsb, dnl_lsb) in figures.items():
        print(f"{name}_inl_lsb = {inl_lsb:.5f}")
        print(f"{name}_dnl_lsb = {dnl_lsb:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
