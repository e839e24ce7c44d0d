#!/usr/bin/env python3
"""Mode errors and both-arms-on margin of the frame bench."""
import argparse
import sys

import numpy as np

import wrdata

TONE_HZ = 28e9
SELECTED_MIN_DB = -3.0
ISOLATION_DB = 18.0
BIAS_TOLERANCE = 0.1
EDGE_TOLERANCE_S = 0.1e-9

# burst starts and the state each must find: the last 1 ns of the 2 ns burst (28 whole periods)
# is measured, and the bias over the 1 ns before the burst
BURSTS = (
    (46e-9, "pd"),
    (106e-9, "tx"),
    (166e-9, "rx"),
    (226e-9, "tx"),
    (296e-9, "tx"),
    (356e-9, "pd"),
    (436e-9, "rx"),
    (496e-9, "tx"),
)
TONE_WINDOW_S = (1e-9, 2e-9)
BIAS_WINDOW_S = (-1e-9, 0.0)

# device k has gate gates[k] between channel nodes nodes[k] and nodes[k + 1]
ARMS = {
    "tx": {
        "port": "v(tx)",
        "driver_gate": "v(xdut.gt)",
        "driver_channel": "v(xdut.ct)",
        "gates": ["v(xdut.xrf.xcore.xtx.g1)", "v(xdut.xrf.xcore.xtx.g2)", "v(xdut.xrf.xcore.xtx.g3)"],
        "nodes": ["v(xdut.xrf.dt)", "v(xdut.xrf.xcore.xtx.n1)", "v(xdut.xrf.xcore.xtx.n2)", "v(xdut.xrf.st)"],
    },
    "rx": {
        "port": "v(rx)",
        "driver_gate": "v(xdut.gr)",
        "driver_channel": "v(xdut.cr)",
        "gates": ["v(xdut.xrf.xcore.xrx.g1)", "v(xdut.xrf.xcore.xrx.g2)", "v(xdut.xrf.xcore.xrx.g3)"],
        "nodes": ["v(xdut.xrf.dr)", "v(xdut.xrf.xcore.xrx.n1)", "v(xdut.xrf.xcore.xrx.n2)", "v(xdut.xrf.sr)"],
    },
}
SUPPLY = "v(vdd)"
SOURCE = "v(tone)"
BURST_GATE = "v(gate)"

# arms on in each state
ON = {"pd": (), "tx": ("tx",), "rx": ("rx",)}


class MeasureError(Exception):
    pass


def columns_needed():
    names = ["time", SUPPLY, SOURCE, BURST_GATE]
    for arm in ARMS.values():
        names += [arm["port"], arm["driver_gate"], arm["driver_channel"]] + arm["gates"] + arm["nodes"]
    return names


def read_frame(path):
    """Named columns of the frame bench's wrdata file, with time strictly increasing."""
    try:
        return wrdata.transient_columns(path, columns_needed())
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None


def offness(columns, arm):
    """Least (channel - gate) over the arm's devices, a channel being the lower of drain and source."""
    gates, nodes = ARMS[arm]["gates"], ARMS[arm]["nodes"]
    per_device = [np.minimum(columns[nodes[k]], columns[nodes[k + 1]]) - columns[gates[k]]
                  for k in range(len(gates))]
    return np.min(per_device, axis=0)


def margin(columns):
    """Least over time of the larger offness of the two arms, and when it occurs."""
    both = np.maximum(offness(columns, "tx"), offness(columns, "rx"))
    k = int(np.argmin(both))
    return float(both[k]), float(columns["time"][k])


def bias_error(columns, state, mask):
    """Worst distance of a gate or channel node from the control table, in units of VDD."""
    vdd = columns[SUPPLY][mask]
    errors = []
    for name, arm in ARMS.items():
        gates = np.array([columns[node][mask] for node in arm["gates"] + [arm["driver_gate"]]])
        channels = np.array([columns[node][mask] for node in arm["nodes"] + [arm["driver_channel"]]])
        if name in ON[state]:
            errors.append(np.maximum(vdd - gates.min(axis=0), channels.max(axis=0)))
        else:
            errors.append(np.maximum(gates.max(axis=0), vdd - channels.min(axis=0)))
    return float(np.max(np.maximum(*errors) / vdd))


def tone_amplitude(time, signal, start, stop, frequency=TONE_HZ):
    """Amplitude at the tone frequency by I/Q over [start, stop], a whole number of periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError("tone window is not a whole number of periods")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"tone window {start * 1e9:g}-{stop * 1e9:g} ns outside the record")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 4 * round(periods):
        raise MeasureError(f"fewer than 4 points a period in {start * 1e9:g}-{stop * 1e9:g} ns")

    # least squares on the simulator's own points: the error control bunches its steps in phase
    # with the tone, so interpolating or integrating between them loses a varying part of it
    t = time[inside]
    phase = 2 * np.pi * frequency * t
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(t)))
    coefficients = np.linalg.lstsq(basis, signal[inside], rcond=None)[0]
    return float(np.hypot(coefficients[0], coefficients[1]))


def rising_edges(time, signal):
    """Times of the signal's rising crossings of its mid level."""
    if signal.max() - signal.min() < 0.5:
        raise MeasureError("burst gate does not switch")
    mid = 0.5 * (signal.max() + signal.min())
    above = signal > mid
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    return time[rises] + (mid - signal[rises]) * (time[rises + 1] - time[rises]) / (signal[rises + 1] - signal[rises])


def check_bursts(columns, bursts=BURSTS):
    """The deck's bursts must start where the table says (mid level 25 ps after the start)."""
    edges = rising_edges(columns["time"], columns[BURST_GATE])
    starts = np.array([start for start, _ in bursts])
    if len(edges) != len(starts) or np.max(np.abs(edges - starts - 25e-12)) > EDGE_TOLERANCE_S:
        raise MeasureError("burst gate edges at " + " ".join(f"{t * 1e9:.2f}" for t in edges)
                           + " ns do not match the burst table")


def port_levels(columns, start, tone_window=TONE_WINDOW_S):
    """Level at each port against the incident tone over a burst's window, in dB."""
    time = columns["time"]
    window = (start + tone_window[0], start + tone_window[1])
    # incident wave: half the 50 ohm source's open-circuit tone
    incident = 0.5 * tone_amplitude(time, columns[SOURCE], *window)
    if not incident > 0:
        raise MeasureError(f"no incident tone in the burst at {start * 1e9:g} ns")
    level = {}
    for name, arm in ARMS.items():
        amplitude = tone_amplitude(time, columns[arm["port"]], *window)
        level[name] = 20 * np.log10(max(amplitude, 1e-30) / incident)
    return level


def bias_window(columns, start):
    """Samples of the window before a burst, where the bias is judged."""
    time = columns["time"]
    before = (time >= start + BIAS_WINDOW_S[0]) & (time <= start + BIAS_WINDOW_S[1])
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"no bias samples before the burst at {start * 1e9:g} ns")
    return before


def level_faults(level, state):
    """Selected port's loss and the other port's isolation against the state's limits."""
    faults = []
    if state == "pd":
        faults += [f"{name} {level[name]:.2f} dB" for name in ARMS if level[name] > -ISOLATION_DB]
    else:
        other = "rx" if state == "tx" else "tx"
        if level[state] < SELECTED_MIN_DB:
            faults.append(f"{state} {level[state]:.2f} dB")
        if level[other] - level[state] > -ISOLATION_DB:
            faults.append(f"{other} only {level[state] - level[other]:.2f} dB below {state}")
    return faults


def state_check(columns, start, state):
    """Port levels against the incident tone and the bias error of one settled state."""
    level = port_levels(columns, start)
    bias = bias_error(columns, state, bias_window(columns, start))
    faults = level_faults(level, state)
    if bias > BIAS_TOLERANCE:
        faults.append(f"bias {bias:.3f} of VDD off the table")
    return level, bias, faults


def measure(columns, bursts=BURSTS):
    """mode_errors, margin_mv and a line for each state."""
    check_bursts(columns, bursts)
    lines = []
    errors = 0
    for start, state in bursts:
        level, bias, faults = state_check(columns, start, state)
        errors += bool(faults)
        lines.append(f"state at {start * 1e9:g} ns, {state}: tx {level['tx']:.2f} dB, rx {level['rx']:.2f} dB, "
                     f"bias error {bias:.4f} of VDD" + (", " + "; ".join(faults) if faults else ""))
    least, when = margin(columns)
    lines.append(f"least margin at {when * 1e9:.3f} ns")
    return errors, 1000 * least, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/frame.data)")
    args = parser.parse_args(argv)
    path = wrdata.run_file(args.data, "frame.data", parser)
    try:
        errors, margin_mv, lines = measure(read_frame(path))
    except MeasureError as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"* {line}")
    print(f"mode_errors = {errors}")
    print(f"margin_mv = {margin_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
