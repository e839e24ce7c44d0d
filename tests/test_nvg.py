import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import frame  # noqa: E402
import nvg  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
RAMP = 1e-6
REQUEST = 2.0052e-6
CHANGE = 7.0052e-6
PERIOD = 0.2e-6   # regulation cycle
HYSTERESIS = 0.02
DROOP = 0.03


def step(time, at, width=50e-12):
    return np.clip((time - at) / width, 0, 1)


def nvg_columns():
    """One ramp's run: vnn_ok glitches high early in the ramp, rises for good at 2.0 us, ready 30 ns
    later; vnn pumped to -0.55 V by 2.5 us, a sawtooth of 20 mV from 3 to 6.9 us (pump_en rising at
    each cycle's start), a 30 mV droop at the change that decays in 0.2 us; vgon peaks at 1.21 V at
    1.1 us."""
    time = np.unique(np.concatenate((np.arange(0, 8.1e-6, 1e-9), [REQUEST, CHANGE])))
    vdd = VDD * np.clip(time / RAMP, 0, 1)
    logic = lambda rises: vdd * sum(step(time, a) - step(time, b) for a, b in rises)
    vnn = -0.55 * np.clip((time - 1e-6) / 1.5e-6, 0, 1)
    phase = np.clip(time - 3e-6, 0, None) % PERIOD / PERIOD
    cycling = (time >= 3e-6) & (time < 6.9e-6)
    saw = np.where(cycling, HYSTERESIS * (phase - 0.5), 0.0)
    vnn = vnn + saw + DROOP * np.exp(-np.clip(time - CHANGE, 0, None) / 0.2e-6) * (time >= CHANGE)
    enable = np.where(cycling & (phase < 0.1), VDD, 0.0) + np.where(time < 2.5e-6, vdd, 0.0)
    vgon = np.minimum(vdd, 1.18) + 0.03 * np.exp(-((time - 1.1e-6) / 20e-9) ** 2)
    columns = {"time": time, "v(vdd)": vdd,
               "v(vnn_ok)": logic([(0.2e-6, 0.3e-6), (2.0e-6, 9e-6)]),
               "v(xdut.ready)": logic([(2.03e-6, 9e-6)]),
               "v(sel_tx)": logic([(0, REQUEST), (CHANGE, 9e-6)]),
               nvg.VNN: vnn, nvg.VGON: vgon, "v(xdut.xnvg.pump_en)": enable}
    # arms: channels at 0 V; TX on until the request, RX on after it; off gates at vnn
    tx_on = (time >= 2.06e-6) & (time < REQUEST + 10e-9)
    rx_on = time >= REQUEST + 20e-9
    for name, on in (("tx", tx_on), ("rx", rx_on)):
        arm = frame.ARMS[name]
        for node in arm["nodes"]:
            columns[node] = np.zeros_like(time)
        for node in arm["gates"]:
            columns[node] = np.where(on, 1.18, vnn)
    columns["v(xdut.gt)"] = columns[frame.ARMS["tx"]["gates"][0]]
    columns["v(xdut.gr)"] = columns[frame.ARMS["rx"]["gates"][0]]
    return columns


def test_known_figures():
    figures, notes = nvg.measure(nvg_columns())
    assert figures["startup_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(2.03, abs=1e-3)
    assert figures["vgon_max_v"] == pytest.approx(1.21, abs=1e-3)
    assert figures["vnn_v"] == pytest.approx(-0.55, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(1e3 * HYSTERESIS, rel=0.02)
    assert figures["droop_mv"] == pytest.approx(1e3 * DROOP, rel=0.05)
    # both gates at 0 V over 0 V channels at the ramp's start
    assert figures["margin_mv"] == pytest.approx(0.0, abs=1e-6)
    # rises of pump_en at 4.6 to 6.8 us in the window 4.5052-6.8052 us
    assert "11 regulation cycles" in notes[2]


def test_margin_sign_and_window():
    # both arms on for 5 ns during the request: margin -0.5 V; the same after the window is not seen
    columns = nvg_columns()
    time = columns["time"]
    for when, counted in ((REQUEST + 100e-9, True), (REQUEST + 1e-6, False)):
        shifted = {name: values.copy() for name, values in columns.items()}
        both = (time >= when) & (time < when + 5e-9)
        for name in ("tx", "rx"):
            for node in frame.ARMS[name]["gates"]:
                shifted[node] = np.where(both, 0.5, shifted[node])
        margin = nvg.measure(shifted)[0]["margin_mv"]
        assert margin == pytest.approx(-500.0 if counted else 0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_ripple_whole_cycles_takes_the_largest(first, second):
    columns = nvg_columns()
    time = columns["time"]
    # two spikes at the same phase of the sawtooth (+5 mV), in whole cycles from 3.6 us
    for at, height in ((3.75e-6, first), (4.15e-6, second)):
        columns[nvg.VNN] = columns[nvg.VNN] + height * ((time >= at) & (time < at + 10e-9))
    level, peak_to_peak, cycles = nvg.ripple(columns, 3.5052e-6, 5.0052e-6)
    assert peak_to_peak == pytest.approx(0.04 + 0.005 + HYSTERESIS / 2, abs=1.5e-3)
    assert cycles == 7


def test_ripple_needs_whole_cycles():
    columns = nvg_columns()
    columns["v(xdut.xnvg.pump_en)"] = np.where(columns["time"] > 4.65e-6, 0.0, columns["v(xdut.xnvg.pump_en)"])
    with pytest.raises(nvg.MeasureError):
        nvg.measure(columns)


def test_droop_sign():
    # vnn falling at the change is no droop: a negative figure
    columns = nvg_columns()
    time = columns["time"]
    columns[nvg.VNN] = columns[nvg.VNN] - 2 * DROOP * np.exp(-np.clip(time - CHANGE, 0, None) / 0.2e-6) * (time >= CHANGE)
    assert nvg.measure(columns)[0]["droop_mv"] < 0


def test_vnn_ok_low_at_the_settled_window_fails():
    columns = nvg_columns()
    columns["v(vnn_ok)"] = np.where(columns["time"] > 4.4e-6, 0.0, columns["v(vnn_ok)"])
    with pytest.raises(nvg.MeasureError):
        nvg.measure(columns)


def test_swapped_request_edges_fail():
    # sel_tx asking RX first and TX after: two rising edges, which the bench never makes
    columns = nvg_columns()
    time = columns["time"]
    columns["v(sel_tx)"] = columns["v(vdd)"] * (step(time, REQUEST) - step(time, CHANGE) + step(time, 7.5e-6))
    with pytest.raises(nvg.MeasureError):
        nvg.measure(columns)


def write(path, columns, drop=None):
    names = [name for name in nvg.COLUMNS if name != drop]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.12e")
    return path


def test_read_run(tmp_path):
    columns = nvg.read_run(write(tmp_path / "nvg.data", nvg_columns()))
    assert nvg.measure(columns)[0]["startup_us"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("drop", ["v(xdut.xnvg.pump_en)", "v(xdut.ready)", nvg.VGON])
def test_missing_column_fails(tmp_path, drop):
    with pytest.raises(nvg.MeasureError):
        nvg.read_run(write(tmp_path / "nvg.data", nvg_columns(), drop=drop))


def test_garbled_and_absent_files_fail(tmp_path):
    for path in (CASES / "frame_garbled.data", tmp_path / "absent.data"):
        with pytest.raises(nvg.MeasureError):
            nvg.read_run(path)
