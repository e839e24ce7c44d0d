#!/usr/bin/env python3
"""A command bench for a deck whose devices' stress is judged: the deck runs once at the corner
with the saves and peak lines of every device under --within, its own figures are passed on, and
vstress_v is the largest pair."""
import argparse
import os
import re
import sys
from pathlib import Path

import command_deck
import stress

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(output, names):
    """The deck's own "name = number" line of each named figure, exactly one each."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unparsed figure line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} in the run's output")
    return [(name, found[name]) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--within", help="instance path whose devices are judged (default: all)")
    parser.add_argument("--figures", default="", help="comma-separated figures the deck prints, passed on")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    name = Path(args.deck).stem
    text = command_deck.deck_text(args.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  {stress.SAVES_TOKEN: stress.SAVES_TOKEN})
    text, found = stress.probed(text, folder / f"{name}_probe.sp", args.within)
    output = command_deck.run(folder, name, text)
    for figure, value in figures(output, [name for name in args.figures.split(",") if name]):
        print(f"{figure} = {value:.6g}")
    volts, device, pair = stress.worst(stress.read_pairs(output, expected=len(found)))
    print(f"largest pair: {volts:.4f} V, {pair} of {device}")
    print(f"vstress_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError, stress.StressError) as error:
        print(f"bench failed: {error}")
        sys.exit(1)
