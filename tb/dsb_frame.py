#!/usr/bin/env python3
"""Mode errors and both-arms-on margin of the dual-supply frame bench.

The variant's control table: an on arm's gates within 10% of VDD of the vgon node, an off arm's
gates within 10% of VDD of the vnn node with vnn below -0.35 V, every channel node at 0 V. Port
levels, burst timing and the margin are tb/frame.py's.
"""
import argparse
import sys

import numpy as np

import frame
import wrdata
from frame import MeasureError

# burst starts and the state each must find; the last one follows 1.5 us of arm changes
BURSTS = frame.BURSTS + ((2296e-9, "rx"),)
VNN = "v(xdut.vnn)"
VGON = "v(xdut.vgon)"
VNN_MAX = -0.35
DRIVER_GATES = {"tx": "v(xdut.gt)", "rx": "v(xdut.gr)"}


def columns_needed():
    names = ["time", frame.SUPPLY, frame.SOURCE, frame.BURST_GATE, VNN, VGON]
    for name, arm in frame.ARMS.items():
        names += [arm["port"], DRIVER_GATES[name]] + arm["gates"] + arm["nodes"]
    return names


def read_frame(path):
    """Named columns of the bench's wrdata file, with time strictly increasing."""
    try:
        return wrdata.transient_columns(path, columns_needed())
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None


def bias_error(columns, state, mask):
    """Worst distance of a gate or channel node from the variant's table, in units of VDD."""
    vdd = columns[frame.SUPPLY][mask]
    vnn = columns[VNN][mask]
    vgon = columns[VGON][mask]
    errors = []
    for name, arm in frame.ARMS.items():
        gates = np.array([columns[node][mask] for node in arm["gates"] + [DRIVER_GATES[name]]])
        channels = np.array([columns[node][mask] for node in arm["nodes"]])
        level = vgon if name in frame.ON[state] else vnn
        errors.append(np.maximum(np.abs(gates - level).max(axis=0), np.abs(channels).max(axis=0)))
    return float(np.max(np.maximum(*errors) / vdd))


def state_check(columns, start, state):
    """Port levels, the bias error and the highest vnn of one settled state."""
    level = frame.port_levels(columns, start)
    before = frame.bias_window(columns, start)
    bias = bias_error(columns, state, before)
    vnn_high = float(columns[VNN][before].max())
    faults = frame.level_faults(level, state)
    if bias > frame.BIAS_TOLERANCE:
        faults.append(f"bias {bias:.3f} of VDD off the table")
    if not vnn_high < VNN_MAX:
        faults.append(f"vnn at {vnn_high:.3f} V, not below {VNN_MAX} V")
    return level, bias, vnn_high, faults


def measure(columns, bursts=BURSTS):
    """mode_errors, margin_mv and a line for each state."""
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
    k = int(np.argmax(columns[VNN]))
    lines.append(f"least margin at {when * 1e9:.3f} ns; vnn highest {columns[VNN][k]:.3f} V "
                 f"at {columns['time'][k] * 1e9:.1f} ns")
    return errors, 1000 * least, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/frame.data)")
    args = parser.parse_args(argv)
    path = wrdata.run_file(args.data, "frame.data", parser)
    try:
        errors, margin_mv, lines = measure(read_frame(path))
    except MeasureError as error:
        print(f"dsb_frame: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"* {line}")
    print(f"mode_errors = {errors}")
    print(f"margin_mv = {margin_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
