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


def subcircuit_names(path, seen=None):
    """Names of the .subckt definitions in a SPICE file and the files it includes."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return set()
    seen.add(path)
    names = set()
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
        elif words[0].lower() in (".include", ".inc") and len(words) > 1:
            names |= subcircuit_names(path.parent / words[1].strip("'\""), seen)
    return names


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


def instances(schematic, cell):
    """{instance name: the set of the cell's ports that it connects} for each subcircuit instance of the cell."""
    ports, body = subcircuit(schematic, cell)
    defined = subcircuit_names(schematic)
    found = {}
    for words in body:
        positional = [word for word in words if "=" not in word]
        if words[0][0].upper() == "X" and positional[-1].lower() in defined:
            found[words[0].lower()] = set(positional[1:-1]) & set(ports)
    return found


def instance_prefixes(devices, ports, wanted):
    """{layout instance: schematic instance} where the ports that the instance's devices reach name one instance.

    The extractor names a net inside a placed cell $ID.NAME, after the label NAME in that cell."""
    reached = defaultdict(set)
    for _, nodes, _, _ in devices:
        inner = {net.split(".", 1)[0] for net in nodes if re.fullmatch(r"\$\d+\..+", net)}
        for instance in inner:
            reached[instance] |= {port for port in map(ports.get, nodes) if port}
    prefixes = {}
    for instance, touched in reached.items():
        choices = [name for name, connected in wanted.items() if touched and touched <= connected]
        if len(choices) == 1:
            prefixes[instance] = choices[0]
    if len(set(prefixes.values())) != len(prefixes):
        return {}
    return prefixes


def convert(extraction, schematic, cell, substrate_node, substrate):
    """(ports, device lines, capacitors, notes) of the simulated netlist."""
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
    # a label in a placed cell names its net as the schematic's flat name, x1/n as x1_n
    prefixes = instance_prefixes(devices, {net: names[joined.find(net)] for net in nets if joined.find(net) in names},
                                 instances(schematic, cell))
    for net in sorted(nets):
        root = joined.find(net)
        inner = re.fullmatch(r"(\$\d+)\.([A-Za-z]\w*)", net)
        if root in names or net == substrate_node:
            continue
        if inner and inner[1] in prefixes:
            names[root] = f"{prefixes[inner[1]]}_{inner[2]}"
        elif not net.startswith("$"):
            names[root] = net
    used = set(names.values())
    if len(used) != len(names):
        raise NetlistError("two nets of the layout would get one name: " + " ".join(sorted(name for name in used if list(names.values()).count(name) > 1)))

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
    for device, nodes, model, parameters in devices:
        if model in TIES:
            continue
        nodes = [name(net) for net in nodes]
        terminals.update(nodes)
        kept = [word for word in parameters if word.lower().replace(" ", "") != "m=1"]
        lines.append(" ".join([re.sub(r"\W", "_", device), *nodes, model, *kept]))
    wiring = eliminate_floating([(name(a), name(b), farads) for a, b, farads in capacitors], {*terminals, *wanted})
    return wanted, lines, wiring, notes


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
        ports, lines, wiring, notes = convert(args.extraction, args.schematic, args.cell, args.substrate_node, args.substrate)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
