#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
CONSTANTS = {"0": "tie_lo", "1": "tie_hi"}


class NetlistError(Exception):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --library was given")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_library(path):
    """Port order of every .subckt in the kit's SPICE, continuation lines joined."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.lower()


def top_module(design, top):
    modules = design.get("modules")
    if not isinstance(modules, dict):
        raise NetlistError("no modules in the JSON")
    if top not in modules:
        raise NetlistError(f"module {top} not in the JSON ({', '.join(sorted(modules))})")
    return modules[top]


def port_bits(module):
    """Port pins of the module, buses split bit by bit as name plus index."""
    pins = {}
    for name, port in module.get("ports", {}).items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            pin = spice_name(name) + (str(index) if len(bits) > 1 else "")
            if not isinstance(bit, int):
                raise NetlistError(f"port {name}[{index}] is tied to the constant {bit}")
            pins[pin] = (bit, port["direction"])
    return pins


def net_names(module, pins):
    names = {}
    for pin, (bit, _) in pins.items():
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {pin} are the same net")
        names[bit] = pin

    # public names next, then generated ones by number
    entries = sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, net in entries:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            if net.get("hide_name", 0):
                names[bit] = f"n{bit}"
            else:
                names[bit] = spice_name(name) + (str(index) if len(bits) > 1 else "")

    taken = {}
    for bit, name in names.items():
        if name in taken or name in ("vdd", "vss") or name in CONSTANTS.values():
            raise NetlistError(f"net name {name} is used twice")
        taken[name] = bit
    return names


def instances(module, library, names):
    lines = []
    loads = {}
    constants = set()
    counts = {}
    for cell_name, cell in sorted(module.get("cells", {}).items()):
        kind = cell.get("type", "")
        if kind not in library:
            raise NetlistError(f"cell {cell_name} of type {kind} is not a kit cell")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        order = library[kind]
        extra = set(connections) - set(order)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} that the kit's cell lacks")

        # generated names carry no meaning, so they give way to the cell's kind and a count
        if cell_name.startswith("$"):
            short = kind.removeprefix("sky130_fd_sc_hd__")
            counts[short] = counts.get(short, 0) + 1
            instance = f"x{short}_{counts[short]}"
        else:
            instance = "x" + spice_name(cell_name)
        nodes = []
        for port in order:
            if port in SUPPLIES:
                if port in connections:
                    raise NetlistError(f"cell {cell_name} connects its supply pin {port}")
                nodes.append(SUPPLIES[port])
                continue
            bits = connections.get(port)
            direction = directions.get(port)
            if not bits:
                if direction != "output":
                    raise NetlistError(f"cell {cell_name} ({kind}) leaves its input {port} open")
                nodes.append(f"{instance}_{port.lower()}_open")
                continue
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} pin {port} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, int):
                if bit not in names:
                    names[bit] = f"n{bit}"
                nodes.append(names[bit])
                if direction != "output":
                    loads[bit] = loads.get(bit, 0) + 1
            elif bit in CONSTANTS and direction == "input":
                constants.add(bit)
                nodes.append(CONSTANTS[bit])
            else:
                raise NetlistError(f"cell {cell_name} pin {port} is tied to {bit!r}")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    return lines, loads, constants


def type_out(design, top, library, pins_order, per_um=0.1, length=10.0, per_load=5.0):
    module = top_module(design, top)
    pins = port_bits(module)
    if pins_order is None:
        pins_order = list(pins)
    if sorted(pins_order) != sorted(pins):
        raise NetlistError(f"pin order {pins_order} does not name the ports {sorted(pins)}")

    names = net_names(module, pins)
    lines, loads, constants = instances(module, library, names)
    if not lines:
        raise NetlistError(f"module {top} has no cells")

    # routing estimate, a fixed length and a share for each load, an output counting its pin
    outputs = {bit for bit, direction in pins.values() if direction == "output"}
    wires = []
    for bit, name in sorted(names.items(), key=lambda item: item[1]):
        count = loads.get(bit, 0) + (bit in outputs)
        if count == 0:
            continue
        capacitance = per_um * (length + per_load * count)
        wires.append(f"cwire_{name} {name} vss {capacitance:.2f}f")

    text = [f".subckt {top} vdd vss {' '.join(pins_order)}", ""]
    text += ["* cells"] + lines + [""]
    if constants:
        text += ["* constants", f"xtie vss vss vdd vdd tie_hi tie_lo {TIE_CELL}", ""]
    text += [f"* routing, {per_um:g} fF/um over {length:g} um and {per_load:g} um a load"]
    text += wires + ["", ".ends", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="a flat Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit")
    parser.add_argument("json", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--pins", nargs="+", help="port order after vdd and vss")
    parser.add_argument("--library", type=Path, help="the kit's hd SPICE")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        library = read_library(args.library or kit_library())
        try:
            design = json.loads(args.json.read_text())
        except (OSError, ValueError) as error:
            raise NetlistError(f"{args.json}: {error}")
        if not isinstance(design, dict):
            raise NetlistError(f"{args.json}: not a Yosys netlist")
        text = type_out(design, args.top, library, args.pins)
    except (NetlistError, KeyError, TypeError, AttributeError) as error:
        print(f"spice_netlist: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
