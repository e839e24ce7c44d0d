#!/usr/bin/env python3
"""Largest terminal-pair voltage of every kit MOS in a run, against the kit's 1.6 V.

We flatten the run's deck through its includes and subcircuits down to each sg13_lv_nmos and
sg13_lv_pmos instance, so that a bench can save exactly the nets of its devices and ngspice can
take each pair's peak (vecmax) over the stored run. Kit standard cells (sg13g2_*) run from VDD
alone and are not descended into. The worst pair is picked here from ngspice's printed peaks.

Used by the variant's command benches (p1db, nvg) as a module, and as a post on a run's log:
    python3 tb/stress.py [run.log]   prints vstress_v and the worst device and pair
"""
import argparse
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from spice_netlist import NetlistError, spice_lines  # noqa: E402

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SKIP_PREFIXES = ("sg13g2_",)
PAIRS = ("gd", "gs", "ds", "gb", "db", "sb")
GROUND = {"0", "gnd"}
TAG = "stress_pair"
SAVES_TOKEN = "STRESS_SAVES"

Device = namedtuple("Device", "path d g s b")


class StressError(Exception):
    pass


def _words(path):
    try:
        return spice_lines(path)
    except NetlistError as error:
        raise StressError(str(error)) from None


def read_deck(deck, search=(ROOT,)):
    """Subcircuits ({name: (pins, lines)}) and top-level instance lines of a deck and its includes.

    .lib files (the kit's models) are not read; an include that can't be found fails."""
    subcircuits, top, seen = {}, [], set()

    def read(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        current = None
        for words in _words(path):
            keyword = words[0].lower()
            if keyword == ".include" or keyword == ".inc":
                name = words[1].strip("'\"")
                candidates = [Path(name)] if os.path.isabs(name) else \
                    [path.parent / name] + [Path(folder) / name for folder in search]
                found = next((c for c in candidates if c.is_file()), None)
                if found is None:
                    raise StressError(f"{path}: included file {name} not found")
                read(found.resolve())
            elif keyword == ".subckt":
                if current is not None:
                    raise StressError(f"{path}: .subckt {words[1]} inside .subckt {current}")
                current = words[1].lower()
                pins = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                subcircuits[current] = (pins, [])
            elif keyword.startswith(".ends"):
                current = None
            elif keyword[0] == "x":
                (subcircuits[current][1] if current is not None else top).append(words)

    read(deck)
    return subcircuits, top


def _instance(words):
    """Instance name, its nets and its subcircuit name, from an X line."""
    positional = [word.lower() for word in words if "=" not in word]
    if len(positional) < 2:
        raise StressError(f"instance line without a subcircuit: {' '.join(words)}")
    return positional[0], positional[1:-1], positional[-1]


def devices(deck, search=(ROOT,), within=None):
    """Every kit MOS under the deck's top level (or under the instance path `within`), with the
    ngspice vector names of its drain, gate, source and body."""
    subcircuits, top = read_deck(deck, search)
    found = []

    def walk(lines, prefix, nets):
        for words in lines:
            name, pins, model = _instance(words)
            path = f"{prefix}{name}"
            mapped = [nets.get(pin, pin if not prefix or pin in GROUND else f"{prefix}{pin}") for pin in pins]
            if model in MOS_MODELS:
                if len(mapped) != 4:
                    raise StressError(f"{path}: {model} with {len(mapped)} terminals")
                found.append(Device(path, *mapped))
            elif model.startswith(SKIP_PREFIXES) or model not in subcircuits:
                continue
            else:
                ports, body = subcircuits[model]
                if len(ports) != len(mapped):
                    raise StressError(f"{path}: {len(mapped)} nets for the {len(ports)} pins of {model}")
                walk(body, f"{path}.", dict(zip(ports, mapped)))

    walk(top, "", {})
    if within is not None:
        found = [device for device in found if device.path.startswith(within.lower() + ".")]
    if not found:
        raise StressError(f"no kit MOS found in {deck}" + (f" under {within}" if within else ""))
    return found


def _vector(net):
    return "0" if net in GROUND else f"v({net})"


def save_lines(found, width=6):
    """.save lines for every net of the devices."""
    nets = sorted({net for device in found for net in device[1:] if net not in GROUND})
    return [".save " + " ".join(_vector(net) for net in nets[k:k + width]) for k in range(0, len(nets), width)]


def control_lines(found):
    """Control-language lines after a tran: each pair's peak over the stored run, one echo a device."""
    lines = []
    for index, device in enumerate(found):
        terminals = dict(zip("dgsb", device[1:]))
        names = []
        for pair in PAIRS:
            first, second = terminals[pair[0]], terminals[pair[1]]
            name = f"sp{index}{pair}"
            if first == second:
                lines.append(f"let {name} = 0")
            else:
                lines.append(f"let {name} = vecmax(abs({_vector(first)} - {_vector(second)}))")
            names.append(f"$&{name}")
        lines.append(f"echo \"{TAG} {device.path} " + " ".join(names) + "\"")
    return lines


def probed(text, probe_path, within=None):
    """A deck's text with the saves and peak lines of its devices (under `within`) put in: the
    saves in place of the line SAVES_TOKEN, the peaks before the last .endc. The deck is written
    to probe_path without them first, so that its includes are read as ngspice will read them."""
    if SAVES_TOKEN not in text or ".endc" not in text:
        raise StressError(f"{probe_path}: no {SAVES_TOKEN} line or no .endc in the deck")
    Path(probe_path).write_text(text.replace(SAVES_TOKEN, ""))
    found = devices(probe_path, within=within)
    text = text.replace(SAVES_TOKEN, "\n".join(save_lines(found)))
    head, tail = text.rsplit(".endc", 1)
    return head + "\n".join(control_lines(found)) + "\n.endc" + tail, found


def read_pairs(text, expected=None):
    """(peak volts, device path, pair) of every pair printed by control_lines' echoes."""
    peaks = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != TAG:
            continue
        if len(words) != 2 + len(PAIRS):
            raise StressError(f"unparsed stress line: {line.strip()}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise StressError(f"unparsed stress line: {line.strip()}") from None
        peaks.extend((value, words[1], pair) for value, pair in zip(values, PAIRS))
    if not peaks:
        raise StressError("no stress lines in the run's output")
    if expected is not None and len(peaks) != len(PAIRS) * expected:
        raise StressError(f"{len(peaks) // len(PAIRS)} devices printed, {expected} expected")
    return peaks


def worst(peaks):
    """The largest (volts, device, pair)."""
    if not peaks:
        raise StressError("no pairs to judge")
    return max(peaks, key=lambda peak: peak[0])


def worst_by_block(peaks, depth=2):
    """The largest pair under each instance path cut to `depth` levels (xdut.xnvg), for reports."""
    blocks = {}
    for peak in peaks:
        block = ".".join(peak[1].split(".")[:depth])
        if block not in blocks or peak[0] > blocks[block][0]:
            blocks[block] = peak
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="ngspice output with the stress lines (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    path = args.log
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no log and no SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        text = Path(path).read_text()
        volts, device, pair = worst(read_pairs(text))
    except (OSError, StressError) as error:
        print(f"stress failed: {error}")
        return 1
    print(f"largest pair: {volts:.4f} V, {pair} of {device}")
    print(f"vstress_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
