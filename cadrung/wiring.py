"""Resistance of every drawn ladder net, from the GDS."""

import argparse
import heapq
import os
import re
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db  # noqa: E402
import numpy  # noqa: E402

from cadrung import bus  # noqa: E402

# Metals that the ladder wires on, each with the cuts below and above it
LAYERS = {metal: {"drawing": bus.METALS[metal]["drawing"], "label": bus.METALS[metal]["label"],
                  "below": bus.METALS[metal]["cuts"][0], "above": bus.METALS[metal]["cuts"][1]}
          for metal in ("met2", "met3")}
GATE_LABEL = re.compile(r"^(ON|[SB][RG]_\d+)$")


class WiringError(ValueError):
    """A layout from which the wiring cannot be read."""


def read_layers(gds_path):
    """Merged regions of each metal and cut, and the labels on each metal."""
    if not os.path.isfile(gds_path):
        raise WiringError(f"no layout {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise WiringError(f"cannot read layout {gds_path}: {error}") from None
    top = layout.top_cell()
    if top is None:
        raise WiringError(f"{gds_path} has no top cell")

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    regions = {}
    labels = {}
    for metal, layers in LAYERS.items():
        regions[metal] = region(layers["drawing"])
        if regions[metal].is_empty():
            raise WiringError(f"{gds_path} has no {metal}")
        for pair in (layers["below"], layers["above"]):
            if pair not in regions:
                regions[pair] = region(pair)
        labels[metal] = []
        index = layout.find_layer(*layers["label"])
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans.disp.to_p()
                labels[metal].append((shape.text.string, point))
            shapes.next()
    return layout.dbu, regions, labels


def shape_resistances(polygon, nodes, dbu, sheet, pixel=0.25):
    """Resistance in Ohm between every pair of node boxes on one metal polygon."""
    shape = db.Region(polygon)
    frame = shape.bbox()
    step = int(round(pixel / dbu))
    step = max(1, min(step, bus.narrowest_width(shape) // 3))
    columns = -(-frame.width() // step)
    rows = -(-frame.height() // step)

    def raster(area):
        values = area.rasterize(frame.p1, db.Vector(step, step), columns, rows)
        return numpy.array(values) > 0.5 * step * step

    mask = raster(shape)
    masks = []
    for box in nodes:
        node_mask = raster(db.Region(box)) & mask
        if not node_mask.any():
            node_mask = raster(db.Region(box.enlarged(step, step))) & mask
        if not node_mask.any():
            raise WiringError(f"node at {box.center()} does not land on its metal")
        masks.append(node_mask)
    transpose = rows > columns
    if transpose:
        mask = mask.T
        masks = [node.T for node in masks]

    # Ground each node in turn and read the others
    pairs = {}
    for first in range(len(nodes) - 1):
        others = list(range(first + 1, len(nodes)))
        port = masks[first]
        taps = [masks[index] & ~port for index in others]
        if any(not tap.any() for tap in taps):
            raise WiringError(f"two nodes overlap on the metal at {nodes[first].center()}")
        squares = bus.solve_grid(mask, port, taps)
        for index, value in zip(others, squares):
            pairs[(first, index)] = sheet * value
    return pairs


def net_resistances(gds_path, sheets):
    """Largest terminal-to-terminal resistance of each net, with the net's labels and position."""
    dbu, regions, labels = read_layers(gds_path)
    nodes = []
    node_index = {}
    edges = {}
    terminals = set()
    names = {}

    def node(key, box):
        if key not in node_index:
            node_index[key] = len(nodes)
            nodes.append(box)
        return node_index[key]

    # Gather each metal polygon's nodes: cuts below and above, and port labels
    shape_count = 0
    for metal, layers in LAYERS.items():
        below = bus.via_groups(regions[layers["below"]], dbu)
        above = bus.via_groups(regions[layers["above"]], dbu)
        for polygon in regions[metal].each():
            shape = db.Region(polygon)
            members = []
            for kind, boxes in (("below", below), ("above", above)):
                for box in boxes:
                    if not shape.interacting(db.Region(box)).is_empty():
                        if (metal, kind) in (("met2", "above"), ("met3", "below")):
                            key = ("via2", box.left, box.bottom)
                        else:
                            key = (metal, kind, box.left, box.bottom)
                        index = node(key, box)
                        members.append(index)
                        if key[0] != "via2":
                            terminals.add(index)
            for name, point in labels[metal]:
                if not shape.interacting(db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))).is_empty():
                    box = db.Box(point - db.Vector(100, 100), point + db.Vector(100, 100))
                    index = node((metal, "label", name), box)
                    members.append(index)
                    terminals.add(index)
                    names[index] = name
            if len(members) < 2:
                continue
            shape_count += 1
            pairs = shape_resistances(polygon, [nodes[index] for index in members], dbu, sheets[metal])
            for (first, second), ohms in pairs.items():
                a, b = members[first], members[second]
                edges.setdefault(a, []).append((b, ohms))
                edges.setdefault(b, []).append((a, ohms))
    if not terminals:
        raise WiringError(f"{gds_path}: no wiring terminals found")

    # Split the nodes into nets, then walk each net from every terminal
    net_of = {}
    for first in range(len(nodes)):
        if first in net_of:
            continue
        net_of[first] = first
        stack = [first]
        while stack:
            here = stack.pop()
            for there, _ in edges.get(here, []):
                if there not in net_of:
                    net_of[there] = first
                    stack.append(there)
    members_of = {}
    for index, root in net_of.items():
        members_of.setdefault(root, []).append(index)
    results = []
    for root, members in sorted(members_of.items()):
        ends = [index for index in members if index in terminals]
        if not ends:
            continue
        worst = 0.0
        for source in ends:
            distance = shortest(edges, source)
            worst = max([worst] + [distance[target] for target in ends if target in distance])
        net_names = sorted({names[index] for index in members if index in names})
        centre = nodes[root].center()
        results.append((worst, net_names, (centre.x * dbu, centre.y * dbu)))
    return results, shape_count


def check_ports(netlist_path, labels, cell="cadrung_ladder"):
    """Refuse a layout whose labels are not all ports of the extracted cell, and count the ports."""
    ports, _ = bus.subckt_ports(netlist_path, cell)
    missing = sorted(set(labels) - set(ports))
    if missing:
        raise WiringError(f"{netlist_path}: {cell} has no port {', '.join(missing)}")
    return len(ports)


def shortest(edges, source):
    """Path resistance from source to every node it reaches."""
    distance = {source: 0.0}
    queue = [(0.0, source)]
    while queue:
        ohms, here = heapq.heappop(queue)
        if ohms > distance.get(here, float("inf")):
            continue
        for there, step in edges.get(here, []):
            total = ohms + step
            if total < distance.get(there, float("inf")):
                distance[there] = total
                heapq.heappush(queue, (total, there))
    return distance


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout of the ladder")
    parser.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), bus.TECH_FILE))
    parser.add_argument("--variant", default="hrhc", help="resistance variant of the technology file")
    parser.add_argument("--netlist", help="extracted netlist, whose ports must hold every label read")
    args = parser.parse_args(argv)

    try:
        sheets = {metal: bus.sheet_resistance(args.tech, metal, args.variant) for metal in LAYERS}
        for metal, sheet in sheets.items():
            print(f"wiring: {metal} at {sheet * 1000:.0f} mOhm/sq ({args.variant}) from {args.tech}")
        print(f"wiring: reading the nets of {args.gds}")
        results, shape_count = net_resistances(args.gds, sheets)
        if args.netlist:
            labels = {name for _, net_names, _ in results for name in net_names}
            ports = check_ports(args.netlist, labels)
            print(f"wiring: all {len(labels)} labels are among the {ports} ports of {args.netlist}")
    except (WiringError, bus.BusError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    # Report every net, the gates apart, since a gate draws no current
    print(f"wiring: {len(results)} nets over {shape_count} metal shapes")
    worst = None
    for ohms, net_names, (x, y) in sorted(results, reverse=True):
        name = ",".join(net_names) if net_names else f"net at ({x:.2f}, {y:.2f})"
        gate = bool(net_names) and all(GATE_LABEL.match(label) for label in net_names)
        print(f"wiring: {name}: {ohms:.2f} Ohm{' (gate)' if gate else ''}")
        if not gate and (worst is None or ohms > worst[0]):
            worst = (ohms, name)
    if worst is None:
        print("wiring: no net carries the ladder's current", file=sys.stderr)
        return 1
    print(f"wiring: largest on {worst[1]}")
    print(f"wiring_ohm = {worst[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
