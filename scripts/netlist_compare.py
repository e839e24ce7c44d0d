#!/usr/bin/env python3
"""Compare a routed Verilog netlist with the SPICE gate netlist that the transistor benches simulate:
the same cells with the same connections, whatever the instance and net names."""
import argparse
import itertools
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_netlist import NetlistError, read_subcircuits, spice_lines  # noqa: E402

# physical-only cells of the kit, which carry no signal
IGNORED_CELLS = re.compile(r"sg13g2_fill_\d+$")
POWER_PINS = {"VDD", "VSS"}
POWER_NETS = {"vdd", "vss"}
GENERATED_LABEL = re.compile(r"Xcell\d+$")
MATCH_TRIES = 100000


class Netlist:
    def __init__(self, source):
        self.source = source
        self.ports = set()
        self.cells = {}

    def add_cell(self, name, kind, pins):
        if name in self.cells:
            raise NetlistError(f"{self.source}: instance {name} is defined twice")
        self.cells[name] = (kind, dict(pins))


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<mark>[()\[\]:;,.])
""", re.VERBOSE)


def verilog_tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}: unreadable text near '{text[position:position + 20]}'")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            value = value[1:]
        tokens.append((kind, value))
    return tokens


class Tokens:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"{self.source}: ends early" +
                               (f", '{expected}' expected" if expected else ""))
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"{self.source}: '{expected}' expected, found '{value}'")
        self.index += 1
        return value

    def name(self):
        kind, value = self.tokens[self.index] if self.index < len(self.tokens) else (None, None)
        if kind not in ("name", "escaped"):
            raise NetlistError(f"{self.source}: a name expected, found '{value}'")
        self.index += 1
        return value


def bit_range(tokens):
    if tokens.peek() != "[":
        return None
    tokens.take("[")
    try:
        high = int(tokens.take())
        tokens.take(":")
        low = int(tokens.take())
    except ValueError:
        raise NetlistError(f"{tokens.source}: unreadable bit range")
    tokens.take("]")
    return list(range(min(high, low), max(high, low) + 1))


def net_expression(tokens):
    """A connection's net: a name, one bit of a vector or a constant; None when left open."""
    if tokens.peek() == ")":
        return None
    kind, value = tokens.tokens[tokens.index]
    if kind == "constant":
        tokens.take()
        return f"const:{value}"
    name = tokens.name()
    if tokens.peek() == "[":
        tokens.take("[")
        bit = tokens.take()
        tokens.take("]")
        name = f"{name}[{bit}]"
    return name


def read_verilog(path, top=None):
    """Instances and ports of one structural Verilog module."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    tokens = Tokens(verilog_tokens(text, path), path)
    modules = {}
    while tokens.peek() is not None:
        tokens.take("module")
        name = tokens.name()
        netlist = Netlist(f"{path} ({name})")
        tokens.take("(")
        while tokens.peek() != ")":
            tokens.name()
            if tokens.peek() == ",":
                tokens.take(",")
        tokens.take(")")
        tokens.take(";")
        while tokens.peek() != "endmodule":
            word = tokens.peek()
            if word is None:
                raise NetlistError(f"{path}: module {name} has no endmodule")
            if word in ("input", "output", "inout", "wire"):
                tokens.take()
                bits = bit_range(tokens)
                while True:
                    declared = tokens.name()
                    if word != "wire":
                        netlist.ports.update([declared] if bits is None else
                                             [f"{declared}[{bit}]" for bit in bits])
                    if tokens.peek() != ",":
                        break
                    tokens.take(",")
                tokens.take(";")
            elif word in ("assign", "supply0", "supply1", "reg", "always", "initial"):
                raise NetlistError(f"{path}: '{word}' in module {name} is not a cell netlist")
            else:
                kind = tokens.name()
                instance = tokens.name()
                tokens.take("(")
                pins = {}
                while tokens.peek() != ")":
                    if tokens.peek() != ".":
                        raise NetlistError(f"{path}: instance {instance} is connected by position")
                    tokens.take(".")
                    pin = tokens.name()
                    tokens.take("(")
                    net = net_expression(tokens)
                    tokens.take(")")
                    if pin in pins:
                        raise NetlistError(f"{path}: instance {instance} connects pin {pin} twice")
                    if net is not None:
                        pins[pin] = net
                    if tokens.peek() == ",":
                        tokens.take(",")
                tokens.take(")")
                tokens.take(";")
                netlist.add_cell(instance, kind, pins)
        tokens.take("endmodule")
        modules[name] = netlist
    if not modules:
        raise NetlistError(f"{path} holds no module")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{path} holds {len(modules)} modules: give the top")
        return next(iter(modules.values()))
    if top not in modules:
        raise NetlistError(f"{path} has no module {top}")
    return modules[top]


def read_spice(path, kit_pins, top):
    """Instances and ports of one subcircuit of kit cells, power left out."""
    netlist = None
    inside = False
    for words in spice_lines(path):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and words[1] == top:
            if netlist is not None:
                raise NetlistError(f"{path}: subcircuit {top} is defined twice")
            netlist = Netlist(f"{path} ({top})")
            netlist.ports = {word for word in words[2:] if word.lower() not in POWER_NETS}
            inside = True
        elif keyword == ".ends":
            inside = False
        elif netlist is not None and inside:
            if not keyword.startswith("x"):
                raise NetlistError(f"{path}: '{words[0]}' in {top} is not a kit cell instance")
            words = [word for word in words if "=" not in word]
            kind = words[-1]
            if kind not in kit_pins:
                raise NetlistError(f"{path}: {words[0]} is a {kind}, which the kit does not have")
            nodes = words[1:-1]
            pins = kit_pins[kind]
            if len(nodes) != len(pins):
                raise NetlistError(f"{path}: {words[0]} has {len(nodes)} nodes for the "
                                   f"{len(pins)} pins of {kind}")
            netlist.add_cell(words[0], kind, {pin: node for pin, node in zip(pins, nodes)
                                              if pin not in POWER_PINS})
    if netlist is None:
        raise NetlistError(f"{path} has no subcircuit {top}")
    return netlist


def normalised(netlist):
    """Signal cells only, and no pin on a net that reaches nothing else."""
    cells = {name: cell for name, cell in netlist.cells.items()
             if not IGNORED_CELLS.match(cell[0])}
    uses = {}
    for kind, pins in cells.values():
        for net in pins.values():
            uses[net] = uses.get(net, 0) + 1
    kept = {}
    for name, (kind, pins) in cells.items():
        kept[name] = (kind, {pin: net for pin, net in pins.items()
                             if uses[net] > 1 or net in netlist.ports or net.startswith("const:")})
    return kept


def colours(cells, ports, names):
    """Colour refinement from the ports, one round at a time: cells keep equal colours while no
    connection within that many steps tells them apart."""
    loads = {}
    for cell, (kind, pins) in cells.items():
        for pin, net in pins.items():
            loads.setdefault(net, []).append((cell, pin))
    net_colour = {net: names.setdefault(("port", net) if net in ports else
                                         ("const", net) if net.startswith("const:") else ("net",),
                                         len(names))
                  for net in loads}
    while True:
        cell_colour = {cell: names.setdefault(
            (kind, tuple(sorted((pin, net_colour[net]) for pin, net in pins.items()))), len(names))
            for cell, (kind, pins) in cells.items()}
        yield cell_colour
        net_colour = {net: names.setdefault(
            (net_colour[net], tuple(sorted((cell_colour[cell], pin) for cell, pin in used))),
            len(names))
            for net, used in loads.items()}


def classes_of(routed_colour, simulated_colour):
    classes = {}
    for cell, colour in routed_colour.items():
        classes.setdefault(colour, ([], []))[0].append(cell)
    for cell, colour in simulated_colour.items():
        classes.setdefault(colour, ([], []))[1].append(cell)
    return [(sorted(routed_cells), sorted(simulated_cells))
            for routed_cells, simulated_cells in classes.values()]


def verified(mapping, routed, simulated, ports):
    nets = {}
    back = {}
    for routed_cell, simulated_cell in mapping.items():
        routed_kind, routed_pins = routed[routed_cell]
        simulated_kind, simulated_pins = simulated[simulated_cell]
        if routed_kind != simulated_kind or set(routed_pins) != set(simulated_pins):
            return False
        for pin, net in routed_pins.items():
            other = simulated_pins[pin]
            if nets.setdefault(net, other) != other or back.setdefault(other, net) != net:
                return False
    return all(nets.get(net, net) == net for net in ports)


def compare(routed_netlist, simulated_netlist):
    """Differences between the two netlists, as sentences; none when they are the same circuit."""
    differences = []
    routed = normalised(routed_netlist)
    simulated = normalised(simulated_netlist)

    if routed_netlist.ports != simulated_netlist.ports:
        differences.append(
            f"ports differ: routed only {sorted(routed_netlist.ports - simulated_netlist.ports)}, "
            f"simulated only {sorted(simulated_netlist.ports - routed_netlist.ports)}")
        return differences

    counts = {}
    for cells, side in ((routed, 0), (simulated, 1)):
        for kind, _ in cells.values():
            counts.setdefault(kind, [0, 0])[side] += 1
    for kind, (routed_count, simulated_count) in sorted(counts.items()):
        if routed_count != simulated_count:
            extra = [name for name, cell in routed.items() if cell[0] == kind]
            differences.append(f"{kind}: {routed_count} routed ({', '.join(sorted(extra)) or 'none'}), "
                               f"{simulated_count} simulated")
    if differences:
        return differences

    # the first round of refinement that tells the two apart names the cells near the difference
    names = {}
    rounds = zip(range(len(routed) + 2), colours(routed, routed_netlist.ports, names),
                 colours(simulated, simulated_netlist.ports, names))
    for _, routed_colour, simulated_colour in rounds:
        groups = classes_of(routed_colour, simulated_colour)
        unmatched = [group for group in groups if len(group[0]) != len(group[1])]
        if unmatched:
            for routed_cells, simulated_cells in unmatched:
                differences.append(f"connections differ: routed {', '.join(routed_cells) or 'none'} "
                                   f"against simulated {', '.join(simulated_cells) or 'none'}")
            return differences

    # cells that refinement leaves alike are tried in every order, within a bound
    orders = itertools.product(*[itertools.permutations(simulated_cells)
                                 for _, simulated_cells in groups])
    mapping = None
    for tries, order in enumerate(orders):
        if tries >= MATCH_TRIES:
            differences.append(f"no match found within {MATCH_TRIES} orders of alike cells")
            return differences
        candidate = {routed_cell: simulated_cell
                     for (routed_cells, _), simulated_cells in zip(groups, order)
                     for routed_cell, simulated_cell in zip(routed_cells, simulated_cells)}
        if verified(candidate, routed, simulated, simulated_netlist.ports):
            mapping = candidate
            break
    if mapping is None:
        differences.append("connections differ: no pairing of the cells gives the same nets")
        return differences

    # the cells named in the RTL keep their names
    for routed_cell, simulated_cell in sorted(mapping.items()):
        if not GENERATED_LABEL.match(simulated_cell) and routed_cell.lower() != simulated_cell[1:].lower():
            differences.append(f"{simulated_cell[1:]} of the simulated netlist is routed as {routed_cell}")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("routed", help="routed Verilog netlist")
    parser.add_argument("simulated", help="SPICE gate netlist of kit cells")
    parser.add_argument("--kit", required=True, help="SPICE file of the kit's standard cells")
    parser.add_argument("--top", required=True, help="module and subcircuit name")
    args = parser.parse_args(argv)
    try:
        differences = compare(read_verilog(args.routed, args.top),
                              read_spice(args.simulated, read_subcircuits(args.kit), args.top))
    except NetlistError as error:
        print(f"netlist_compare: {error}", file=sys.stderr)
        return 1
    for line in differences:
        print(f"netlist_compare: {line}", file=sys.stderr)
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
