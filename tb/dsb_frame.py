#!/usr/bin/env python3
"""Mode errors, both-arms-on margin and recovery time of the dual-supply frame bench.

The variant's control table: an on arm's gates within 10% of VDD of the vgon node, an off arm's
gates within 10% of VDD of the vnn node, every channel node at 0 V, and in TX and RX the
sequencer seeing ready (its reset released) and arm_ok, so that vnn is below arm_ok's level; vnn
must also be below -0.35 V. Port levels and the margin are tb/frame.py's. After the run of arm changes the
requested state must come back: recovery_ns runs from the last request until the gate lines are
on the table for good.
"""
import argparse
import sys

import numpy as np

import frame
import wrdata
from frame import MeasureError

# the deck's tstart: the clock starts once the bias blocks are up
START_S = 1600e-9
# burst starts and the state each must find; the last one follows the run of arm changes
BURSTS = (
    (START_S + 40e-9, "pd"),
    (START_S + 110e-9, "rx"),
    (START_S + 236e-9, "tx"),
    (START_S + 1056e-9, "rx"),
)
# 0.7 ns for the matching network to settle, then 20 periods measured
TONE_WINDOW_S = (0.7e-9, 0.7e-9 + 20 / frame.TONE_HZ)
# the run of arm changes: requests from CHANGES_S on, the last at LAST_REQUEST_S
CHANGES_S = START_S + 240e-9
LAST_REQUEST_S = START_S + 640.2e-9
REQUEST = "v(sel_tx)"
VNN = "v(xdut.vnn)"
VGON = "v(xdut.vgon)"
ARM_OK = "v(xdut.xseq.arm_ok_sync)"
READY = "v(xdut.seq_rst_n)"
VNN_MAX = -0.35
DRIVER_GATES = {"tx": "v(xdut.gt)", "rx": "v(xdut.gr)"}


def columns_needed():
    names = ["time", frame.SUPPLY, frame.SOURCE, frame.BURST_GATE, REQUEST, VNN, VGON, ARM_OK, READY]
    for name, arm in frame.ARMS.items():
        names += [arm["port"], DRIVER_GATES[name]] + arm["gates"] + arm["nodes"]
    return names


def read_frame(path):
    """Named columns of the bench's wrdata file, with time strictly increasing."""
    try:
        return wrdata.transient_columns(path, columns_needed())
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None


def bias_error(columns, state, mask, nodes=None):
    """Worst distance of a gate or channel node from the variant's table, in units of VDD, at
    each sample of the mask; nodes "drivers" judges the driver lines alone."""
    vdd = columns[frame.SUPPLY][mask]
    vnn = columns[VNN][mask]
    vgon = columns[VGON][mask]
    errors = []
    for name, arm in frame.ARMS.items():
        if nodes == "drivers":
            gates = np.array([columns[DRIVER_GATES[name]][mask]])
            channels = np.zeros((1, len(vdd)))
        else:
            gates = np.array([columns[node][mask] for node in arm["gates"] + [DRIVER_GATES[name]]])
            channels = np.array([columns[node][mask] for node in arm["nodes"]])
        level = vgon if name in frame.ON[state] else vnn
        errors.append(np.maximum(np.abs(gates - level).max(axis=0), np.abs(channels).max(axis=0)))
    return np.maximum(*errors) / vdd


def controls_low(columns, mask):
    """Names of ready and arm_ok where the sequencer sees either low in the mask."""
    vdd = columns[frame.SUPPLY][mask]
    return [name for name, node in (("ready", READY), ("arm_ok", ARM_OK))
            if np.any(columns[node][mask] < 0.5 * vdd)]


def state_check(columns, start, state):
    """Port levels, the bias error and the highest vnn of one settled state, and its faults."""
    level = frame.port_levels(columns, start, TONE_WINDOW_S)
    before = frame.bias_window(columns, start)
    bias = float(bias_error(columns, state, before).max())
    vnn_high = float(columns[VNN][before].max())
    faults = frame.level_faults(level, state)
    if bias > frame.BIAS_TOLERANCE:
        faults.append(f"bias {bias:.3f} of VDD off the table")
    if not vnn_high < VNN_MAX:
        faults.append(f"vnn at {vnn_high:.3f} V, not below {VNN_MAX} V")
    # an arm may be on only while the sequencer sees both; with both arms off they are free
    if frame.ON[state]:
        faults += [f"{name} low as the sequencer sees it" for name in controls_low(columns, before)]
    return level, bias, vnn_high, faults


def last_request(columns):
    """Time of the request signal's last crossing of its mid level, which must be the deck's."""
    time, request = columns["time"], columns[REQUEST]
    mid = 0.5 * columns[frame.SUPPLY][-1]
    high = request > mid
    moves = np.nonzero(high[:-1] != high[1:])[0]
    if len(moves) == 0:
        raise MeasureError("the request never changes")
    k = moves[-1]
    when = time[k] + (mid - request[k]) * (time[k + 1] - time[k]) / (request[k + 1] - request[k])
    if abs(when - LAST_REQUEST_S - 25e-12) > frame.EDGE_TOLERANCE_S:
        raise MeasureError(f"last request at {when * 1e9:.2f} ns, not the deck's {LAST_REQUEST_S * 1e9:g} ns")
    return when, "tx" if high[k + 1] else "rx"


def recovery(columns, until):
    """Time from the last request until the requested state's driver lines are on the table for
    good (up to until), with arm_ok and ready seen high and vnn below -0.35 V; None if never."""
    when, state = last_request(columns)
    time = columns["time"]
    after = (time >= when) & (time <= until)
    error = bias_error(columns, state, after, nodes="drivers")
    vdd = columns[frame.SUPPLY][after]
    good = ((error <= frame.BIAS_TOLERANCE) & (columns[VNN][after] < VNN_MAX)
            & (columns[ARM_OK][after] > 0.5 * vdd) & (columns[READY][after] > 0.5 * vdd))
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    settled = time[after][0] if len(bad) == 0 else time[after][bad[-1] + 1]
    return settled - when


def measure(columns, bursts=BURSTS):
    """mode_errors, margin_mv, recovery (s, or None) and a line for each state."""
    frame.check_bursts(columns, bursts)
    lines = []
    errors = 0
    for start, state in bursts:
        level, bias, vnn_high, faults = state_check(columns, start, state)
        errors += bool(faults)
        lines.append(f"state at {start * 1e9:g} ns, {state}: tx {level['tx']:.2f} dB, rx {level['rx']:.2f} dB, "
                     f"bias error {bias:.4f} of VDD, vnn up to {vnn_high:.3f} V"
                     + (", " + "; ".join(faults) if faults else ""))
    least, when = frame.margin(columns)
    time = columns["time"]
    changes = (time >= CHANGES_S) & (time <= bursts[-1][0])
    if not np.any(changes):
        raise MeasureError("no samples after the arm changes start")
    k = int(np.argmax(np.where(changes, columns[VNN], -np.inf)))
    arm_ok_cleared = bool(np.any(columns[ARM_OK][changes] < 0.5 * columns[frame.SUPPLY][changes]))
    lines.append(f"least margin at {when * 1e9:.3f} ns; after the changes start vnn peaks at "
                 f"{columns[VNN][k]:.3f} V ({time[k] * 1e9:.1f} ns), vgon falls to "
                 f"{columns[VGON][changes].min():.3f} V, arm_ok "
                 + ("clears" if arm_ok_cleared else "never clears"))
    recovered = recovery(columns, bursts[-1][0])
    if recovered is None:
        lines.append(f"the requested state is not back by {bursts[-1][0] * 1e9:g} ns")
    return errors, 1000 * least, recovered, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/frame.data)")
    args = parser.parse_args(argv)
    path = wrdata.run_file(args.data, "frame.data", parser)
    try:
        errors, margin_mv, recovered, lines = measure(read_frame(path))
    except MeasureError as error:
        print(f"dsb_frame: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"* {line}")
    print(f"mode_errors = {errors}")
    # to 0.1 uV: the margin can sit a fraction of a microvolt under 0 mV in the first
    # picoseconds of the bench's start, and to 0.01 mV that printed as -0.00, which reads as met
    print(f"margin_mv = {margin_mv:.4f}")
    if recovered is not None:
        print(f"recovery_ns = {recovered * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
