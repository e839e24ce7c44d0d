#!/usr/bin/env python3
"""S-parameters of the dual-supply variant: the bias blocks' settled rails from a transient at
the corner, then AC runs of rfsw_rf through its gate drivers with those rails."""
import os
import sys
from pathlib import Path

import command_deck
import sparam

ROOT = Path(__file__).resolve().parents[1]
RAILS_DECK = ROOT / "tb" / "dsb_rails.sp"
AC_DECK = ROOT / "tb" / "dsb_sparam.sp"
# from a 1 us supply ramp vgon reaches its level by about 12 us at ss_1p08V_m40C (0.88 V at
# 8 us, 1.07 V at 10 us) and vnn by about 4 us elsewhere; the rails are averaged over the last 2 us
RAILS_STOP_S = 14e-6
RAILS_FROM_S = 12e-6
TOLERANCE = 0.1           # of VDD, as the frame's control table


def read_rails(output):
    """vnn, vgon and the two flags at the end of the rails run, from its echoed line."""
    lines = [line.split() for line in output.splitlines() if line.startswith("rails ")]
    if len(lines) != 1 or len(lines[0]) != 5:
        raise ValueError("no single rails line in the rails run's output")
    try:
        vnn, vgon, vnn_ok, vgon_ok = (float(word) for word in lines[0][1:])
    except ValueError:
        raise ValueError(f"unparsed rails line: {' '.join(lines[0])}") from None
    return vnn, vgon, vnn_ok, vgon_ok


def rail_errors(vnn, vgon, vnn_ok, vgon_ok, vdd):
    errors = []
    if vnn_ok < vdd / 2:
        errors.append(f"vnn_ok low at the end of the rails run (vnn {vnn:.3f} V)")
    if vgon_ok < vdd / 2:
        errors.append(f"vgon_ok low at the end of the rails run (vgon {vgon:.3f} V)")
    return errors


def level_errors(levels, vnn, vgon, vdd, tolerance=TOLERANCE):
    """Gate lines off the variant's table: on at vgon, off at vnn, channels at 0 V."""
    table = {"tx": {"gt": vgon, "gr": vnn, "ct": 0.0, "cr": 0.0},
             "rx": {"gt": vnn, "gr": vgon, "ct": 0.0, "cr": 0.0}}
    errors = []
    for state, lines in table.items():
        for name, rail in lines.items():
            if abs(levels[state][name] - rail) > tolerance * vdd:
                errors.append(f"{state} {name} at {levels[state][name]:.3f} V, rail {rail:.3f} V")
    return errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    rails_text = command_deck.deck_text(RAILS_DECK, header, netlist,
                                        {"RAILS_STOP": f"{RAILS_STOP_S:g}", "RAILS_FROM": f"{RAILS_FROM_S:g}"})
    vnn, vgon, vnn_ok, vgon_ok = read_rails(command_deck.run(folder, "dsb_rails", rails_text))
    print(f"vnn_v = {vnn:.4f}")
    print(f"vgon_v = {vgon:.4f}")
    errors = rail_errors(vnn, vgon, vnn_ok, vgon_ok, vdd)
    if errors:
        for error in errors:
            print(f"rails not settled: {error}")
        return 1

    ac_text = command_deck.deck_text(AC_DECK, header, netlist, {"VNN_SET": f"{vnn:.6f}", "VGON_SET": f"{vgon:.6f}"})
    command_deck.run(folder, "dsb_sparam", ac_text)

    nets = {state: sparam.network([folder / f"sparam_{state}_{port}.txt" for port in sparam.PORTS], state)
            for state in sparam.STATES}
    for name, value in sparam.figures(nets["tx"], nets["rx"]).items():
        print(f"{name} = {value:.4f}")
    levels = sparam.read_levels(folder / "sparam_levels.txt")
    for state in sparam.STATES:
        for name in ("gt", "gr"):
            print(f"ctl_{state}_{name}_v = {levels[state][name]:.4f}")
    errors = level_errors(levels, vnn, vgon, vdd)
    for error in errors:
        print(f"gate line off the table: {error}")
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"sparam failed: {error}")
        sys.exit(1)
