#!/usr/bin/env python3
"""Start-up of the dual-supply variant from a 1 us and a 10 us supply ramp (tb/nvg.sp, one run a
ramp): time to vnn_ok and to ready, the largest vgon, the both-arms-on margin through start-up and
a TX-to-RX request 1 us after the ramp; then one arm change a microsecond for 10 us, with the droop
of vnn at the first, the lowest vgon and the highest vnn over them; and the largest terminal-pair
voltage of every device over the run. The settled vnn and its ripple over whole regulation cycles
come from a second run from the same ramp, of the generator, the clamp and the drivers alone
(tb/nvg_block.sp). Each figure is printed once a ramp, slow ramp last; --ramp-us picks
the ramps, so that each can be a bench of its own."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

import command_deck
import frame
import stress
import wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "nvg.sp"
BLOCK_DECK = ROOT / "tb" / "nvg_block.sp"
# ramp lengths, and the runs' ends after the ramp: 9 us of start-up and 10 us of arm changes for
# the whole circuit; start-up and regulation for the generator alone. The start-up burst ends
# about 90 mV under the pump's trip, and vnn drifts back at about 2 mV/us: at tt the first
# regulation burst comes about 50 us after the ramp and the next 22 us later, so the generator
# alone runs 80 us for one whole cycle (40 us held none)
RAMPS_S = (1e-6, 10e-6)
AFTER_RAMP_S = 20e-6
BLOCK_AFTER_RAMP_S = 80e-6
CHANGES = 10

VNN = "v(xdut.vnn)"
VGON = "v(xdut.vgon)"
# the arms' gates and channel nodes, as the frame's margin reads them
ARM_NODES = tuple(node for arm in frame.ARMS.values() for node in arm["gates"] + arm["nodes"])
BLOCK_COLUMNS = ("time", "v(vdd)", "v(vnn)", "v(xnvg.pump_en)")
COLUMNS = ("time", "v(vdd)", "v(vnn_ok)", "v(sel_tx)", "v(xdut.ready)", VNN, VGON,
           "v(xdut.xnvg.pump_en)", "v(xdut.gt)", "v(xdut.gr)") + ARM_NODES
LOGIC_VDD = 0.5
MARGIN_TAIL_S = 300e-9
# the generator alone: settled from 10 us after the ramp to the end, over the whole regulation
# cycles in it (vnn is at its level about 3 us after the ramp since the detector lost its
# speed-up capacitor)
SETTLED_AFTER_RAMP_S = 10e-6
DROOP_BEFORE_S = 50e-9
DROOP_AFTER_S = 500e-9
RECOVERY_S = 1e-6


class MeasureError(Exception):
    pass


def read_run(path, names=COLUMNS):
    """Named columns of one ramp's wrdata file, with time strictly increasing."""
    try:
        return wrdata.transient_columns(path, names)
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses level (an array of the same length, or a number)."""
    level = np.broadcast_to(level, signal.shape)
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    d0 = signal[index] - level[index]
    d1 = signal[index + 1] - level[index + 1]
    return time[index] + d0 / (d0 - d1) * (time[index + 1] - time[index])


def logic_edges(columns, name, rising=True):
    """Edges of a logic node through half the supply as it stands at each instant, once the
    supply is above LOGIC_VDD (below it a node that follows the supply crosses at random)."""
    edges = crossings(columns["time"], columns[name], 0.5 * columns["v(vdd)"], rising)
    return edges[np.interp(edges, columns["time"], columns["v(vdd)"]) > LOGIC_VDD]




def rise_held(columns, name, check):
    """Time of the last rise of a logic node before check; it must be high at check."""
    time = columns["time"]
    value = np.interp(check, time, columns[name])
    if not value > 0.5 * np.interp(check, time, columns["v(vdd)"]):
        raise MeasureError(f"{name} low at {check * 1e6:.3f} us")
    rises = logic_edges(columns, name)
    rises = rises[rises < check]
    if len(rises) == 0:
        raise MeasureError(f"{name} high from the start: no rise to time")
    return float(rises[-1])


def inside(columns, start, stop):
    time = columns["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start * 1e6:g}-{stop * 1e6:g} us outside the record")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"fewer than 3 samples in {start * 1e6:g}-{stop * 1e6:g} us")
    return mask


def ripple(columns, start, stop, enable="v(xdut.xnvg.pump_en)", vnn=VNN):
    """Settled vnn (time average) and its peak-to-peak between the first and last rise of pump_en
    in [start, stop], so over whole regulation cycles."""
    rises = logic_edges(columns, enable)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rises of pump_en in {start * 1e6:.3f}-{stop * 1e6:.3f} us: "
                           "no whole regulation cycle")
    mask = inside(columns, rises[0], rises[-1])
    time, vnn = columns["time"][mask], columns[vnn][mask]
    level = float(np.sum(0.5 * (vnn[1:] + vnn[:-1]) * np.diff(time)) / (time[-1] - time[0]))
    return level, float(vnn.max() - vnn.min()), len(rises) - 1


def droop(columns, change):
    """Rise of vnn after an arm change above its level just before it, and its offset 1 us later."""
    before = float(columns[VNN][inside(columns, change - DROOP_BEFORE_S, change)].mean())
    peak = float(columns[VNN][inside(columns, change, change + DROOP_AFTER_S)].max())
    later = float(np.interp(change + RECOVERY_S, columns["time"], columns[VNN]))
    if change + RECOVERY_S > columns["time"][-1]:
        raise MeasureError("the run ends before the droop's recovery time")
    return peak - before, later - before


def request_and_changes(columns):
    """The TX-to-RX request (sel_tx's first edge, falling) and the arm changes after it."""
    falls = logic_edges(columns, "v(sel_tx)", rising=False)
    rises = logic_edges(columns, "v(sel_tx)", rising=True)
    edges = np.sort(np.concatenate((falls, rises)))
    if len(edges) != 1 + CHANGES or len(falls) == 0 or edges[0] != falls[0]:
        raise MeasureError(f"sel_tx: {len(edges)} edges starting {'low' if len(falls) == 0 or edges[0] != falls[0] else 'high'}; "
                           f"a falling request and {CHANGES} changes expected")
    return float(edges[0]), edges[1:]


def measure(columns):
    """Figures of one ramp's run of the whole circuit, and lines that say where they come from."""
    request, changes = request_and_changes(columns)
    startup = rise_held(columns, "v(vnn_ok)", changes[0])
    ready = rise_held(columns, "v(xdut.ready)", changes[0])

    # both-arms-on margin from the ramp's start through the request
    mask = inside(columns, columns["time"][0], request + MARGIN_TAIL_S)
    least, when = frame.margin({name: values[mask] for name, values in columns.items()})

    # the arm changes, to 1 us after the last; vgon's sag from its level before the first
    during = inside(columns, changes[0], changes[-1] + RECOVERY_S)
    before = float(columns[VGON][inside(columns, changes[0] - DROOP_BEFORE_S, changes[0])].mean())
    lowest = float(columns[VGON][during].min())
    rise, recovery = droop(columns, changes[0])
    figures = {
        "startup_us": startup * 1e6,
        "ready_us": ready * 1e6,
        "vgon_max_v": float(columns[VGON].max()),
        "margin_mv": least * 1e3,
        "droop_mv": rise * 1e3,
        "vgon_min_v": lowest,
        "vgon_sag_mv": (before - lowest) * 1e3,
        "vnn_max_v": float(columns[VNN][during].max()),
    }
    notes = [f"request at {request * 1e6:.4f} us, arm changes from {changes[0] * 1e6:.4f} us",
             f"least margin at {when * 1e6:.4f} us",
             f"vnn {recovery * 1e3:+.2f} mV off its level 1 us after the first change"]
    return figures, notes


def measure_block(columns, ramp):
    """vnn settled and its ripple, from the generator's run alone."""
    start = ramp + SETTLED_AFTER_RAMP_S
    level, peak_to_peak, cycles = ripple(columns, start, float(columns["time"][-1]),
                                         enable="v(xnvg.pump_en)", vnn="v(vnn)")
    return ({"vnn_v": level, "ripple_mv": peak_to_peak * 1e3},
            [f"generator alone: ripple over {cycles} regulation cycles from {start * 1e6:.3f} us"])


def run_ramp(ramp, folder, header, netlist):
    tag = f"nvg_{ramp * 1e6:g}us"
    data = folder / f"{tag}.data"
    tokens = {"RAMP_S": f"{ramp:g}", "STOP_S": f"{ramp + AFTER_RAMP_S:g}", "DATA_FILE": data.name,
              "STRESS_SAVES": "STRESS_SAVES"}
    text = command_deck.deck_text(DECK, header, netlist, tokens)
    text, found = stress.probed(text, folder / f"{tag}_probe.sp", within="xdut")
    if data.exists():
        data.unlink()
    output = command_deck.run(folder, tag, text)
    # a measure that can't be taken leaves its figures out (their rows are then not measured)
    # and the other run's figures stand
    try:
        figures, notes = measure(read_run(data))
    except MeasureError as error:
        figures, notes = {}, [f"whole circuit: no figures: {error}"]
    volts, device, pair = stress.worst(stress.read_pairs(output, expected=len(found)))
    figures["vstress_v"] = volts
    notes.append(f"largest pair {volts:.4f} V, {pair} of {device}")

    block = folder / f"{tag}_block.data"
    tokens = {"RAMP_S": f"{ramp:g}", "STOP_S": f"{ramp + BLOCK_AFTER_RAMP_S:g}", "DATA_FILE": block.name}
    if block.exists():
        block.unlink()
    command_deck.run(folder, f"{tag}_block", command_deck.deck_text(BLOCK_DECK, header, netlist, tokens))
    try:
        settled, more = measure_block(read_run(block, BLOCK_COLUMNS), ramp)
    except MeasureError as error:
        settled, more = {}, [f"generator alone: no vnn or ripple: {error}"]
    figures.update(settled)
    return figures, notes + more


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ramp-us", type=float, action="append",
                        help="one ramp's length in us (repeat for more); default 1 and 10")
    args = parser.parse_args(argv)
    ramps = [value * 1e-6 for value in args.ramp_us] if args.ramp_us else list(RAMPS_S)
    if any(not value > 0 for value in ramps):
        parser.error("a ramp must be longer than zero")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    results = []
    for ramp in ramps:
        figures, notes = run_ramp(ramp, folder, header, netlist)
        for note in notes:
            print(f"* {ramp * 1e6:g} us ramp: {note}")
        results.append(figures)
    print("* each figure once a ramp: " + ", then ".join(f"{ramp * 1e6:g} us" for ramp in ramps))
    names = [name for name in results[0] if all(name in figures for figures in results)]
    for name in names:
        for figures in results:
            print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, command_deck.DeckError, stress.StressError, OSError, KeyError) as error:
        print(f"nvg failed: {error}")
        sys.exit(1)
