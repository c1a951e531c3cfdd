#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import re
import sys

CELL_HEAD = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
INSTANCE = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
SUPPLIES = {"VPWR": "DVDD", "VPB": "DVDD", "VGND": "DVSS", "VNB": "DVSS"}
TIE_OUTPUTS = {"HI", "LO"}

# Outputs that a routed netlist may leave open, such as the clock tree's dummy loads
CELL_OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK"}


def spice_name(net):
    """Turn an escaped or indexed Verilog name into a plain SPICE node."""
    net = net.strip().lstrip("\\").strip()
    return re.sub(r"\[(\d+)\]", r"_\1", net)


def expand(term, widths):
    """Bits of a net, a bit select or a part select, most significant first."""
    term = term.strip().lstrip("\\").strip()
    match = re.fullmatch(r"(\S+?)\s*\[(\d+)(?::(\d+))?\]", term)
    if match:
        name, high, low = match.group(1), int(match.group(2)), match.group(3)
        low = high if low is None else int(low)
    elif term in widths:
        name, (high, low) = term, widths[term]
    else:
        return [spice_name(term)]
    step = -1 if high >= low else 1
    return [f"{spice_name(name)}_{index}" for index in range(high, low + step, step)]


def aliases(body, ports):
    """Map every net joined by a plain assign to one representative name."""
    widths = {}
    for match in re.finditer(r"\b(?:wire|input|output)\s+\[(\d+):(\d+)\]\s*([^;]+);", body):
        widths[match.group(3).strip().lstrip("\\").strip()] = (int(match.group(1)), int(match.group(2)))
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in re.findall(r"\bassign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;", body):
        left_bits, right_bits = expand(left, widths), expand(right, widths)
        if len(left_bits) != len(right_bits) or any("'" in bit for bit in right_bits):
            sys.exit(f"verilog_to_spice: cannot read assign {left} = {right}")
        for one, other in zip(left_bits, right_bits):
            one, other = find(one), find(other)
            if one == other:
                continue
            if one in ports and other in ports:
                sys.exit(f"verilog_to_spice: ports {one} and {other} are joined by an assign")
            if one in ports:
                parent[other] = one
            else:
                parent[one] = other
    return find


def read_cell_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            match = CELL_HEAD.match(line.strip())
            if match:
                ports[match.group(1)] = match.group(2).split()
    if not ports:
        sys.exit(f"verilog_to_spice: no .subckt found in {path}")
    return ports


def convert(verilog, cell_ports, port_order, open_outputs=False):
    body = re.sub(r"//.*", "", verilog)
    module = re.search(r"\bmodule\s+(\w+)", body)
    if not module:
        sys.exit("verilog_to_spice: no module in the netlist")
    declared = set()
    for kind in ("input", "output"):
        for match in re.finditer(rf"\b{kind}\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body):
            high, low, name = match.groups()
            if high is None:
                declared.add(spice_name(name))
            else:
                for index in range(min(int(high), int(low)), max(int(high), int(low)) + 1):
                    declared.add(f"{spice_name(name)}_{index}")
    missing = [port for port in port_order if port not in declared and port not in ("DVDD", "DVSS")]
    if missing:
        sys.exit(f"verilog_to_spice: ports not in the netlist: {' '.join(missing)}")
    representative = aliases(body, declared)

    lines = [f".subckt {module.group(1)} {' '.join(port_order)}"]
    count = 0
    for cell, name, pins in INSTANCE.findall(body):
        if cell not in cell_ports:
            sys.exit(f"verilog_to_spice: cell {cell} is not in the kit netlist")
        nets = {}
        for pin, net in CONNECTION.findall(pins):
            nets[pin] = representative(spice_name(net)) if net.strip() else ""
        nets.update(SUPPLIES)
        nodes = []
        for pin in cell_ports[cell]:
            if pin not in nets and (pin in TIE_OUTPUTS or (open_outputs and pin in CELL_OUTPUTS)):
                nets[pin] = f"open_{spice_name(name).strip('_')}_{pin}"
            if pin not in nets:
                sys.exit(f"verilog_to_spice: {name} ({cell}) leaves pin {pin} open")
            nodes.append(nets[pin])
        lines.append(f"X{spice_name(name).strip('_')} {' '.join(nodes)} {cell}")
        count += 1
    if count == 0:
        sys.exit("verilog_to_spice: the netlist has no kit cells")
    lines.append(f".ends {module.group(1)}")
    return "\n".join(lines) + "\n", count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("cells", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True, help="subcircuit port order, space separated")
    parser.add_argument("--open-outputs", action="store_true", help="allow unconnected cell outputs")
    args = parser.parse_args()

    with open(args.verilog) as handle:
        verilog = handle.read()
    text, count = convert(verilog, read_cell_ports(args.cells), args.ports.split(), args.open_outputs)
    with open(args.output, "w") as handle:
        handle.write(f"* Generated by flow/verilog_to_spice.py from {args.verilog}, do not edit\n")
        handle.write(text)
    print(f"verilog_to_spice: {count} cells written to {args.output}")


if __name__ == "__main__":
    main()
