#!/usr/bin/env python3
# ============================================================================
# netlist_to_spice.py : yosys JSON netlist to a SPICE subcircuit
# ============================================================================
"""Write the synthesised logic as one .subckt of kit standard cells.

Usage: netlist_to_spice.py NETLIST.json CELLS.spice LIBERTY TOP SUBCKT > OUT.sp

The subcircuit's ports are VDDD and VSS, then the module's ports in their
declared order, each bus from its highest bit down (acc_in[9] is acc_in9).
Every net carries its estimated wire to VSS, from the Liberty's wire-load
model for the logic's cell area and the number of cell inputs on the net.
"""
import json
import re
import sys


class LibertyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Wire-load model
# ----------------------------------------------------------------------------
def liberty_number(text):
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"'{text}' is not a number") from None


def wire_load_model(liberty, area):
    """(capacitance a um in F, [(fanout, length um)], slope um) of the model that the Liberty selects for area."""
    selection = re.search(r'default_wire_load_selection\s*:\s*"?([\w.]+)"?\s*;', liberty)
    if not selection:
        raise LibertyError("the Liberty names no default wire-load selection")
    table = re.search(rf'wire_load_selection\s*\(\s*"?{re.escape(selection[1])}"?\s*\)\s*\{{(.*?)\}}', liberty, re.S)
    if not table:
        raise LibertyError(f"the Liberty has no wire-load selection {selection[1]}")
    name = None
    for low, high, model in re.findall(r"wire_load_from_area\s*\(\s*([^,\s]+)\s*,\s*([^,\s]+)\s*,\s*\"?([\w.]+)\"?\s*\)",
                                       table[1]):
        if liberty_number(low) <= area < liberty_number(high):
            name = model
    if name is None:
        raise LibertyError(f"no wire-load model of {selection[1]} covers {area:.0f} um2")
    body = re.search(rf'wire_load\s*\(\s*"{re.escape(name)}"\s*\)\s*\{{(.*?)\}}', liberty, re.S)
    if not body:
        raise LibertyError(f"the Liberty has no wire-load model {name}")
    capacitance = re.search(r"\bcapacitance\s*:\s*([^;\s]+)\s*;", body[1])
    slope = re.search(r"\bslope\s*:\s*([^;\s]+)\s*;", body[1])
    lengths = sorted((liberty_number(fanout), liberty_number(length))
                     for fanout, length in re.findall(r"fanout_length\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)", body[1]))
    if not capacitance or not slope or not lengths:
        raise LibertyError(f"the wire-load model {name} lacks its capacitance, slope or fanout lengths")
    return name, liberty_number(capacitance[1]) * capacitive_unit(liberty), lengths, liberty_number(slope[1])


def capacitive_unit(liberty):
    """Farads a unit of the Liberty's capacitance."""
    match = re.search(r"capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*(\w+)\s*\)", liberty)
    if not match or match[2].lower() not in ("pf", "ff"):
        raise LibertyError("the Liberty gives no capacitive load unit in pf or ff")
    return liberty_number(match[1]) * (1e-12 if match[2].lower() == "pf" else 1e-15)


def wire_length(lengths, slope, fanout):
    """Length in um of a net with fanout cell inputs: interpolated in the table, the slope beyond its last row."""
    if fanout <= 0:
        return 0.0
    first_fanout, first_length = lengths[0]
    if fanout <= first_fanout:
        return first_length * fanout / first_fanout
    for (low, short), (high, long) in zip(lengths, lengths[1:]):
        if fanout <= high:
            return short + (long - short) * (fanout - low) / (high - low)
    last_fanout, last_length = lengths[-1]
    return last_length + slope * (fanout - last_fanout)


def cell_areas(liberty):
    return {name: liberty_number(area)
            for name, area in re.findall(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([^;\s]+)\s*;", liberty)}


def cell_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def bit_name(name, index, width):
    return name if width == 1 else f"{name}{index}"


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def main():
    netlist_path, cells_path, liberty_path, top, subckt = sys.argv[1:6]
    module = json.load(open(netlist_path))["modules"][top]
    kit = cell_ports(cells_path)
    liberty = open(liberty_path).read()
    supplies = {"VDD": "VDDD", "VSS": "VSS"}

    # ports, highest bit first
    names = {}
    pins = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        offset = port.get("offset", 0)
        for position in reversed(range(len(bits))):
            bit = bits[position]
            if not isinstance(bit, int):
                sys.exit(f"port {name}[{position}] is tied to {bit}")
            if bit in names:
                sys.exit(f"port {name}[{position}] shares a net with {names[bit]}")
            names[bit] = bit_name(name, position + offset, len(bits))
            pins.append(names[bit])

    # internal nets keep their RTL names where yosys kept them
    taken = set(names.values())
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        base = clean(name)
        for position, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            candidate = base if len(net["bits"]) == 1 else f"{base}_{position}"
            if candidate in taken:
                continue
            names[bit] = candidate
            taken.add(candidate)

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit} left on a cell pin")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    # instances
    lines = []
    fanout = {}
    areas = cell_areas(liberty)
    area = 0.0
    for index, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"cell {name} of type {kind} is not a kit cell")
        if kind not in areas:
            sys.exit(f"the Liberty gives no area of {kind}")
        area += areas[kind]
        nodes = []
        for pin in kit[kind]:
            if pin in supplies:
                nodes.append(supplies[pin])
            elif pin in cell["connections"] and cell["connections"][pin]:
                nodes.append(net(cell["connections"][pin][0]))
                if cell["port_directions"].get(pin) == "input":
                    fanout[nodes[-1]] = fanout.get(nodes[-1], 0) + 1
            elif cell["port_directions"].get(pin, "output") == "output":
                nodes.append(f"open{index}_{pin}")
            else:
                sys.exit(f"input {pin} of {name} is not connected")
        lines.append(f"X{index} " + " ".join(nodes) + f" {kind}")

    # estimated wires
    try:
        model, per_um, lengths, slope = wire_load_model(liberty, area)
    except LibertyError as error:
        sys.exit(f"{liberty_path}: {error}")
    wires = [f"CW{index} {node} VSS {per_um * wire_length(lengths, slope, count):.4g}"
             for index, (node, count) in enumerate(sorted(fanout.items()))]

    # output
    print("* " + "=" * 76)
    print(f"* {subckt}.sp : synthesised calibration logic on sg13g2_stdcell")
    print("* " + "=" * 76)
    print(f"* Generated by flow/netlist_to_spice.py from {top}, do not edit by hand.")
    print(f"* {len(lines)} kit cells, {area:.0f} um2. The ports follow {top} in order, each bus")
    print("* from its highest bit down, after VDDD and VSS. Each net's wire is estimated")
    print(f"* by the Liberty's wire-load model {model} from the net's cell inputs.")
    header = ["VDDD", "VSS"] + pins
    print(f".subckt {subckt}")
    for start in range(0, len(header), 10):
        print("+ " + " ".join(header[start:start + 10]))
    print()
    print("\n".join(lines))
    print()
    print("* estimated wires")
    print("\n".join(wires))
    print(f".ends {subckt}")


if __name__ == "__main__":
    main()
