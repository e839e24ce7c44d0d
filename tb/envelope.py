#!/usr/bin/env python3
"""Tone envelope of a wake bench and its settling time to within 0.2 dB of the final value."""
import argparse
import sys

import numpy as np

import wrdata

TONE_HZ = 28e9
MIN_SAMPLES_PER_PERIOD = 8
TOLERANCE_DB = 0.2
FINAL_WINDOW_S = 10e-9


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of the wake bench's wrdata file: time, the port, the wake edge."""
    try:
        names, rows = wrdata.read(path, "time")
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None
    if len(rows) < 2 or len(names) < 3:
        raise MeasureError(f"{path}: expected time, port and edge columns under a name line")
    return {name: rows[:, index] for index, name in enumerate(names)}, names


def falling_edge(time, signal):
    """Time of the one falling crossing of the signal's mid level."""
    mid = 0.5 * (signal.max() + signal.min())
    if signal.max() - signal.min() < 0.1:
        raise MeasureError("edge signal does not switch")
    above = signal > mid
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) != 1:
        raise MeasureError(f"expected one falling edge, found {len(falls)}")
    k = falls[0]
    return time[k] + (mid - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def envelope(time, signal, frequency=TONE_HZ):
    """Tone amplitude per carrier period: I/Q fitted together with each period's offset and slope."""
    period = 1.0 / frequency
    if np.any(np.diff(time) <= 0):
        keep = np.concatenate(([True], np.diff(time) > 0))
        time, signal = time[keep], signal[keep]
    if len(time) < 2 or time[-1] - time[0] < 4 * period:
        raise MeasureError("record shorter than four carrier periods")
    count = int((time[-1] - time[0]) / period)
    centres = time[0] + (np.arange(count) + 0.5) * period
    index = np.floor((time - time[0]) / period).astype(int)
    use = index < count
    index, time, signal = index[use], time[use], signal[use]
    if np.bincount(index, minlength=count).min() < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(f"fewer than {MIN_SAMPLES_PER_PERIOD} samples in a carrier period")

    # least squares on the simulator's own points, one period at a time: the error control
    # bunches its steps in phase with the tone, so interpolating between them loses a
    # step-dependent part of the amplitude
    phase = 2 * np.pi * frequency * time
    basis = np.stack((np.cos(phase), np.sin(phase), np.ones_like(time), (time - centres[index]) / period))
    normal = np.empty((count, 4, 4))
    right = np.empty((count, 4, 1))
    for a in range(4):
        right[:, a, 0] = np.bincount(index, basis[a] * signal, minlength=count)
        for b in range(a, 4):
            normal[:, a, b] = normal[:, b, a] = np.bincount(index, basis[a] * basis[b], minlength=count)
    coefficients = np.linalg.solve(normal, right)[:, :, 0]
    return centres, np.hypot(coefficients[:, 0], coefficients[:, 1])


def settling_time(centres, amplitude, edge, tolerance_db=TOLERANCE_DB, final_window=FINAL_WINDOW_S):
    """Time from the edge to the last moment the envelope is off its final value by more than the tolerance."""
    final_start = centres[-1] - final_window
    if final_start <= edge:
        raise MeasureError("final window starts before the edge")
    tail = amplitude[centres >= final_start]
    final = tail.mean()
    if not final > 0:
        raise MeasureError("no tone in the final window")
    tail_db = 20 * np.log10(np.maximum(tail, 1e-30) / final)
    if np.max(np.abs(tail_db)) > 0.5 * tolerance_db:
        raise MeasureError(f"final value not settled: {np.max(np.abs(tail_db)):.3f} dB spread in the last "
                           f"{final_window * 1e9:g} ns")
    after = centres > edge
    error_db = np.abs(20 * np.log10(np.maximum(amplitude[after], 1e-30) / final))
    bad = np.nonzero(error_db > tolerance_db)[0]
    if len(bad) == 0:
        return 0.0, final
    k = bad[-1]
    times = centres[after]
    if k + 1 >= len(times):
        raise MeasureError("envelope still outside the tolerance at the end")
    fraction = (error_db[k] - tolerance_db) / (error_db[k] - error_db[k + 1])
    return times[k] + fraction * (times[k + 1] - times[k]) - edge, final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/wake.data)")
    parser.add_argument("--frequency", type=float, default=TONE_HZ)
    parser.add_argument("--min-final-mv", type=float, default=0.0,
                        help="least final amplitude: a state that never passes the tone settles too")
    args = parser.parse_args(argv)
    path = wrdata.run_file(args.data, "wake.data", parser)
    try:
        columns, names = read_wrdata(path)
        time, port, edge_signal = (columns[name] for name in names[:3])
        edge = falling_edge(time, edge_signal)
        after = time >= edge
        centres, amplitude = envelope(time[after], port[after], args.frequency)
        wake, final = settling_time(centres, amplitude, edge)
        if final * 1e3 < args.min_final_mv:
            raise MeasureError(f"final amplitude {final * 1e3:.3f} mV, under {args.min_final_mv:g} mV: "
                               "the woken arm does not pass the tone")
    except MeasureError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1
    print(f"* {names[1]} final amplitude {final * 1e3:.3f} mV, wake edge at {edge * 1e9:.3f} ns")
    print(f"wake_ns = {wake * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
