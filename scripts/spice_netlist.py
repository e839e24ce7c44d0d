#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys

POWER_PINS = {"VDD": "vdd", "VSS": "vss"}
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO", "tie_low"), "1": ("sg13g2_tiehi", "L_HI", "tie_high")}


class NetlistError(Exception):
    pass


def spice_lines(path):
    """Words of each line of a SPICE file, continuation lines joined, comments and blanks left out."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read SPICE {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [line.split() for line in lines
            if line.strip() and not line.lstrip().startswith("*")]


def read_subcircuits(path):
    """Pin order of every .subckt in a SPICE file."""
    pins = {}
    for words in spice_lines(path):
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not a Yosys JSON netlist: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path} holds no modules")
    if top is None:
        tops = [name for name, module in modules.items()
                if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError(f"{path}: give --top, the top module is not marked once")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path} has no module {top}")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no {key}")
    return top, module


def node_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name if name else "net"


class Nodes:
    """SPICE node names for Yosys bit numbers, ports first, each name used once."""

    def __init__(self, reserved):
        self.by_bit = {}
        self.used = {name.lower() for name in reserved}

    def claim(self, bit, wanted):
        name = wanted
        count = 1
        while name.lower() in self.used:
            name = f"{wanted}_{count}"
            count += 1
        self.used.add(name.lower())
        self.by_bit[bit] = name
        return name


def port_nodes(module, order):
    ports = module["ports"]
    if order is None:
        order = list(ports)
    missing = [name for name in order if name not in ports]
    extra = [name for name in ports if name not in order]
    if missing or extra:
        raise NetlistError(f"port list differs from the module's: missing {missing}, extra {extra}")

    names = []
    bits = []
    for port in order:
        port_bits = ports[port].get("bits")
        if not isinstance(port_bits, list) or not port_bits:
            raise NetlistError(f"port {port} has no bits")
        if len(port_bits) == 1:
            names.append(node_name(port))
        else:
            names.extend(f"{node_name(port)}_{index}" for index in range(len(port_bits)))
        bits.extend(port_bits)
    return names, bits


def write_spice(module_path, kit_path, top=None, order=None):
    cell_pins = read_subcircuits(kit_path)
    top, module = read_module(module_path, top)
    port_names, port_bits = port_nodes(module, order)

    nodes = Nodes(list(POWER_PINS.values()) + ["0"])
    ties = {}
    for name, bit in zip(port_names, port_bits):
        if bit in nodes.by_bit:
            raise NetlistError(f"ports {nodes.by_bit[bit]} and {name} are one net: "
                               "buffer one of them in the RTL")
        if isinstance(bit, str):
            if bit not in TIE_CELLS:
                raise NetlistError(f"port {name} is tied to '{bit}'")
            ties.setdefault(bit, []).append(name)
        nodes.claim(bit, name)

    for wire, entry in module.get("netnames", {}).items():
        if entry.get("hide_name", 1) == 0 and len(entry.get("bits", [])) == 1:
            bit = entry["bits"][0]
            if isinstance(bit, int) and bit not in nodes.by_bit:
                nodes.claim(bit, node_name(wire))

    lines = []
    driven = {bit for bit, port in zip(port_bits, module_ports_directions(module, port_bits))
              if port == "input"}
    loads = []
    labels = set()
    hidden = 0
    for instance, cell in module["cells"].items():
        kind = cell.get("type")
        if kind not in cell_pins:
            raise NetlistError(f"cell {instance}: {kind} is not a cell of {kit_path}")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {instance} has no connections")
        directions = cell.get("port_directions", {})
        pins = cell_pins[kind]

        unknown = [pin for pin in connections if pin not in pins]
        if unknown:
            raise NetlistError(f"cell {instance} ({kind}): pin {', '.join(unknown)} "
                               f"is not on its .subckt line ({' '.join(pins)})")

        if instance.startswith("$") or cell.get("hide_name", 0):
            hidden += 1
            label = f"Xcell{hidden}"
        else:
            label = "X" + node_name(instance)
        if label.lower() in labels:
            raise NetlistError(f"cell {instance}: instance name {label} is used twice")
        labels.add(label.lower())

        words = [label]
        for pin in pins:
            if pin in POWER_PINS and pin not in connections:
                words.append(POWER_PINS[pin])
                continue
            if pin not in connections:
                if directions.get(pin) == "output":
                    words.append(nodes.claim(f"{label}.{pin}", f"{label[1:]}_{pin}_open"))
                    continue
                raise NetlistError(f"cell {instance} ({kind}): input pin {pin} is unconnected")
            bits = connections[pin]
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {instance} ({kind}): pin {pin} is not one bit")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in TIE_CELLS:
                    raise NetlistError(f"cell {instance} ({kind}): pin {pin} is tied to '{bit}'")
                if bit not in ties:
                    ties[bit] = []
                if bit not in nodes.by_bit:
                    nodes.claim(bit, TIE_CELLS[bit][2])
            elif bit not in nodes.by_bit:
                nodes.claim(bit, f"net{bit}")
            if directions.get(pin) == "output":
                driven.add(bit)
            elif directions.get(pin) == "input":
                loads.append((instance, pin, bit))
            else:
                raise NetlistError(f"cell {instance} ({kind}): direction of pin {pin} unknown")
            words.append(nodes.by_bit[bit])
        words.append(kind)
        lines.append(" ".join(words))

    for value in sorted(ties):
        kind, pin, _ = TIE_CELLS[value]
        if kind not in cell_pins:
            raise NetlistError(f"tie cell {kind} is not a cell of {kit_path}")
        driven.add(value)
        words = [f"X{TIE_CELLS[value][2]}"]
        for subckt_pin in cell_pins[kind]:
            if subckt_pin == pin:
                words.append(nodes.by_bit[value])
            elif subckt_pin in POWER_PINS:
                words.append(POWER_PINS[subckt_pin])
            else:
                raise NetlistError(f"tie cell {kind}: pin {subckt_pin} unknown")
        words.append(kind)
        lines.append(" ".join(words))

    for instance, pin, bit in loads:
        if bit not in driven:
            raise NetlistError(f"cell {instance}: pin {pin} is on net {nodes.by_bit[bit]}, "
                               "which nothing drives")
    for name, bit, direction in zip(port_names, port_bits,
                                    module_ports_directions(module, port_bits)):
        if direction == "output" and bit not in driven:
            raise NetlistError(f"output port {name} is driven by no cell")

    header = [f"* {top}: gate netlist on kit standard cells, generated from a Yosys netlist",
              f".subckt {top} {' '.join(port_names + list(POWER_PINS.values()))}"]
    return "\n".join(header + lines + [f".ends {top}", ""])


def module_ports_directions(module, port_bits):
    direction = {}
    for port in module["ports"].values():
        for bit in port.get("bits", []):
            direction[bit] = port.get("direction")
    return [direction[bit] for bit in port_bits]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--kit", required=True, help="SPICE file of the kit's standard cells")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--ports", help="subcircuit port order, space separated, before vdd vss")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        text = write_spice(args.netlist, args.kit, args.top,
                           args.ports.split() if args.ports else None)
    except NetlistError as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
