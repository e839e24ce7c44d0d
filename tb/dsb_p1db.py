#!/usr/bin/env python3
"""Input 1 dB compression of the dual-supply variant, ANT to TX at 28 GHz, and the stress of every
device of the variant at 12 dBm in the TX and RX states; with --power-down, that stress with both
arms off."""
import os
import sys
from pathlib import Path

import command_deck
import compression
import stress

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "dsb_p1db.sp"
CLAMP_DECK = ROOT / "tb" / "dsb_vgon_op.sp"
# vnn at the generator's target, held by .ic through the operating point; the detector's sense
# nodes start at their levels for it (its two diodes' and I R's share at the trip)
VNN_IC = -0.55
SENSE_OFFSETS = (0.41, 0.218)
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
        text = command_deck.deck_text(CLAMP_DECK, header, netlist)
        self.vgon = read_clamp(command_deck.run(folder, "dsb_vgon_op", text))
        if not 0.5 * vdd < self.vgon <= vdd + 0.01:
            raise RuntimeError(f"the clamp's operating point is off: vgon {self.vgon:.3f} V at VDD {vdd:g} V")

    def deck(self, state, levels):
        in_t, in_r = STATES[state]
        points, windows = tone_schedule(levels)
        tokens = {"IN_T": in_t, "IN_R": in_r, "VNN_IC": f"{VNN_IC:.4f}",
                  "VNN_S1": f"{VNN_IC + SENSE_OFFSETS[0]:.4f}", "VNN_S2": f"{VNN_IC + SENSE_OFFSETS[1]:.4f}",
                  "VGON_IC": f"{self.vgon:.4f}",
                  "GT_IC": f"{self.vgon if in_t == 'hi' else VNN_IC:.4f}",
                  "GR_IC": f"{self.vgon if in_r == 'hi' else VNN_IC:.4f}",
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
