#!/usr/bin/env python3
"""Supply current of the dual-supply idd bench, TX and power-down, with the generator regulating.

Between pump bursts the supply gives a steady current and vnn drifts up with the leakage into
it; each burst takes a supply charge and pulls vnn back down. Over whole regulation cycles vnn
comes back to the same level, so the bursts' rate is the drift rate divided by the fall of vnn
per burst, and the average current is

    I = I_between + (supply charge of a burst per volt of vnn it pumps) x (drift rate of vnn),

the charge per burst times the burst rate, with the reservoir's capacitance cancelled. The charge
per volt is the pump's at the run's corner: it comes from the burst that the active state's arm
changes start just before its clock stop, and serves both states (a power-down entry may not lift
vnn past the detector's trip). The steady current and the drift come from each state's quiet time,
after any burst of its own. The figures stand only if the gate lines sit on the variant's table
at the end of each state.
"""
import argparse
import sys

import numpy as np

import wrdata

SUPPLY_CURRENT = "vdd#branch"
COLUMNS = ("time", SUPPLY_CURRENT, "v(vdd)", "v(idle)", "v(xdut.vnn)", "v(xdut.vgon)",
           "v(xdut.gt)", "v(xdut.gr)", "v(xdut.xnvg.pump_en)")

# the deck's states: clock stop, end of the state, from its tstart; the burst's window
# starts SETTLE_S after the stop, and the quiet window QUIET_GAP_S after the burst's pump_en
# falls, at most the last QUIET_S
START_S = 1600e-9
STATES = (("active", START_S + 110.2e-9, START_S + 2500e-9), ("pd", START_S + 2530.2e-9, START_S + 4130e-9))
SETTLE_S = 5e-9
BURST_TAIL_S = 20e-9
QUIET_GAP_S = 50e-9
MIN_QUIET_S = 500e-9
QUIET_S = 1e-6
# vgon still recovering from a turn-on's dip would count its reservoir's charge as steady current
VGON_DRIFT_MAX_V_PER_S = 2e3
MIN_BURST_V = 1e-3
# a drift of vnn downwards beyond this means no steady state between bursts
DRIFT_TOLERANCE_V_PER_S = 1.0
TABLE_TOLERANCE = 0.1
VNN_MAX = -0.35


class MeasureError(Exception):
    pass


def read_idd(path):
    """Named columns of the bench's wrdata file, with time strictly increasing."""
    try:
        return wrdata.transient_columns(path, COLUMNS)
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None


def window(columns, start, stop):
    time = columns["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start * 1e9:g}-{stop * 1e9:g} ns outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples in {start * 1e9:g}-{stop * 1e9:g} ns")
    return inside


def at(columns, name, when):
    return float(np.interp(when, columns["time"], columns[name]))


def charge(columns, start, stop):
    """Charge the supply gives over [start, stop], positive (ngspice's branch current is negative)."""
    inside = window(columns, start, stop)
    time = columns["time"][inside]
    current = -columns[SUPPLY_CURRENT][inside]
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))


def burst_end(columns, start, stop, needed=True):
    """Time of the last fall of pump_en through its mid level in [start, stop]; None if there is
    none and none is needed."""
    inside = window(columns, start, stop)
    time = columns["time"][inside]
    enable = columns["v(xdut.xnvg.pump_en)"][inside]
    mid = 0.5 * at(columns, "v(vdd)", start)
    high = enable > mid
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falls) == 0:
        if high[-1]:
            raise MeasureError(f"pump burst still running at {stop * 1e9:g} ns")
        if needed:
            raise MeasureError(f"no pump burst ends in {start * 1e9:g}-{stop * 1e9:g} ns")
        return None
    k = falls[-1]
    if high[-1]:
        raise MeasureError(f"pump burst still running at {stop * 1e9:g} ns")
    return time[k] + (mid - enable[k]) * (time[k + 1] - time[k]) / (enable[k + 1] - enable[k])


def table_error(columns, state, when):
    """Faults of the gate lines against the variant's table at one instant."""
    vdd = at(columns, "v(vdd)", when)
    vnn = at(columns, "v(xdut.vnn)", when)
    vgon = at(columns, "v(xdut.vgon)", when)
    gt = at(columns, "v(xdut.gt)", when)
    gr = at(columns, "v(xdut.gr)", when)
    expected = {"active": (vgon, vnn), "pd": (vnn, vnn)}[state]
    faults = []
    for name, value, level in (("gt", gt, expected[0]), ("gr", gr, expected[1])):
        if abs(value - level) > TABLE_TOLERANCE * vdd:
            faults.append(f"{name} at {value:.3f} V, {level:.3f} V expected")
    if not vnn < VNN_MAX:
        faults.append(f"vnn at {vnn:.3f} V")
    if state == "pd" and abs(at(columns, "v(idle)", when) - vdd) > TABLE_TOLERANCE * vdd:
        faults.append("idle low")
    return faults


def state_current(columns, state, stop_clock, end, per_volt=None):
    """Average supply current of one state over whole regulation cycles, the charge per volt
    pumped, and a note. Without per_volt the state's own burst gives it (and must exist)."""
    faults = table_error(columns, state, end)
    if faults:
        raise MeasureError(f"{state}: controls off the table at {end * 1e9:g} ns: " + "; ".join(faults))
    burst_start = stop_clock + SETTLE_S
    last = burst_end(columns, burst_start, end, needed=per_volt is None)
    burst_stop = burst_start if last is None else last + BURST_TAIL_S
    quiet_start = burst_stop if last is None else burst_stop + QUIET_GAP_S
    quiet_start = max(quiet_start, end - QUIET_S)
    if end - quiet_start < MIN_QUIET_S:
        raise MeasureError(f"{state}: quiet window {(end - quiet_start) * 1e9:.0f} ns, "
                           f"{MIN_QUIET_S * 1e9:g} ns needed")

    quiet = window(columns, quiet_start, end)
    steady = charge(columns, quiet_start, end) / (end - quiet_start)
    drift = np.polyfit(columns["time"][quiet], columns["v(xdut.vnn)"][quiet], 1)[0]
    if drift < -DRIFT_TOLERANCE_V_PER_S:
        raise MeasureError(f"{state}: vnn falls by {-drift * 1e-6:.3g} V/us between bursts")
    drift = max(drift, 0.0)
    vgon_drift = np.polyfit(columns["time"][quiet], columns["v(xdut.vgon)"][quiet], 1)[0]
    if abs(vgon_drift) > VGON_DRIFT_MAX_V_PER_S:
        raise MeasureError(f"{state}: vgon moves by {vgon_drift * 1e-6 * 1e3:.2f} mV/us in the quiet window")

    source = "its own burst"
    if per_volt is None:
        pumped = at(columns, "v(xdut.vnn)", burst_start) - at(columns, "v(xdut.vnn)", burst_stop)
        if pumped < MIN_BURST_V:
            raise MeasureError(f"{state}: the burst moves vnn by {pumped * 1e3:.2f} mV")
        extra = charge(columns, burst_start, burst_stop) - steady * (burst_stop - burst_start)
        per_volt = extra / pumped
        source = f"burst {burst_start * 1e9:.0f}-{burst_stop * 1e9:.0f} ns"
    else:
        source = "the active state's burst"
    average = steady + per_volt * drift
    note = (f"{state}: {steady * 1e6:.4f} uA between bursts (from {quiet_start * 1e9:.0f} ns), "
            f"{per_volt * 1e12:.1f} pC a volt pumped ({source}), "
            f"vnn drift {drift * 1e-6 * 1e3:.4f} mV/us")
    return average, per_volt, note


def measure(columns):
    """(state, average current, note) of each state; the first state's burst gives the charge
    per volt for all."""
    results, per_volt = [], None
    for name, stop, end in STATES:
        average, per_volt, note = state_current(columns, name, stop, end, per_volt)
        results.append((name, average, note))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/idd.data)")
    args = parser.parse_args(argv)
    path = wrdata.run_file(args.data, "idd.data", parser)
    try:
        columns = read_idd(path)
        results = measure(columns)
    except MeasureError as error:
        print(f"dsb_idd: {error}", file=sys.stderr)
        return 1
    for name, average, note in results:
        print(f"* {note}")
    for name, average, note in results:
        print(f"{name}_ua = {average * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
