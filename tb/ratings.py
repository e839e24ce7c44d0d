#!/usr/bin/env python3
"""Input-power ratings at ANT, 28 GHz: the highest level at which every arm device stays within the kit's 1.6 V."""
import argparse
import json
import math
import os
import sys
from pathlib import Path

import compression

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"tx": ROOT / "tb" / "p1db.sp", "pd": ROOT / "tb" / "p1db_pd.sp"}
STATES = tuple(DECKS)

LIMIT_V = 1.6
START_DBM = 0.0
STEP_DB = 1.0
RESOLUTION_DB = 0.25
FLOOR_DBM = -20.0
CEILING_DBM = 24.0
# TX levels past the rating, for the gain curve, up to where ngspice stops
GAIN_LEVELS_DBM = (12.0, 15.0, 18.0, 21.0, 24.0)
DRIFT_V = 0.005
RECORD = "ratings.json"
LEVEL_KEYS = ("state", "level_dbm", "stress_v", "device", "pair", "drift_v", "gain_tx_db", "gain_rx_db",
              "change_db")


class RatingError(RuntimeError):
    """No rating can be read from the levels measured."""


def search(measure, limit=LIMIT_V, start=START_DBM, step=STEP_DB, resolution=RESOLUTION_DB,
           floor=FLOOR_DBM, ceiling=CEILING_DBM):
    """Step from the start level until the stress crosses the limit, then bisect the step to the resolution.

    measure(power_dbm) returns the largest terminal-pair voltage (V). Returns (rating_dbm, failing_dbm,
    stresses): the highest level measured within the limit, the lowest one measured over it (None if
    none up to the ceiling, which makes the rating a lower bound), and every level's stress."""
    stresses = {}

    def within(power):
        stresses[power] = measure(power)
        return stresses[power] <= limit

    low = high = None
    if within(start):
        low = start
        while high is None:
            power = low + step
            if power > ceiling + 1e-9:
                check_rising(stresses)
                return low, None, stresses
            if within(power):
                low = power
            else:
                high = power
    else:
        high = start
        while low is None:
            power = high - step
            if power < floor - 1e-9:
                raise RatingError(f"stress over {limit:g} V at every level down to {high:g} dBm")
            if within(power):
                low = power
            else:
                high = power

    while high - low > resolution + 1e-9:
        middle = (low + high) / 2
        if within(middle):
            low = middle
        else:
            high = middle
    check_rising(stresses)
    return low, high, stresses


def check_rising(stresses):
    """The search assumes stress rising with power; a level that breaks this voids the bracket."""
    levels = sorted(stresses)
    for lower, upper in zip(levels, levels[1:]):
        if stresses[upper] < stresses[lower]:
            raise RatingError(f"stress falls from {stresses[lower]:.4f} V at {lower:g} dBm to "
                              f"{stresses[upper]:.4f} V at {upper:g} dBm")


def window(time, vectors, start, stop):
    keep = (time >= start) & (time <= stop)
    return {name: values[keep] for name, values in vectors.items()}


def stress_drift(time, vectors, length=compression.WINDOW_S):
    """Stress over the last window less that over the first window of the kept data (V)."""
    if time[-1] - time[0] < 2 * length:
        raise ValueError("kept data shorter than two windows")
    first = compression.stress(window(time, vectors, time[0], time[0] + length))[0]
    last = compression.stress(window(time, vectors, time[-1] - length, time[-1]))[0]
    return last - first


def level_record(state, power_dbm, time, vectors):
    """One level's stress, its drift and the transducer gains to both ports."""
    peak, device, pair = compression.stress(vectors)
    gain_tx, change = compression.level_gain(time, vectors["v(pant)"], vectors["v(tx)"])
    gain_rx, _ = compression.level_gain(time, vectors["v(pant)"], vectors["v(rx)"])
    return {"state": state, "level_dbm": power_dbm, "stress_v": peak, "device": device, "pair": pair,
            "drift_v": stress_drift(time, vectors), "gain_tx_db": gain_tx, "gain_rx_db": gain_rx,
            "change_db": change}


def check_settled(record):
    if abs(record["drift_v"]) > DRIFT_V:
        raise RatingError(f"{record['state']} {record['level_dbm']:g} dBm: stress drifts "
                          f"{record['drift_v']:+.4f} V over the kept 5 ns")
    if record["state"] == "tx" and not compression.settled(record["change_db"]):
        raise RatingError(f"tx {record['level_dbm']:g} dBm: gain drifts {record['change_db']:+.4f} dB")


def rating_of(levels, state, rating_dbm, failing_dbm):
    at = [record for record in levels if record["state"] == state and record["level_dbm"] == rating_dbm][0]
    return {"rating_dbm": rating_dbm, "failing_dbm": failing_dbm, "stress_v": at["stress_v"],
            "device": at["device"], "pair": at["pair"]}


def read_record(path):
    """A corner's ratings record; raises OSError if missing and ValueError on anything incomplete."""
    try:
        record = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a ratings record ({error})") from None
    try:
        corner = str(record["corner"])
        for state in STATES:
            rating = record["ratings"][state]
            for key in ("rating_dbm", "stress_v"):
                if not math.isfinite(float(rating[key])):
                    raise ValueError(f"{path}: {state} {key} not finite")
            if rating["failing_dbm"] is not None and not float(rating["failing_dbm"]) > float(rating["rating_dbm"]):
                raise ValueError(f"{path}: {state} failing level not above the rating")
        for level in record["levels"]:
            if set(level) != set(LEVEL_KEYS) or level["state"] not in STATES:
                raise ValueError(f"{path}: level entry with other keys: {sorted(level)}")
            for key in ("level_dbm", "stress_v", "gain_tx_db", "gain_rx_db"):
                if not math.isfinite(float(level[key])):
                    raise ValueError(f"{path}: level {key} not finite")
    except (KeyError, TypeError, IndexError) as error:
        raise ValueError(f"{path}: incomplete ratings record ({error!r})") from None
    if not corner:
        raise ValueError(f"{path}: no corner")
    return record


def summary(records):
    """Rating per state and corner, and the lowest per state with its corner."""
    if not records:
        raise ValueError("no ratings records")
    lines = []
    worst = {}
    for record in records:
        for state in STATES:
            rating = record["ratings"][state]
            bound = " (lower bound)" if rating["failing_dbm"] is None else ""
            lines.append(f"{record['corner']:<16} {state:<3} {rating['rating_dbm']:7.2f} dBm{bound}, "
                         f"{rating['stress_v']:.3f} V {rating['pair']} of {rating['device']}")
            if state not in worst or rating["rating_dbm"] < worst[state][0]:
                worst[state] = (rating["rating_dbm"], record["corner"])
    for state in STATES:
        lines.append(f"lowest {state}: {worst[state][0]:.2f} dBm at {worst[state][1]}")
    return lines, worst


def run_corner(folder, header, netlist):
    levels = []

    def measure(state, power_dbm):
        time, vectors = compression.simulate(power_dbm, folder, header, netlist, DECKS[state])
        record = level_record(state, power_dbm, time, vectors)
        print(f"level {state} {power_dbm:7.3f} dBm: stress {record['stress_v']:.4f} V, {record['pair']} of "
              f"{record['device']}, drift {record['drift_v']:+.4f} V; gain to tx {record['gain_tx_db']:.3f} dB, "
              f"to rx {record['gain_rx_db']:.3f} dB", flush=True)
        check_settled(record)
        levels.append(record)
        return record

    ratings = {}
    for state in STATES:
        rating, failing, _ = search(lambda power: measure(state, power)["stress_v"])
        ratings[state] = rating_of(levels, state, rating, failing)

    done = max(record["level_dbm"] for record in levels if record["state"] == "tx")
    stopped = None
    for power in GAIN_LEVELS_DBM:
        if power <= done:
            continue
        try:
            measure("tx", power)
        except compression.SimulationError:
            stopped = power
            print(f"level tx {power:g} dBm: the simulator stopped, see its log in this folder")
            break
    return ratings, levels, stopped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--summary", nargs="+", metavar="RECORD", help="print the ratings of these records")
    args = parser.parse_args(argv)
    if args.summary:
        lines, _ = summary([read_record(path) for path in args.summary])
        print("\n".join(lines))
        return 0

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stacked = compression.stack_devices(Path(netlist).read_text())
    if stacked != compression.STACK:
        raise ValueError(f"rfsw_arm has {stacked} devices, the stress probes name {compression.STACK}")
    ratings, levels, stopped = run_corner(folder, header, netlist)
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": float(os.environ["SIGNOFF_VDD"]),
              "temp": float(os.environ["SIGNOFF_TEMP"]), "netlist": netlist, "limit_v": LIMIT_V,
              "resolution_db": RESOLUTION_DB, "ratings": ratings, "levels": levels, "gain_stopped_dbm": stopped}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    read_record(folder / RECORD)
    for state in STATES:
        rating = ratings[state]
        print(f"rating {state}: {rating['rating_dbm']:g} dBm, {rating['stress_v']:.4f} V {rating['pair']} of "
              f"{rating['device']}; over {LIMIT_V:g} V at {rating['failing_dbm']} dBm")
    for state in STATES:
        print(f"rating_{state}_dbm = {ratings[state]['rating_dbm']:.3f}")
        print(f"rating_{state}_stress_v = {ratings[state]['stress_v']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"ratings failed: {error}")
        sys.exit(1)
