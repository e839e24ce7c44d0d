#!/usr/bin/env python3
"""Input 1 dB compression, ANT to TX at 28 GHz, from fixed-power transients of tb/p1db.sp."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "p1db.sp"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FREQ = 28e9
R0 = 50.0
REFERENCE_DBM = 0.0
STRESS_DBM = 12.0
STEPS_UP_DBM = (15.0, 18.0, 21.0, 24.0)
WINDOW_S = 1e-9            # 28 cycles of the tone
SETTLE_DB = 0.02
RESOLUTION_DB = 0.5
MAX_STEPS = 3


class SimulationError(RuntimeError):
    """ngspice stopped or wrote no data at one level."""

# terminal nodes (drain, gate, source, body) of each device, both arms
ARMS = {
    "tx": ("xrf.dt", "xrf.st", "xrf.xcore.xtx"),
    "rx": ("xrf.dr", "xrf.sr", "xrf.xcore.xrx"),
}


STACK = 3


def stack_devices(netlist_text):
    """Count the stacked devices of an arm; the stress probes name exactly STACK.

    A schematic core holds rfsw_arm, whose MOS are counted. An extracted core is flat and names
    each device's gate net as the schematic does (xtx.g1), so its TX gate nets are counted."""
    inside, count, seen, gates = None, 0, False, set()
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] in ("rfsw_arm", "rfsw_core"):
            inside = words[1]
            seen |= inside == "rfsw_arm"
        elif words[0].lower().startswith(".ends"):
            inside = None
        elif inside == "rfsw_arm" and "sg13_lv_nmos" in words:
            count += 1
        elif inside == "rfsw_core":
            gates.update(word for word in words[1:] if re.fullmatch(r"xtx\.g\d+", word))
    if seen:
        return count
    if gates:
        return len(gates)
    raise ValueError("no rfsw_arm subcircuit and no extracted rfsw_core with named gates in the netlist: "
                     "the stress probes can't be placed")


def devices():
    for arm, (drain, source, inner) in ARMS.items():
        chain = [drain, f"{inner}.n1", f"{inner}.n2", source]
        for k in range(STACK):
            yield (f"{arm}.m{k + 1}", f"v({chain[k]})", f"v({inner}.g{k + 1})",
                   f"v({chain[k + 1]})", f"v({inner}.p{k + 1})")


def source_peak(power_dbm):
    """Peak open-circuit voltage of a 50 ohm source with this available power."""
    return math.sqrt(8 * R0 * 1e-3 * 10 ** (power_dbm / 10))


def read_level(path):
    """Time and named vectors of one level's wrdata file."""
    header, data = wrdata.read(path, "time")
    if len(data) < 2:
        raise ValueError(f"{path}: no data")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time not increasing")
    return data[:, 0], {name.lower(): data[:, k] for k, name in enumerate(header) if k}


def tone_amplitude(time, values, start, stop, freq=FREQ, points_per_cycle=64):
    """Peak amplitude of the tone over [start, stop], a whole number of cycles, on a uniform grid."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise ValueError("window not covered by the data")
    count = int(round((stop - start) * freq * points_per_cycle))
    t = start + (stop - start) * np.arange(count) / count
    y = np.interp(t, time, values)
    return float(abs(2 * np.mean(y * np.exp(-2j * np.pi * freq * t))))


def level_gain(time, source, output, window=WINDOW_S):
    """Transducer gain (dB) in the last window, and its change (dB) from the first window of the data."""
    start, stop = time[0], time[-1]
    if stop - start < 2 * window:
        raise ValueError("kept data shorter than two windows")

    def gain(t0):
        return 20 * math.log10(2 * tone_amplitude(time, output, t0, t0 + window)
                               / tone_amplitude(time, source, t0, t0 + window))

    first = gain(start)
    last = gain(stop - window)
    return last, last - first


def settled(change_db, limit=SETTLE_DB):
    return abs(change_db) < limit


def stress(vectors):
    """Largest terminal-pair voltage (V) of any arm device, and the device and pair."""
    worst = (-1.0, "", "")
    for name, drain, gate, source, body in devices():
        terminals = {"d": vectors[drain], "g": vectors[gate], "s": vectors[source], "b": vectors[body]}
        for pair in ("gd", "gs", "ds", "gb", "db", "sb"):
            peak = float(np.max(np.abs(terminals[pair[0]] - terminals[pair[1]])))
            if peak > worst[0]:
                worst = (peak, name, pair)
    return worst


def search(measure, reference=REFERENCE_DBM, first=STRESS_DBM, steps_up=STEPS_UP_DBM,
           resolution=RESOLUTION_DB, max_steps=MAX_STEPS):
    """Step up from the first level until 1 dB of compression against the reference, then bisect.

    measure(power_dbm) returns the settled gain in dB. A simulator failure above the first level
    ends the search: the last level measured is then a lower bound.
    Returns (p1db_dbm, lower_bound, compressions, failed_dbm)."""
    reference_gain = measure(reference)
    compressions = {}

    def compression(power):
        compressions[power] = reference_gain - measure(power)
        return compressions[power]

    low, c_low = first, compression(first)
    if c_low >= 1:
        low, high, c_low, c_high = reference, first, 0.0, c_low
    else:
        for power in steps_up:
            try:
                c_power = compression(power)
            except SimulationError:
                return low, True, compressions, power
            if c_power >= 1:
                high, c_high = power, c_power
                break
            low, c_low = power, c_power
        else:
            return low, True, compressions, None

    for _ in range(max_steps):
        if high - low <= resolution:
            break
        middle = (low + high) / 2
        try:
            c_middle = compression(middle)
        except SimulationError:
            return low, True, compressions, middle
        if c_middle >= 1:
            high, c_high = middle, c_middle
        else:
            low, c_low = middle, c_middle
    return low + (1 - c_low) * (high - low) / (c_high - c_low), False, compressions, None


def report(p1db_dbm, lower_bound, vstress, failed_dbm=None):
    lines = [f"ip1db_dbm = {p1db_dbm:.3f}"]
    if failed_dbm is not None:
        lines.append(f"no 1 dB compression up to {p1db_dbm:g} dBm and the simulator stopped at "
                     f"{failed_dbm:g} dBm: ip1db_dbm is a lower bound")
    elif lower_bound:
        lines.append(f"no 1 dB compression up to {p1db_dbm:g} dBm: ip1db_dbm is a lower bound")
    lines.append(f"vstress_v = {vstress:.4f}")
    return lines


def deck_text(power_dbm, header, netlist, deck=DECK):
    body = deck.read_text().splitlines()
    lines = [f"* {deck.stem} level {power_dbm:g} dBm", f".include {header}", f".include {netlist}", f".include {STDCELL}"]
    replaced = False
    for line in body[1:]:
        if line.startswith(".include spice/"):
            line = f".include {ROOT / line.split()[1]}"
        elif line.startswith(".param pin_dbm"):
            line = f".param pin_dbm = {power_dbm:.6g}"
            replaced = True
        lines.append(line)
    if not replaced:
        raise ValueError(f"{deck}: no .param pin_dbm line")
    return "\n".join(lines) + "\n"


def simulate(power_dbm, folder, header, netlist, deck=DECK):
    """Run one level of the deck; return its kept time and vectors. Raises on any simulator failure."""
    tag = f"{deck.stem}_" + f"{power_dbm:.3f}".replace(".", "p").replace("-", "m")
    level_deck = folder / f"{tag}.sp"
    data = folder / "p1db_level.txt"
    log = folder / f"{tag}.log"
    if data.exists():
        data.unlink()
    level_deck.write_text(deck_text(power_dbm, header, netlist, deck))
    run = subprocess.run(["ngspice", "-b", level_deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*error", line, re.I) or "aborted" in line or "too small" in line]
    if run.returncode or failed or not data.exists():
        raise SimulationError(f"ngspice failed at {power_dbm:g} dBm: see {log}")
    kept = folder / f"{tag}.txt"
    data.replace(kept)
    return read_level(kept)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stacked = stack_devices(Path(netlist).read_text())
    if stacked != STACK:
        raise ValueError(f"rfsw_arm has {stacked} devices, the stress probes name {STACK}")
    results = {}

    def measure(power_dbm):
        time, vectors = simulate(power_dbm, folder, header, netlist)
        gain, change = level_gain(time, vectors["v(pant)"], vectors["v(tx)"])
        print(f"level {power_dbm:.3f} dBm: gain {gain:.4f} dB, change over the kept 5 ns {change:+.4f} dB")
        if not settled(change):
            raise RuntimeError(f"level {power_dbm:g} dBm did not settle: {change:+.4f} dB")
        if abs(power_dbm - STRESS_DBM) < 1e-9:
            results["stress"] = stress(vectors)
        return gain

    p1db, lower_bound, _, failed = search(measure)
    if failed is not None:
        print(f"level {failed:g} dBm: the simulator stopped, see its log in this folder")
    if "stress" not in results:
        raise RuntimeError("the 12 dBm level was not run")
    peak, device, pair = results["stress"]
    print(f"largest stress at {STRESS_DBM:g} dBm: {peak:.4f} V, {pair} of {device}")
    for line in report(p1db, lower_bound, peak, failed):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"p1db failed: {error}")
        sys.exit(1)
