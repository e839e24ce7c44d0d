#!/usr/bin/env python3
"""Write klayout-pex's capacitance-only netlist of a drawn cell as the netlist that its benches simulate."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TIES = ("ptap1", "ntap1")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def logical_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def definitions(path, found=None):
    """{subcircuit name: the file that defines it}, over a SPICE file and the files it includes."""
    found = found if found is not None else {}
    path = Path(path).resolve()
    if path in found.values():
        return found
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            found.setdefault(words[1].lower(), path)
        elif words[0].lower() in (".include", ".inc") and len(words) > 1:
            definitions(path.parent / words[1].strip("'\""), found)
    return found


def subcircuit(path, cell):
    """Ports and element lines of .subckt cell."""
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword.startswith(".ends") and inside:
            return ports, body
        elif inside:
            body.append(words)
    if ports is None:
        raise NetlistError(f"{path} has no .subckt {cell}")
    raise NetlistError(f"{path}: .subckt {cell} has no .ends")


def node(word):
    return word.replace("\\", "")


def read_extraction(path, cell):
    """(ports, devices, capacitors); a device is (name, nodes, model, [parameters])."""
    ports, body = subcircuit(path, cell)
    devices, capacitors = [], []
    for words in body:
        letter = words[0][0].upper()
        if letter == "C" and len(words) >= 4:
            capacitors.append((node(words[1]), node(words[2]), number(words[3])))
        elif letter == "X":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            if len(positional) < 2:
                raise NetlistError(f"{path}: cannot read the device line {' '.join(words)!r}")
            devices.append((words[0], [node(word) for word in positional[:-1]], positional[-1].lower(), parameters))
        else:
            raise NetlistError(f"{path}: {words[0]} is neither a kit device nor a wiring capacitor")
    return [node(port) for port in ports], devices, capacitors


class Joined:
    """Nets that taps and the substrate connect."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[b] = a


def eliminate_floating(capacitors, kept):
    """Remove capacitor-only nodes by star-mesh elimination, exact for a network of capacitors."""
    links = defaultdict(lambda: defaultdict(float))
    for a, b, farads in capacitors:
        if a != b:
            links[a][b] += farads
            links[b][a] += farads
    for floating in sorted(set(links) - set(kept)):
        around = links.pop(floating)
        total = sum(around.values())
        others = sorted(around)
        for other in others:
            del links[other][floating]
        for i, a in enumerate(others):
            for b in others[i + 1:]:
                share = around[a] * around[b] / total
                links[a][b] += share
                links[b][a] += share
    return sorted((a, b, farads) for a in links for b, farads in links[a].items() if a < b and farads > 0)


def flat_schematic(schematic, cell):
    """(ports, devices) of the cell, its own subcircuits expanded; a net n of instance x1 is named x1.n."""
    defined = definitions(schematic)
    ports, _ = subcircuit(schematic, cell)
    devices = []

    def expand(name, prefix, outer):
        pins, lines = subcircuit(defined[name], name)
        bound = dict(zip(pins, outer))
        for words in lines:
            positional = [word for word in words if "=" not in word]
            nodes = [bound.get(net) or f"{prefix}{net}".lower() for net in positional[1:-1]]
            model = positional[-1].lower()
            if model in defined:
                expand(model, f"{prefix}{words[0]}.".lower(), nodes)
            elif words[0][0].upper() == "X":
                devices.append((f"{prefix}{words[0]}".lower(), nodes, model, sizes(words)))
            else:
                raise NetlistError(f"{schematic}: {words[0]} is no kit device or subcircuit instance")

    expand(cell.lower(), "", ports)
    return ports, devices


def sizes(words):
    """Width and length (m) of a device line, or None where it gives none."""
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if "w" not in values or "l" not in values:
        return None
    return number(values["w"]), number(values["l"])


def compare(layout_devices, layout_ports, schematic, cell):
    """({layout net: schematic net}, lines on what differs) from KLayout's netlist comparer.

    A device is (name, nodes, model, (w, l) or None), layout_ports {port: layout net}. Parallel
    fingers of a MOS count as one device of their summed width, as the schematic draws them.
    Widths and lengths agree within 1%; an isolation box's two sides in either order."""
    import klayout.db as kdb

    ports, wanted = flat_schematic(schematic, cell)

    def netlist(devices, pins):
        whole = kdb.Netlist()
        circuit = kdb.Circuit()
        circuit.name = cell
        whole.add(circuit)
        nets = {}

        def net(name):
            if name not in nets:
                nets[name] = circuit.create_net(name)
            return nets[name]

        merged = {}
        for name, nodes, model, size in devices:
            if size and model == "isolbox":
                size = tuple(sorted(size))
            if model.endswith("mos") and size:
                key = (model, *sorted(nodes[:3:2]), nodes[1], *nodes[3:], size[1])
                if key in merged:
                    merged[key][3][0] += size[0]
                    continue
            else:
                key = (name,)
            merged[key] = [name, nodes, model, list(size or (0.0, 0.0))]
        for name, nodes, model, (width, length) in merged.values():
            kind = whole.device_class_by_name(model)
            if kind is None:
                if re.fullmatch(r"sg13_[lh]v_[np]mos", model):
                    kind = kdb.DeviceClassMOS4Transistor()
                elif model in ("rppd", "rhigh", "rsil"):
                    kind = kdb.DeviceClassResistorWithBulk()
                else:
                    kind = kdb.DeviceClass()
                    for terminal in range(len(nodes)):
                        kind.add_terminal(kdb.DeviceTerminalDefinition(f"T{terminal}"))
                    for parameter in ("W", "L"):
                        kind.add_parameter(kdb.DeviceParameterDefinition(parameter))
                kind.name = model
                kind.equal_parameters = (kdb.EqualDeviceParameters(kind.parameter_id("W"), 0.0, 0.01)
                                         + kdb.EqualDeviceParameters(kind.parameter_id("L"), 0.0, 0.01))
                whole.add(kind)
            terminals = kind.terminal_definitions()
            if len(terminals) != len(nodes):
                raise NetlistError(f"{name} ({model}) has {len(nodes)} nodes, its kind {len(terminals)}")
            device = circuit.create_device(kind, name)
            device.set_parameter("W", width * 1e6)
            device.set_parameter("L", length * 1e6)
            for terminal, node in zip(terminals, nodes):
                device.connect_terminal(terminal.id(), net(node))
        for pin, name in pins.items():
            circuit.connect_pin(circuit.create_pin(pin), net(name))
        return whole, circuit, nets

    class Pairs(kdb.GenericNetlistCompareLogger):
        def __init__(self):
            super().__init__()
            self.names, self.lines = {}, []

        def match_nets(self, layout_net, schematic_net):
            self.names[layout_net.name] = schematic_net.name

        def match_ambiguous_nets(self, layout_net, schematic_net, message):
            self.names[layout_net.name] = schematic_net.name

        def net_mismatch(self, layout_net, schematic_net, message):
            self.lines.append(f"net {layout_net.name if layout_net else '-'} / {schematic_net.name if schematic_net else '-'}")

        def device_mismatch(self, layout_device, schematic_device, message):
            self.lines.append(f"device {layout_device.name if layout_device else '-'} / {schematic_device.name if schematic_device else '-'}")

        def match_devices_with_different_parameters(self, layout_device, schematic_device):
            self.lines.append(f"size of {schematic_device.name} ({layout_device.name} in the layout)")

    pairs = Pairs()
    comparer = kdb.NetlistComparer(pairs)
    drawn, drawn_top, drawn_nets = netlist(layout_devices, layout_ports)
    meant, meant_top, meant_nets = netlist(wanted, {port: port for port in ports})
    for port in ports:
        if layout_ports[port] in drawn_nets and port in meant_nets:
            comparer.same_nets(drawn_top, meant_top, drawn_nets[layout_ports[port]], meant_nets[port])
    if comparer.compare(drawn, meant):
        return pairs.names, []
    return {}, pairs.lines or ["the comparer found no match"]


def merge_fingers(devices):
    """Each MOS drawn as parallel fingers as one device of their summed width, ng the count of fingers.

    The junction areas and perimeters add up, a finger turned the other way giving its source's to
    the drain; the kit's model takes given areas as they are. This is the schematic's form of the
    device. The kit's model gives 20 separate 5 um fingers about 19 fF more drain capacitance than
    one 100 um device of ng = 20 (off, tt), which would be a change of model, not of wiring, and
    the transients would run some ten times slower."""
    groups, order = {}, []
    for device, nodes, model, parameters in devices:
        values = dict(word.lower().split("=", 1) for word in parameters)
        if not re.fullmatch(r"sg13_[lh]v_[np]mos", model) or not {"w", "l"} <= values.keys() or values.keys() & {"ng", "m"}:
            order.append((device, nodes, model, parameters))
            continue
        drain, gate, source, *bulk = nodes
        key = (model, *sorted((drain, source)), gate, *bulk, values["l"])
        if key not in groups:
            groups[key] = (device, nodes, model, values, {"w": 0.0, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0})
            order.append(key)
        first, totals = groups[key][1], groups[key][4]
        turned = drain != first[0]
        totals["w"] += number(values["w"])
        totals["ng"] += 1
        for side, other in (("as", "ad"), ("ps", "pd")):
            totals[side] += number(values.get(other if turned else side, "0"))
            totals[other] += number(values.get(side if turned else other, "0"))
    result = []
    for entry in order:
        if len(entry) == 4 and isinstance(entry[3], list):
            result.append(entry)
            continue
        device, nodes, model, values, totals = groups[entry]
        words = [f"w={totals['w']:.6g}", f"l={values['l']}", f"ng={totals['ng']}"]
        words += [f"{key}={totals[key]:.6g}" for key in ("as", "ad", "ps", "pd") if key in values]
        words += [f"{key}={value}" for key, value in values.items() if key not in ("w", "l", "as", "ad", "ps", "pd")]
        result.append((device, nodes, model, words))
    return result


def convert(extraction, schematic, cell, substrate_node, substrate):
    """(ports, device lines, capacitors, notes, differences from the schematic) of the simulated netlist."""
    wanted = subcircuit(schematic, cell)[0]
    ports, devices, capacitors = read_extraction(extraction, cell)

    joined = Joined()
    tied = False
    for name, nodes, model, _ in devices:
        if model in TIES:
            if len(nodes) != 2:
                raise NetlistError(f"{name} ({model}) has {len(nodes)} nodes, not 2")
            joined.join(*nodes)
            tied |= substrate_node in nodes
    notes = []
    nets = {*ports, *(net for _, nodes, _, _ in devices for net in nodes), *(net for a, b, _ in capacitors for net in (a, b))}
    if substrate_node in nets:
        # The schematic's bulk of resistors, capacitors and isolation boxes is the substrate port.
        if not tied:
            notes.append(f"no tap joins {substrate_node} to {substrate}; it is joined here, as in the schematic")
        joined.join(substrate, substrate_node)

    missing = [port for port in wanted if port not in nets]
    if missing:
        raise NetlistError(f"the layout has no labelled net for the port{'s' * (len(missing) > 1)} {' '.join(missing)}")
    names = {}
    for port in wanted:
        root = joined.find(port)
        if root in names:
            raise NetlistError(f"the ports {names[root]} and {port} are one net in the layout")
        names[root] = port
    # Inner nets take ngspice's flat names of the schematic (x1.n), so that a bench's probe of
    # xdut.xcore.x1.n reaches the same net in either view, however deep the core sits.
    layout_devices = [(name, [joined.find(net) for net in nodes], model, sizes(parameters))
                      for name, nodes, model, parameters in devices if model not in TIES]
    matched, differences = compare(layout_devices, {port: joined.find(port) for port in wanted}, schematic, cell)
    for root, net in sorted(matched.items()):
        if root not in names:
            names[root] = net
    for net in sorted(nets):
        root = joined.find(net)
        if root not in names and not net.startswith("$") and net != substrate_node:
            names[root] = net
    used = set(names.values())
    if len(used) != len(names):
        raise NetlistError("two nets of the layout would get one name")

    def name(net):
        root = joined.find(net)
        if root not in names:
            plain = "net_" + re.sub(r"\W", "", root)
            if plain in used:
                raise NetlistError(f"the net {root} can't be renamed {plain}: the name is taken")
            names[root] = plain
            used.add(plain)
        return names[root]

    lines, terminals = [], set()
    for device, nodes, model, parameters in merge_fingers([(device, [name(net) for net in nodes], model, parameters)
                                                            for device, nodes, model, parameters in devices if model not in TIES]):
        terminals.update(nodes)
        kept = [word for word in parameters if word.lower().replace(" ", "") != "m=1"]
        lines.append(" ".join([re.sub(r"\W", "_", device), *nodes, model, *kept]))
    wiring = eliminate_floating([(name(a), name(b), farads) for a, b, farads in capacitors], {*terminals, *wanted})
    return wanted, lines, wiring, notes, differences


def write(path, cell, source, extractor, ports, lines, wiring):
    text = [f"* {cell}: capacitance-only extraction of {source} by {extractor}, written by scripts/extracted_netlist.py",
            f".subckt {cell} {' '.join(ports)}", *lines]
    text += [f"Cw{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(wiring, 1)]
    text += [f".ends {cell}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", help="klayout-pex SPICE netlist of the cell")
    parser.add_argument("--schematic", required=True, help="SPICE file with the cell's .subckt line (port order)")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--layout", default="the layout", help="layout file, for the title line")
    parser.add_argument("--extractor", default="klayout-pex", help="extractor and version, for the title line")
    parser.add_argument("--substrate-node", default="sub!", help="the extractor's substrate net")
    parser.add_argument("--substrate", default="vss", help="the schematic's substrate port")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        ports, lines, wiring, notes, differences = convert(args.extraction, args.schematic, args.cell,
                                                           args.substrate_node, args.substrate)
        if not lines:
            raise NetlistError(f"{args.extraction} holds no device of {args.cell}")
        write(args.output, args.cell, args.layout, args.extractor, ports, lines, wiring)
    except NetlistError as error:
        print(f"extracted_netlist: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"extracted_netlist: note: {note}")
    total = sum(farads for *_, farads in wiring)
    print(f"extracted_netlist: {args.output}: {len(lines)} devices, {len(wiring)} capacitors, {total * 1e15:.4g} fF of wiring")
    if differences:
        # The netlist is still written, with the layout's names for the inner nets, to be read;
        # make extract moves it aside.
        print(f"extracted_netlist: the layout differs from the schematic: {'; '.join(differences[:6])}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
