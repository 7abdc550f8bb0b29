#!/usr/bin/env python3
import argparse
import json
import re
import sys


def fail(message):
    sys.exit(f"spice_netlist: {message}")


def read_cells(path):
    """Ports and internal nodes of every subcircuit in a cell library."""
    ports, inner = {}, {}
    cell = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) >= 2:
                cell = fields[1]
                ports[cell] = fields[2:]
                inner[cell] = set()
            elif keyword == ".ends":
                cell = None
            elif cell and keyword[0] == "x":
                # Transistors are four-terminal subcircuits: drain, gate, source, body.
                inner[cell].update(node.lower() for node in fields[1:5])
    if not ports:
        fail(f"no .subckt lines in {path}")
    for cell in inner:
        inner[cell] = sorted(inner[cell] - {port.lower() for port in ports[cell]})
    return ports, inner


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a SPICE subcircuit.")
    parser.add_argument("json", help="netlist from write_json")
    parser.add_argument("--cells", required=True, help="SPICE file of the cell library")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="signal ports in subcircuit order, comma separated")
    parser.add_argument("--power", required=True)
    parser.add_argument("--ground", required=True)
    parser.add_argument("--cell-power", default="VDD")
    parser.add_argument("--cell-ground", default="VSS")
    parser.add_argument("--inner-cap", help="capacitance to ground on every node inside a cell, e.g. 5f")
    parser.add_argument("--target", required=True, help="make target named in the header")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    cell_ports, cell_inner = read_cells(args.cells)
    with open(args.json) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        fail(f"module {args.top} not in {args.json}")
    module = design["modules"][args.top]

    # TOP-LEVEL PORTS
    order = [name for name in args.ports.split(",") if name]
    if sorted(order) != sorted(module["ports"]):
        fail(f"port list {order} does not match the netlist ports {list(module['ports'])}")
    net_names = {}
    for name in order:
        bits = module["ports"][name]["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int):
            fail(f"port {name} is not a single connected bit")
        if bits[0] in net_names:
            fail(f"ports {net_names[bits[0]]} and {name} share one net")
        net_names[bits[0]] = name

    # INTERNAL NETS
    used = set(net_names.values()) | {args.power, args.ground}
    named = sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], item[0]))
    for name, info in named:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in net_names:
                continue
            base = spice_name(name if len(bits) == 1 else f"{name}_{index}")
            if info["hide_name"]:
                base = f"n{bit}"
            candidate, suffix = base, 1
            while candidate in used:
                candidate = f"{base}_{suffix}"
                suffix += 1
            used.add(candidate)
            net_names[bit] = candidate

    # CELL INSTANCES
    lines = []
    inner_caps = []
    cell_count = 0
    for instance, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in cell_ports:
            fail(f"cell {instance} of type {kind} is not in {args.cells}")
        connections = cell["connections"]
        unknown = set(connections) - set(cell_ports[kind])
        if unknown:
            fail(f"cell {instance} ({kind}) has pins {sorted(unknown)} not in the library")
        # Pins follow the .subckt line of the library, because the Liberty
        # pin order that write_spice would use can differ from it.
        nodes = []
        for pin in cell_ports[kind]:
            if pin == args.cell_power:
                nodes.append(args.power)
            elif pin == args.cell_ground:
                nodes.append(args.ground)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    fail(f"pin {pin} of {instance} ({kind}) is tied to {bits}, tie cells expected")
                nodes.append(net_names[bits[0]])
            elif cell["port_directions"].get(pin) == "output":
                nodes.append(f"U{cell_count + 1}_{pin}_open")
            else:
                fail(f"input {pin} of {instance} ({kind}) is not connected")
        lines.append(f"XU{cell_count + 1} {' '.join(nodes)} {kind}")
        cell_count += 1
        if args.inner_cap:
            # A node written as XU7.net1 inside this subcircuit is the cell's own
            # node net1 once ngspice flattens the hierarchy.
            for node in cell_inner[kind]:
                inner_caps.append(f"CU{cell_count}_{node} XU{cell_count}.{node} {args.ground} {args.inner_cap}")

    with open(args.output, "w") as handle:
        handle.write(f"* Generated by make target {args.target} with Yosys and scripts/spice_netlist.py, do not edit\n")
        handle.write(f"* {cell_count} cells of the IHP SG13G2 standard-cell library, models not included\n")
        handle.write(f".subckt {args.top} {' '.join(order)} {args.power} {args.ground}\n")
        handle.write("\n".join(lines) + "\n")
        if inner_caps:
            handle.write(f"* {len(inner_caps)} capacitors of {args.inner_cap} on the nodes inside the cells\n")
            handle.write("\n".join(inner_caps) + "\n")
        handle.write(f".ends {args.top}\n")


if __name__ == "__main__":
    main()
