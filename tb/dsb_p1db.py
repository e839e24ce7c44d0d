#!/usr/bin/env python3
"""Input 1 dB compression of the dual-supply variant, ANT to TX at 28 GHz, and the stress of every
device of the variant at 12 dBm in the TX and RX states; with --power-down, that stress with both
arms off."""
import os
import sys
from pathlib import Path

import numpy as np

import command_deck
import compression
import stress

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "dsb_p1db.sp"
CLAMP_DECK = ROOT / "tb" / "dsb_vgon_op.sp"
# vnn at the generator's target, held through the settling run
VNN_IC = -0.55
# the first level's ramp from no tone, the ramp from one level to the next, and the kept window
# of each level; the gain settles within 0.002 dB of its end once the tone's ramp is over,
# because the operating point already holds the floated nodes at their levels
RAMP_S = 1e-9
STEP_S = 0.5e-9
KEEP_S = 2e-9
# the 0 dBm level, then 12 dBm for the gain's compression and the TX stress, in one run; the
# upper levels one run each (a level where ngspice stops ends the search there); RX and
# power-down at 12 dBm alone, settled over 2 ns
BASE_LEVELS = ((compression.REFERENCE_DBM, 0.0), (compression.STRESS_DBM, 1.5e-9))
UPPER_SETTLE_S = 0.0
STRESS_SETTLE_S = 2e-9
# the run is stored from a little before the first kept window, so that the window is covered
STORE_AHEAD_S = 20e-12
# a bisection beyond the 3 dB steps: each upper level costs about 30 CPU-s
MAX_BISECTIONS = 1
# state: drivers' inputs (TX arm, RX arm)
STATES = {"tx": ("hi", "lo"), "rx": ("lo", "hi"), "pd": ("lo", "lo")}
# Every run of a state starts from every node as one settling run left it in that state
# (tb/dsb_settle.sp: power-up, TX, RX, power-down, no tone), because ngspice finds no operating
# point for the whole variant in some states; the times at which each state is read
SETTLE_DECK = ROOT / "tb" / "dsb_settle.sp"
SETTLE_TIMES = {"tx": 2.999e-6, "rx": 3.099e-6, "pd": 3.199e-6}
# maximum steps of the settling run, the second only where the first stops: at ss_1p08V_m40C
# the generator's detector stops ngspice at 1 ns and at 0.5 ns while the reference starts
SETTLE_MAX_STEPS = (1e-9, 0.2e-9)
# the settling run's bench sources and the nodes of its inputs, which the runs that measure
# don't have, take no .ic
SOURCE_NODES = {"vsupply", "st_s", "sr_s", "st", "sr", "pant", "vnn_hold", "vgon_hold"}
# the drivers' input buffers are left to the operating point: the measuring decks feed them from
# tie cells, not from the settling run's sources, and held they stop ngspice at its first step
# at ss_1p08V_m40C
FREE_PREFIXES = ("xbt.", "xbr.", "in_t", "in_r")
# the RF network's nodes are left to the operating point too: every one has a DC path, and held
# at the settling run's values, which differ by some 10 nV across its inductors, they set
# amperes in the inductors' DC currents; released at t = 0 that rang ANT to -87 V within 80 fs
# and stopped ngspice at 12 to 13 ps at tt_1p20V_27C (power-down, and TX)
RF_NODES = {"ant", "tx", "rx"}
RF_PREFIXES = ("xrf.",)


def tone_schedule(levels, ramp_s=RAMP_S, step_s=STEP_S, keep_s=KEEP_S):
    """PWL points (time, peak volts) of the tone's envelope, and each level's kept window.

    levels: (power in dBm, settling time after its ramp) in the order they run."""
    if not levels:
        raise ValueError("no levels")
    points, windows, now = [(0.0, 0.0)], [], 0.0
    for index, (power_dbm, settle_s) in enumerate(levels):
        if settle_s < 0:
            raise ValueError(f"negative settling time at {power_dbm:g} dBm")
        now += ramp_s if index == 0 else step_s
        peak = compression.source_peak(power_dbm)
        points.append((now, peak))
        start = now + settle_s
        now = start + keep_s
        points.append((now, peak))
        windows.append((start, now))
    return points, windows


def pwl_text(points):
    """The points as pwl() arguments, held at the last value for a second after it."""
    held = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    return ", ".join(f"{time:.6g}, {volts:.6g}" for time, volts in held)


def read_clamp(output):
    """vgon of the clamp's operating point, from its echoed line."""
    lines = [line.split() for line in output.splitlines() if line.startswith("clamp ")]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise ValueError("no single clamp line in the clamp's run")
    try:
        return float(lines[0][1])
    except ValueError:
        raise ValueError(f"unparsed clamp line: {' '.join(lines[0])}") from None


def read_rails(output):
    """vnn and vgon averaged over a run's last kept window, from its echoed line."""
    lines = [line.split() for line in output.splitlines() if line.startswith("rails ")]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise ValueError("no single rails line in the run's output")
    try:
        return float(lines[0][1]), float(lines[0][2])
    except ValueError:
        raise ValueError(f"unparsed rails line: {' '.join(lines[0])}") from None


def read_raw(path):
    """Time and node voltages of an ASCII raw file, without device-internal nodes."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split() for k in range(count)]
        values_at = lines.index("Values:") + 1
        words = [line.split()[-1] for line in lines[values_at:] if line.strip()]
        table = np.array(words[:points * count], dtype=float).reshape(points, count)
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not a whole ASCII raw file") from None
    if points < 2 or names[0][1].lower() != "time":
        raise ValueError(f"{path}: no time sweep")
    nodes = {}
    for index, fields in enumerate(names[1:], start=1):
        name, kind = fields[1].lower(), fields[2]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if kind == "voltage" and "#" not in name and name not in SOURCE_NODES | RF_NODES \
                and not name.startswith(FREE_PREFIXES + RF_PREFIXES):
            nodes[name] = table[:, index]
    if not nodes:
        raise ValueError(f"{path}: no node voltages")
    return table[:, 0], nodes


def state_at(time, nodes, moment):
    """Every node's voltage at the last point not after the moment."""
    if moment < time[0] or moment > time[-1]:
        raise ValueError(f"{moment * 1e6:g} us is outside the stored run")
    index = int(np.searchsorted(time, moment, side="right")) - 1
    return {name: float(values[index]) for name, values in nodes.items()}


def ic_lines(values, width=6):
    """.ic lines holding each node at its value."""
    items = [f"v({name})={volts:.6g}" for name, volts in sorted(values.items())]
    return [".ic " + " ".join(items[k:k + width]) for k in range(0, len(items), width)]


def window_data(time, vectors, window):
    """The samples of one kept window."""
    start, stop = window
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise ValueError(f"kept window {start * 1e9:g}-{stop * 1e9:g} ns not covered by the data")
    first = max(int((time <= start + 1e-15).nonzero()[0][-1]), 0)
    last = int((time >= stop - 1e-15).nonzero()[0][0])
    return time[first:last + 1], {name: values[first:last + 1] for name, values in vectors.items()}


class Bench:
    """The corner's runs, sharing the clamp's operating point."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.states = None
        text = command_deck.deck_text(CLAMP_DECK, header, netlist)
        self.vgon = read_clamp(command_deck.run(folder, "dsb_vgon_op", text))
        if not 0.5 * vdd < self.vgon <= vdd + 0.01:
            raise RuntimeError(f"the clamp's operating point is off: vgon {self.vgon:.3f} V at VDD {vdd:g} V")

    def settle(self):
        """Every node in each state, from one settling run."""
        if self.states is None:
            errors = []
            for max_step in SETTLE_MAX_STEPS:
                tokens = {"VNN_SET": f"{VNN_IC:.4f}", "VGON_SET": f"{self.vgon:.4f}", "MAX_STEP": f"{max_step:g}"}
                text = command_deck.deck_text(SETTLE_DECK, self.header, self.netlist, tokens)
                try:
                    command_deck.run(self.folder, "dsb_settle", text)
                    break
                except command_deck.DeckError as error:
                    errors.append(str(error))
                    print(f"settling run at a {max_step * 1e9:g} ns maximum step: {error}")
            else:
                raise compression.SimulationError("; ".join(errors))
            time, nodes = read_raw(self.folder / "dsb_settle.raw")
            self.states = {}
            for state, moment in SETTLE_TIMES.items():
                values = state_at(time, nodes, moment)
                in_t, in_r = STATES[state]
                for name, arm in (("gate_tx", in_t), ("gate_rx", in_r)):
                    rail = values["vgon"] if arm == "hi" else values["vnn"]
                    if abs(values[name] - rail) > 0.1 * self.vdd:
                        raise RuntimeError(f"settling run: {name} at {values[name]:.3f} V in {state}, "
                                           f"its rail {rail:.3f} V")
                print(f"settled {state} at {moment * 1e6:g} us: vnn {values['vnn']:.4f} V, "
                      f"vgon {values['vgon']:.4f} V")
                self.states[state] = values
        return self.states

    def deck(self, state, levels):
        points, windows = tone_schedule(levels)
        in_t, in_r = STATES[state]
        tokens = {"IN_T": in_t, "IN_R": in_r, "OPERATING_POINT": "\n".join(ic_lines(self.settle()[state])),
                  "TONE_PWL": pwl_text(points), "RUN_STOP": f"{windows[-1][1]:.6g}",
                  "RUN_FROM": f"{windows[0][0] - STORE_AHEAD_S:.6g}", "RAILS_FROM": f"{windows[-1][0]:.6g}",
                  "STRESS_SAVES": "STRESS_SAVES"}
        text = command_deck.deck_text(DECK, self.header, self.netlist, tokens)
        text, found = stress.probed(text, self.folder / f"dsb_p1db_{state}_probe.sp")
        return text, found, windows

    def run(self, state, levels):
        """Gain and its change over each level's kept window, the run's rails and its stress peaks."""
        tag = f"dsb_p1db_{state}_" + "_".join(f"{power:.3f}".replace(".", "p").replace("-", "m")
                                              for power, _ in levels)
        text, found, windows = self.deck(state, levels)
        data = self.folder / "p1db_level.txt"
        if data.exists():
            data.unlink()
        try:
            output = command_deck.run(self.folder, tag, text)
        except command_deck.DeckError as error:
            raise compression.SimulationError(str(error)) from None
        if not data.exists():
            raise compression.SimulationError(f"{tag}: no data written")
        kept = self.folder / f"{tag}.txt"
        data.replace(kept)
        time, vectors = compression.read_level(kept)
        gains = []
        for window in windows:
            part_time, part = window_data(time, vectors, window)
            gains.append(compression.level_gain(part_time, part["v(pant)"], part["v(tx)"]))
        rails = read_rails(output)
        print(f"{state} run at {', '.join(f'{power:g}' for power, _ in levels)} dBm: vnn {rails[0]:.4f} V, "
              f"vgon {rails[1]:.4f} V over the last kept window")
        return gains, rails, stress.read_pairs(output, expected=len(found))


def print_stress(state, peaks):
    """The worst pair of the state, and of each block."""
    volts, device, pair = stress.worst(peaks)
    print(f"largest pair at {compression.STRESS_DBM:g} dBm in {state}: {volts:.4f} V, {pair} of {device}")
    for block, (volts_b, device_b, pair_b) in sorted(stress.worst_by_block(peaks, depth=1).items()):
        print(f"  {state} {block}: {volts_b:.4f} V, {pair_b} of {device_b}")
    return volts


def power_down_stress(bench):
    """Every device's largest pair at 12 dBm with both arms off, its own bench (stress_pd)."""
    _, rails, peaks = bench.run("pd", [(compression.STRESS_DBM, STRESS_SETTLE_S)])
    volts = print_stress("pd", peaks)
    print(f"vnn_v = {rails[0]:.4f}")
    print(f"vgon_v = {rails[1]:.4f}")
    print(f"vstress_pd_v = {volts:.4f}")
    return 0


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    args = sys.argv[1:] if argv is None else argv
    if args not in ([], ["--power-down"]):
        raise ValueError(f"unknown arguments {args}: none, or --power-down")
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]))
    print(f"vgon at the clamp's operating point {bench.vgon:.4f} V, vnn held at {VNN_IC:g} V")
    if args:
        return power_down_stress(bench)

    base_gains, base_rails, tx_peaks = bench.run("tx", list(BASE_LEVELS))
    gains = {}
    for (power_dbm, _), (gain, change) in zip(BASE_LEVELS, base_gains):
        gains[power_dbm] = (gain, change)

    def measure(power_dbm):
        if power_dbm not in gains:
            gains[power_dbm] = bench.run("tx", [(power_dbm, UPPER_SETTLE_S)])[0][0]
        gain, change = gains[power_dbm]
        print(f"level {power_dbm:.3f} dBm: gain {gain:.4f} dB, change over the kept 2 ns {change:+.4f} dB")
        if not compression.settled(change):
            raise RuntimeError(f"level {power_dbm:g} dBm did not settle: {change:+.4f} dB")
        return gain

    p1db, lower_bound, _, failed = compression.search(measure, max_steps=MAX_BISECTIONS)
    if failed is not None:
        print(f"level {failed:g} dBm: the simulator stopped, see its log in this folder")
    rx_peaks = bench.run("rx", [(compression.STRESS_DBM, STRESS_SETTLE_S)])[2]

    worst = max(print_stress("tx", tx_peaks), print_stress("rx", rx_peaks))
    print(f"vnn_v = {base_rails[0]:.4f}")
    print(f"vgon_v = {base_rails[1]:.4f}")
    print(f"gain0_db = {gains[compression.REFERENCE_DBM][0]:.4f}")
    for line in compression.report(p1db, lower_bound, worst, failed):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError, stress.StressError) as error:
        print(f"p1db failed: {error}")
        sys.exit(1)
