"""Resistance of the drawn VREF and AVSS buses, from the GDS."""

import argparse
import os
import re
import sys

# Pin OpenBLAS to one thread before numpy loads. Its threads spin against the simulators on a shared
# host and make the small block solves below hundreds of times slower.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db  # noqa: E402
import numpy  # noqa: E402

# SKY130 GDS layers: (drawing, label, pin) of each metal and the cuts that land on it
METALS = {
    "met1": {"drawing": (68, 20), "label": (68, 5), "pin": (68, 16), "cuts": [(67, 44), (68, 44)]},
    "met2": {"drawing": (69, 20), "label": (69, 5), "pin": (69, 16), "cuts": [(68, 44), (69, 44)]},
    "met3": {"drawing": (70, 20), "label": (70, 5), "pin": (70, 16), "cuts": [(69, 44), (70, 44)]},
    "met4": {"drawing": (71, 20), "label": (71, 5), "pin": (71, 16), "cuts": [(70, 44), (71, 44)]},
}
MAGIC_METAL = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4"}
TECH_FILE = "sky130A/libs.tech/magic/sky130A.tech"
STRAP = 1e4


class BusError(ValueError):
    """A layout or technology file from which no bus resistance can be read."""


def sheet_resistance(tech_path, metal, variant="hrhc"):
    """Sheet resistance in Ohm per square from the extract section of Magic's technology file.

    The file gives milliohms per square under variant headings such as "variants (hrhc),(hrlc)".
    """
    try:
        with open(tech_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BusError(f"cannot read technology file {tech_path}: {error.strerror}") from None

    layer = MAGIC_METAL.get(metal)
    if layer is None:
        raise BusError(f"no metal named {metal}")
    active = False
    pattern = re.compile(r"^\s*resist\s+\(all\w+\)/" + layer + r"\s+([0-9.]+)\s*$")
    for line in lines:
        heading = re.match(r"^\s*variants\s+(.*)$", line)
        if heading:
            names = re.findall(r"\(([^)]*)\)", heading.group(1))
            active = variant in names or heading.group(1).strip() == "*"
            continue
        match = pattern.match(line)
        if match and active:
            return float(match.group(1)) / 1000.0
    raise BusError(f"{tech_path}: no sheet resistance of {layer} under variant {variant}")


def connected(mask, seeds):
    """Pixels of mask joined to the seed pixels by edges."""
    reached = seeds & mask
    while True:
        grown = reached.copy()
        grown[1:, :] |= reached[:-1, :]
        grown[:-1, :] |= reached[1:, :]
        grown[:, 1:] |= reached[:, :-1]
        grown[:, :-1] |= reached[:, 1:]
        grown &= mask
        if (grown == reached).all():
            return reached
        reached = grown


def solve_grid(mask, port, taps):
    """Voltage of each tap, in squares, for a unit current into that tap with the port at 0 V.

    mask, port and every tap are boolean pixel arrays of one shape, and a pixel is one square of
    sheet. A via stack shorts the metal under it, so each tap's pixels are joined by a conductance
    far above the sheet's. Rows are solved as blocks, so give the short side of the shape as rows.
    """
    rows, columns = mask.shape
    free = mask & ~port
    right = (mask[:, :-1] & mask[:, 1:]).astype(float)
    down = (mask[:-1, :] & mask[1:, :]).astype(float)
    for tap in taps:
        right[tap[:, :-1] & tap[:, 1:]] = STRAP
        down[tap[:-1, :] & tap[1:, :]] = STRAP

    # Conductance to the neighbours of each pixel
    degree = numpy.zeros(mask.shape)
    degree[:, :-1] += right
    degree[:, 1:] += right
    degree[:-1, :] += down
    degree[1:, :] += down

    currents = numpy.zeros((columns, rows, len(taps)))
    for index, tap in enumerate(taps):
        weight = tap & free
        count = weight.sum()
        if count == 0:
            raise BusError("a tap lies wholly inside the port")
        currents[:, :, index] = (weight / count).T

    # Sweep forward over the columns, one block each
    factors = []
    solved = []
    previous_factor = None
    previous_solution = None
    for column in range(columns):
        link = down[:, column] * free[:-1, column] * free[1:, column]
        block = numpy.diag(numpy.where(free[:, column], degree[:, column], 1.0))
        block -= numpy.diag(link, 1) + numpy.diag(link, -1)
        rhs = currents[column].copy()
        if column > 0:
            lower = -right[:, column - 1] * free[:, column - 1] * free[:, column]
            block = block - lower[:, None] * previous_factor
            rhs = rhs - lower[:, None] * previous_solution
        if column + 1 < columns:
            upper = numpy.diag(-right[:, column] * free[:, column] * free[:, column + 1])
        else:
            upper = numpy.zeros((rows, rows))
        previous_factor = numpy.linalg.solve(block, upper)
        previous_solution = numpy.linalg.solve(block, rhs)
        factors.append(previous_factor)
        solved.append(previous_solution)

    # Substitute back
    voltage = [None] * columns
    voltage[-1] = solved[-1]
    for column in range(columns - 2, -1, -1):
        voltage[column] = solved[column] - factors[column] @ voltage[column + 1]
    voltage = numpy.stack(voltage)

    result = []
    for index, tap in enumerate(taps):
        weight = (tap & free).T
        result.append(float((voltage[:, :, index] * weight).sum() / weight.sum()))
    return result


def bus_resistance(gds_path, net, metal="met2", sheet=0.125, pixel=0.25):
    """Largest resistance in Ohm from the port labelled net to any via landing on its bus."""
    if not os.path.isfile(gds_path):
        raise BusError(f"no layout {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise BusError(f"cannot read layout {gds_path}: {error}") from None
    top = layout.top_cell()
    if top is None:
        raise BusError(f"{gds_path} has no top cell")
    layers = METALS[metal]

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    metal_region = region(layers["drawing"]).merged()
    if metal_region.is_empty():
        raise BusError(f"{gds_path} has no {metal}")

    # Find the port: its label, and the pin shape under it
    label_index = layout.find_layer(*layers["label"])
    points = []
    if label_index is not None:
        shapes = top.begin_shapes_rec(label_index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text.string == net:
                points.append(shapes.trans() * shape.text.trans.disp.to_p())
            shapes.next()
    if not points:
        raise BusError(f"{gds_path}: no {metal} label {net}")
    probe = db.Region([db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)) for point in points])
    bus = metal_region.interacting(probe)
    if bus.is_empty():
        raise BusError(f"{gds_path}: label {net} is not on {metal}")
    pins = region(layers["pin"]).interacting(probe) & bus
    port = pins if not pins.is_empty() else probe & bus

    # Collect the vias that land on the bus, one tap for each group of cuts
    cuts = db.Region()
    for pair in layers["cuts"]:
        cuts += region(pair)
    cuts = cuts.interacting(bus).not_interacting(port)
    tap_boxes = via_groups(cuts, layout.dbu)
    if not tap_boxes:
        raise BusError(f"{gds_path}: nothing lands on the {net} bus")

    # Rasterize the bus, with the long side along the columns
    frame = bus.bbox()
    step = int(round(pixel / layout.dbu))
    step = max(1, min(step, narrowest_width(bus) // 3))
    columns = -(-frame.width() // step)
    rows = -(-frame.height() // step)
    origin = frame.p1

    def raster(area):
        values = area.rasterize(origin, db.Vector(step, step), columns, rows)
        return numpy.array(values) > 0.5 * step * step

    mask = raster(bus)
    port_mask = raster(port) & mask
    if not port_mask.any():
        port_mask = raster(port.sized(step)) & mask
    tap_masks = []
    for box in tap_boxes:
        tap_mask = raster(db.Region(box)) & mask
        if not tap_mask.any():
            tap_mask = raster(db.Region(box.enlarged(step, step))) & mask
        tap_masks.append(tap_mask)

    reach = connected(mask, port_mask)
    for box, tap_mask in zip(tap_boxes, tap_masks):
        if not (tap_mask & reach).any():
            raise BusError(f"{net}: tap at {box.center()} is not joined to the port at {pixel} um pixels")
    if rows > columns:
        squares = solve_grid(reach.T, port_mask.T, [tap.T & reach.T for tap in tap_masks])
    else:
        squares = solve_grid(reach, port_mask, [tap & reach for tap in tap_masks])
    return sheet * max(squares), len(tap_boxes)


def via_groups(cuts, dbu, reach=0.3):
    """One box for each via, joining the cuts of an array that lie within reach um of each other."""
    grow = int(reach / dbu)
    return [polygon.bbox() for polygon in cuts.sized(grow).merged().sized(-grow).each()]


def subckt_ports(netlist_path, cell):
    """Port names of a subcircuit, in order, from a SPICE netlist."""
    try:
        with open(netlist_path) as handle:
            lines = handle.read().replace("\n+", " ").splitlines()
    except OSError as error:
        raise BusError(f"cannot read netlist {netlist_path}: {error.strerror}") from None
    header = [line.split() for line in lines if line.lower().startswith(f".subckt {cell} ")]
    if not header:
        raise BusError(f"{netlist_path}: no .subckt {cell}")
    return header[0][2:], lines


def narrowest_width(region):
    """Smallest side of the boxes that make up a Manhattan region, in database units."""
    smallest = None
    for polygon in region.decompose_trapezoids().each():
        box = polygon.bbox()
        side = min(box.width(), box.height())
        smallest = side if smallest is None else min(smallest, side)
    return smallest


def bus_capacitance(netlist_path, nets, cell="cadrung_ladder"):
    """Total extracted capacitance in F on each bus net, which must be a port of cell."""
    ports, lines = subckt_ports(netlist_path, cell)
    missing = [net for net in nets if net not in ports]
    if missing:
        raise BusError(f"{netlist_path}: {cell} has no port {', '.join(missing)}")

    totals = dict.fromkeys(nets, 0.0)
    inside = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][:1].upper() == "C" and len(fields) >= 4:
            value = spice_number(fields[3])
            for net in nets:
                if net in fields[1:3] and fields[1] != fields[2]:
                    totals[net] += value
    return totals


def spice_number(text):
    """A SPICE value such as 1.2e-15 or 3.4f, in base units."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", text)
    if not match:
        raise BusError(f"not a SPICE number: {text}")
    try:
        return float(match.group(1)) * scales.get(match.group(2).lower(), 1.0)
    except ValueError:
        raise BusError(f"not a SPICE number: {text}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout of the ladder")
    parser.add_argument("--net", action="append", help="bus port label (default VREF and AVSS)")
    parser.add_argument("--metal", default="met2", choices=sorted(METALS))
    parser.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH_FILE))
    parser.add_argument("--variant", default="hrhc", help="resistance variant of the technology file")
    parser.add_argument("--netlist", help="extracted netlist, whose bus ports and capacitance are checked")
    args = parser.parse_args(argv)

    nets = args.net or ["VREF", "AVSS"]
    try:
        sheet = sheet_resistance(args.tech, args.metal, args.variant)
        print(f"bus: {args.metal} at {sheet * 1000:.0f} mOhm/sq ({args.variant}) from {args.tech}")
        worst = 0.0
        for net in nets:
            ohms, taps = bus_resistance(args.gds, net, args.metal, sheet)
            print(f"bus: {net} reaches {taps} taps")
            print(f"{net.lower()}_ohm = {ohms:.4f}")
            worst = max(worst, ohms)
        if args.netlist:
            for net, farads in bus_capacitance(args.netlist, nets).items():
                print(f"{net.lower()}_cap_ff = {farads * 1e15:.2f}")
    except BusError as error:
        print(f"bus: {error}", file=sys.stderr)
        return 1
    print(f"bus_ohm = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
