import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import dsb_idd  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
VNN = -0.55
VGON = 1.18
PUMP_EN = "v(xdut.xnvg.pump_en)"
START = dsb_idd.START_S
END = START + 4131e-9

# each state: steady current, burst (start, stop, extra current) or None, vnn before and after
# it (or at the state's start), drift
STATE_SHAPES = {
    "active": dict(steady=0.5e-6, burst=(START + 100e-9, START + 1400e-9, 6e-6), vnn=(-0.53, -0.59), drift=1e3),
    "pd": dict(steady=0.8e-6, burst=None, vnn=(-0.57, -0.57), drift=2e3),
}
BOUNDS = {"active": (0.0, START + 2525e-9), "pd": (START + 2525e-9, END)}
TIMES = {name: (stop, end) for name, stop, end in dsb_idd.STATES}


def idd_columns(shapes=STATE_SHAPES, sign=-1.0):
    time = np.arange(0, END, 0.5e-9)
    current = np.zeros_like(time)
    vnn = np.zeros_like(time)
    enable = np.zeros_like(time)
    idle = np.zeros_like(time)
    gt = np.zeros_like(time)
    gr = np.zeros_like(time)
    for name, (start, end) in BOUNDS.items():
        shape = shapes[name]
        part = (time >= start) & (time < end)
        current[part] = shape["steady"]
        v0, v1 = shape["vnn"]
        if shape["burst"] is None:
            vnn[part] = (v0 + shape["drift"] * (time - start))[part]
        else:
            b0, b1, extra = shape["burst"]
            burst = part & (time >= b0) & (time < b1)
            current[burst] += extra
            enable[burst] = VDD
            fraction = np.clip((time - b0) / (b1 - b0), 0, 1)
            vnn[part] = (v0 + (v1 - v0) * fraction + shape["drift"] * np.clip(time - b1, 0, None))[part]
        if name == "active":
            gt[part], gr[part] = VGON, vnn[part]
        else:
            gt[part], gr[part], idle[part] = vnn[part], vnn[part], VDD
    return {"time": time, dsb_idd.SUPPLY_CURRENT: sign * current, "v(vdd)": np.full_like(time, VDD),
            "v(idle)": idle, "v(xdut.vnn)": vnn, "v(xdut.vgon)": np.full_like(time, VGON),
            "v(xdut.gt)": gt, "v(xdut.gr)": gr, PUMP_EN: enable}


def per_volt(shapes=STATE_SHAPES):
    """Known charge per volt of the active burst, over its part after the clock stop."""
    shape = shapes["active"]
    b0, b1, extra = shape["burst"]
    start = TIMES["active"][0] + dsb_idd.SETTLE_S
    v0, v1 = shape["vnn"]
    pumped = -(v1 - v0) * ((b1 - start) / (b1 - b0)) - shape["drift"] * dsb_idd.BURST_TAIL_S
    return extra * (b1 - start) / pumped


def expected(name, shapes=STATE_SHAPES):
    return shapes[name]["steady"] + per_volt(shapes) * shapes[name]["drift"]


def test_known_currents():
    results = {name: average for name, average, _ in dsb_idd.measure(idd_columns())}
    for name in ("active", "pd"):
        assert results[name] == pytest.approx(expected(name), rel=5e-3)
    # by hand: 6 uA for 1.3 us pumps 60 mV, 130 pC a volt; at 1 mV/us of drift that is 0.13 uA
    # over the 0.5 uA between bursts, at 2 mV/us 0.26 uA over 0.8 uA in power-down
    assert expected("active") == pytest.approx(0.5e-6 + 6e-6 * 1.3e-6 / 0.06 * 1e3, rel=2e-2)
    assert results["pd"] == pytest.approx(0.8e-6 + 6e-6 * 1.3e-6 / 0.06 * 2e3, rel=2e-2)


def test_power_down_burst_moves_its_quiet_window():
    # a burst of its own in power-down: its charge per volt is still the active state's, and its
    # quiet window starts after it
    shapes = {name: dict(shape) for name, shape in STATE_SHAPES.items()}
    shapes["pd"] = dict(steady=0.8e-6, burst=(START + 2530e-9, START + 3100e-9, 6e-6), vnn=(-0.55, -0.56), drift=2e3)
    results = {name: average for name, average, _ in dsb_idd.measure(idd_columns(shapes))}
    assert results["pd"] == pytest.approx(expected("pd", shapes), rel=5e-3)


def test_power_down_alone_needs_its_burst():
    with pytest.raises(dsb_idd.MeasureError):
        dsb_idd.state_current(idd_columns(), "pd", *TIMES["pd"])


def test_sign_of_the_supply_current():
    # a supply current of the wrong sign gives negative charge: the burst's share turns negative
    columns = idd_columns(sign=+1.0)
    average = dsb_idd.state_current(columns, "active", *TIMES["active"])[0]
    assert average < 0


def test_drift_scales_the_burst_share():
    shapes = {name: dict(shape) for name, shape in STATE_SHAPES.items()}
    shapes["active"]["drift"] = 2e3
    one = dsb_idd.state_current(idd_columns(), "active", *TIMES["active"])[0]
    two = dsb_idd.state_current(idd_columns(shapes), "active", *TIMES["active"])[0]
    assert (two - 0.5e-6) == pytest.approx(2 * (one - 0.5e-6), rel=2e-2)


def test_falling_vnn_between_bursts_fails():
    shapes = {name: dict(shape) for name, shape in STATE_SHAPES.items()}
    shapes["active"]["drift"] = -1e3
    with pytest.raises(dsb_idd.MeasureError):
        dsb_idd.state_current(idd_columns(shapes), "active", *TIMES["active"])


def test_last_burst_taken():
    # two bursts after the stop: the window runs to the end of the later one
    columns = idd_columns()
    time = columns["time"]
    second = (time >= START + 1500e-9) & (time < START + 1520e-9)
    columns[PUMP_EN] = np.where(second, VDD, columns[PUMP_EN])
    assert dsb_idd.burst_end(columns, START + 115.2e-9, START + 2500e-9) == pytest.approx(START + 1520e-9, abs=1e-9)
    assert dsb_idd.burst_end(idd_columns(), START + 115.2e-9, START + 2500e-9) == pytest.approx(START + 1400e-9, abs=1e-9)


def test_burst_running_at_the_end_fails():
    columns = idd_columns()
    late = columns["time"] >= START + 2400e-9
    columns[PUMP_EN] = np.where(late, VDD, columns[PUMP_EN])
    with pytest.raises(dsb_idd.MeasureError):
        dsb_idd.burst_end(columns, START + 115.2e-9, START + 2500e-9)


@pytest.mark.parametrize("slope", [+5e3, -5e3])
def test_vgon_still_moving_fails(slope):
    # either way: a vgon recovering (or sagging) in the quiet window is not the steady state
    columns = idd_columns()
    columns["v(xdut.vgon)"] = VGON + slope * (columns["time"] - START - 2500e-9)
    with pytest.raises(dsb_idd.MeasureError):
        dsb_idd.state_current(columns, "active", *TIMES["active"])


def test_no_burst_fails():
    columns = idd_columns()
    columns[PUMP_EN] = np.zeros_like(columns["time"])
    with pytest.raises(dsb_idd.MeasureError):
        dsb_idd.state_current(columns, "active", *TIMES["active"])


@pytest.mark.parametrize("node, state, when, volts", [
    ("v(xdut.gt)", "active", START + 2500e-9, -0.13),
    ("v(xdut.gr)", "active", START + 2500e-9, +0.13),
    ("v(xdut.gt)", "pd", START + 4130e-9, +0.13),
    ("v(idle)", "pd", START + 4130e-9, -VDD),
    ("v(xdut.vnn)", "pd", START + 4130e-9, +0.25),
])
def test_controls_off_the_table(node, state, when, volts):
    columns = idd_columns()
    near = np.abs(columns["time"] - when) < 2e-9
    columns[node] = np.where(near, columns[node] + volts, columns[node])
    with pytest.raises(dsb_idd.MeasureError):
        dsb_idd.state_current(columns, state, *TIMES[state], per_volt=1e-10)


def write(path, columns, drop=None):
    names = [name for name in dsb_idd.COLUMNS if name != drop]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.12e")
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tb" / "dsb_idd.py"), str(path)],
                          capture_output=True, text=True)


def test_command_line(tmp_path):
    result = run(write(tmp_path / "idd.data", idd_columns()))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(values["active_ua"]) == pytest.approx(expected("active") * 1e6, rel=5e-3)
    assert float(values["pd_ua"]) == pytest.approx(expected("pd") * 1e6, rel=5e-3)


@pytest.mark.parametrize("drop", [PUMP_EN, dsb_idd.SUPPLY_CURRENT, "v(idle)"])
def test_missing_column_fails(tmp_path, drop):
    result = run(write(tmp_path / "idd.data", idd_columns(), drop=drop))
    assert result.returncode != 0
    assert "_ua" not in result.stdout


def test_garbled_and_absent_files_fail(tmp_path):
    for path in (CASES / "frame_garbled.data", tmp_path / "absent.data"):
        result = run(path)
        assert result.returncode != 0
        assert "_ua" not in result.stdout
