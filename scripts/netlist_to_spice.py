#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

SUPPLIES = ["VDD", "VSS"]


def read_cell_pins(path):
    pins = {}
    transistors = {}
    current = None
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins[current] = words[2:]
            transistors[current] = 0
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith(("x", "m")) and "sg13_lv_" in line:
            transistors[current] += 1
    return pins, transistors


def bit_names(name, wire):
    width = len(wire["bits"])
    if width == 1 and "offset" not in wire:
        return [name]
    offset = wire.get("offset", 0)
    if wire.get("upto"):
        return [f"{name}{offset + width - 1 - i}" for i in range(width)]
    return [f"{name}{offset + i}" for i in range(width)]


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def wrap(words, width=78):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="yosys json netlist")
    parser.add_argument("output", help="spice file to write")
    parser.add_argument("--top", default="athrix_ctrl")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", ""),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()

    cell_pins, cell_transistors = read_cell_pins(args.cells)
    with open(args.netlist) as handle:
        module = json.load(handle)["modules"][args.top]

    # nets of the ports
    net = {"0": "VSS", "1": "VDD"}
    ports = []
    for name, port in module["ports"].items():
        for bit, label in zip(port["bits"], bit_names(name, port)):
            if bit in net:
                sys.exit(f"port {label} is tied or shares a net with {net[bit]}")
            net[bit] = label
            ports.append(label)
    taken = {label.lower() for label in ports + SUPPLIES}

    # nets inside the block
    wires = sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"])
    for name, wire in wires:
        for bit, label in zip(wire["bits"], bit_names(name, wire)):
            if bit in net or isinstance(bit, str):
                continue
            label = clean(label) if not wire["hide_name"] else f"n{bit}"
            while label.lower() in taken:
                label += "_"
            net[bit] = label
            taken.add(label.lower())

    # instances
    body = []
    transistors = 0
    unconnected = 0
    for index, cell in enumerate(module["cells"].values(), start=1):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"cell {kind} is missing from {args.cells}")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                unconnected += 1
                nodes.append(f"nc{unconnected}")
                continue
            if bits[0] not in net:
                sys.exit(f"pin {pin} of a {kind} is driven by {bits[0]}")
            nodes.append(net[bits[0]])
        body.append(wrap([f"X{index}"] + nodes + [kind]))
        transistors += cell_transistors[kind]

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} mapped onto sg13g2 standard cells\n\n")
        handle.write(wrap([".subckt", args.top] + ports + SUPPLIES) + "\n")
        handle.write("\n".join(body) + "\n")
        handle.write(f".ends {args.top}\n")
    print(f"{args.top}: {len(body)} cells, {transistors} transistors")


if __name__ == "__main__":
    main()
