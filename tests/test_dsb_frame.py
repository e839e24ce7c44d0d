import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import dsb_frame  # noqa: E402
import frame  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
VNN = -0.55
VGON = 1.18
INCIDENT = 31.6e-3
EDGE = 50e-12
BURST = 1.45e-9
END = dsb_frame.BURSTS[-1][0] + 2e-9
RECOVERED = dsb_frame.LAST_REQUEST_S + 119.8e-9


def time_grid():
    pieces = [np.arange(0, END, 200e-12)]
    for start, _ in dsb_frame.BURSTS:
        pieces.append(np.arange(start - 1.5e-9, min(start + 2e-9, END), 1.5e-12))
    return np.unique(np.concatenate(pieces))


def state_at(time, recovered):
    """The deck's states as a settled circuit would hold them: RX back at recovered."""
    timeline = [(0.0, "pd"), (dsb_frame.START_S + 100e-9, "rx"), (dsb_frame.START_S + 200e-9, "tx"),
                (recovered, "rx")]
    return [next(state for since, state in reversed(timeline) if t >= since) for t in time]


def frame_columns(vnn=VNN, recovered=RECOVERED):
    """A frame of the variant with each state where the table puts it, selected port at -1 dB."""
    time = time_grid()
    states = state_at(time, recovered)
    gate = np.zeros_like(time)
    for start, _ in dsb_frame.BURSTS:
        gate += np.clip((time - start) / EDGE, 0, 1) - np.clip((time - start - BURST) / EDGE, 0, 1)
    phase = 2 * np.pi * 28e9 * time
    request = VDD * (np.clip((time - dsb_frame.START_S - 120.2e-9) / EDGE, 0, 1)
                     - np.clip((time - dsb_frame.LAST_REQUEST_S) / EDGE, 0, 1))
    columns = {"time": time, frame.SUPPLY: np.full_like(time, VDD), frame.BURST_GATE: gate,
               frame.SOURCE: 2 * INCIDENT * gate * np.sin(phase), dsb_frame.REQUEST: request,
               dsb_frame.VNN: np.full_like(time, vnn), dsb_frame.VGON: np.full_like(time, VGON),
               dsb_frame.ARM_OK: np.full_like(time, VDD), dsb_frame.READY: np.full_like(time, VDD)}
    for name, arm in frame.ARMS.items():
        on = np.array([name in frame.ON[state] for state in states])
        for node in arm["gates"] + [dsb_frame.DRIVER_GATES[name]]:
            columns[node] = np.where(on, VGON, columns[dsb_frame.VNN])
        for node in arm["nodes"]:
            columns[node] = np.zeros_like(time)
        level_db = np.where(on, -1.0, -30.0)
        columns[arm["port"]] = INCIDENT * 10 ** (level_db / 20) * gate * np.sin(phase + 0.3)
    return columns


def shift(columns, node, start, stop, volts):
    inside = (columns["time"] >= start) & (columns["time"] <= stop)
    columns[node] = columns[node] + volts * inside


def write(path, columns, drop=None):
    names = [name for name in dsb_frame.columns_needed() if name != drop]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9e")
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tb" / "dsb_frame.py"), str(path)],
                          capture_output=True, text=True)


def test_clean_frame():
    errors, margin_mv, recovered, lines = dsb_frame.measure(frame_columns())
    assert errors == 0
    # off gates at vnn over 0 V channels: the margin is -vnn
    assert margin_mv == pytest.approx(-1000 * VNN)
    # from the request's mid level (25 ps into its edge) to the first sample back on the table
    assert recovered == pytest.approx(RECOVERED - dsb_frame.LAST_REQUEST_S - 25e-12, abs=0.25e-9)
    assert len(lines) == len(dsb_frame.BURSTS) + 1
    assert f"state at {dsb_frame.BURSTS[-1][0] * 1e9:g} ns, rx: tx -30.00 dB, rx -1.00 dB" in lines[-2]


@pytest.mark.parametrize("back", [RECOVERED, RECOVERED + 100e-9])
def test_recovery_known_answer(back):
    recovered = dsb_frame.measure(frame_columns(recovered=back))[2]
    assert recovered == pytest.approx(back - dsb_frame.LAST_REQUEST_S, abs=0.25e-9)


def test_not_recovered_by_the_last_burst():
    # RX only after the last burst starts: no recovery time, and the last state is an error
    columns = frame_columns(recovered=dsb_frame.BURSTS[-1][0] + 0.5e-9)
    errors, _, recovered, lines = dsb_frame.measure(columns)
    assert recovered is None
    assert errors == 1
    assert "not back" in lines[-1]


def test_recovery_waits_for_arm_ok():
    # driver lines on the table from RECOVERED, arm_ok seen low until 100 ns later
    columns = frame_columns()
    shift(columns, dsb_frame.ARM_OK, dsb_frame.LAST_REQUEST_S, RECOVERED + 100e-9, -VDD)
    recovered = dsb_frame.measure(columns)[2]
    assert recovered == pytest.approx(RECOVERED + 100e-9 - dsb_frame.LAST_REQUEST_S, abs=0.25e-9)


@pytest.mark.parametrize("node", [dsb_frame.ARM_OK, dsb_frame.READY])
def test_control_low_at_a_state(node):
    start = dsb_frame.BURSTS[2][0]
    columns = frame_columns()
    shift(columns, node, start - 0.6e-9, start - 0.4e-9, -VDD)
    errors, _, _, lines = dsb_frame.measure(columns)
    assert errors == 1
    assert "low as the sequencer sees it" in lines[2]


@pytest.mark.parametrize("node", [dsb_frame.ARM_OK, dsb_frame.READY])
def test_control_low_in_power_down(node):
    # both arms off: power-down holds whatever the sequencer sees
    start = dsb_frame.BURSTS[0][0]
    columns = frame_columns()
    shift(columns, node, start - 0.6e-9, start - 0.4e-9, -VDD)
    assert dsb_frame.measure(columns)[0] == 0


def test_wrong_last_request_fails():
    columns = frame_columns()
    columns[dsb_frame.REQUEST] = np.where(columns["time"] > dsb_frame.LAST_REQUEST_S - 20e-9,
                                          0.0, columns[dsb_frame.REQUEST])
    with pytest.raises(frame.MeasureError):
        dsb_frame.measure(columns)


@pytest.mark.parametrize("vnn, bad", [(-0.36, 0), (-0.34, 1)])
def test_vnn_above_its_limit(vnn, bad):
    # off gates following a risen vnn are on the table (node, not level); vnn itself must be below -0.35 V
    columns = frame_columns()
    start = dsb_frame.BURSTS[-1][0]
    inside = (columns["time"] >= start - 0.6e-9) & (columns["time"] <= start - 0.4e-9)
    for node in (dsb_frame.VNN, "v(xdut.gt)") + tuple(frame.ARMS["tx"]["gates"]):
        columns[node] = np.where(inside, vnn, columns[node])
    assert dsb_frame.measure(columns)[0] == bad


@pytest.mark.parametrize("node, state_index, volts", [
    ("v(xdut.xrf.xcore.xtx.g2)", 2, -0.13),   # on gate under vgon
    ("v(xdut.xrf.xcore.xtx.g2)", 2, +0.13),   # on gate over vgon
    ("v(xdut.gr)", 2, +0.13),                 # off driver line over vnn
    ("v(xdut.xrf.xcore.xrx.g1)", 1, -0.13),   # on gate (RX) under vgon
    ("v(xdut.xrf.xcore.xtx.g3)", 1, -0.13),   # off gate under vnn
    ("v(xdut.xrf.dr)", 1, +0.13),             # channel off 0 V
    ("v(xdut.xrf.xcore.xtx.n1)", 0, -0.13),   # channel off 0 V in power-down
])
def test_known_bias_error(node, state_index, volts):
    start, state = dsb_frame.BURSTS[state_index]
    columns = frame_columns()
    shift(columns, node, start - 0.6e-9, start - 0.4e-9, volts)
    before = frame.bias_window(columns, start)
    assert dsb_frame.bias_error(columns, state, before).max() == pytest.approx(0.13 / VDD, abs=1e-9)
    assert dsb_frame.measure(columns)[0] == 1
    columns = frame_columns()
    shift(columns, node, start - 0.6e-9, start - 0.4e-9, volts * 0.11 / 0.13)
    assert dsb_frame.measure(columns)[0] == 0


def test_off_gate_judged_against_the_node_not_the_level():
    # vnn risen to -0.42 V with the off gates at -0.55 V: 0.13 V off the node
    columns = frame_columns()
    start, state = dsb_frame.BURSTS[2]
    shift(columns, dsb_frame.VNN, start - 0.6e-9, start - 0.4e-9, 0.13)
    error = dsb_frame.bias_error(columns, state, frame.bias_window(columns, start)).max()
    assert error == pytest.approx(0.13 / VDD)


@pytest.mark.parametrize("errors", [(0.13, 0.05), (0.05, 0.13)])
def test_bias_takes_the_worse_arm(errors):
    start, state = dsb_frame.BURSTS[2]
    columns = frame_columns()
    shift(columns, "v(xdut.gt)", start - 0.6e-9, start - 0.4e-9, -errors[0])
    shift(columns, "v(xdut.gr)", start - 0.6e-9, start - 0.4e-9, errors[1])
    error = dsb_frame.bias_error(columns, state, frame.bias_window(columns, start)).max()
    assert error == pytest.approx(0.13 / VDD)


def test_route_of_the_last_state():
    # the settled state after the arm changes routes to RX: a TX tone there is an error
    columns = frame_columns()
    start = dsb_frame.BURSTS[-1][0]
    inside = (columns["time"] >= start) & (columns["time"] <= start + 2e-9)
    columns["v(rx)"], columns["v(tx)"] = (np.where(inside, columns["v(tx)"], columns["v(rx)"]),
                                          np.where(inside, columns["v(rx)"], columns["v(tx)"]))
    assert dsb_frame.measure(columns)[0] == 1


def test_margin_during_the_changes():
    # both gates lifted to 0.1 V under their channels for a moment in the changes: margin 100 mV
    columns = frame_columns()
    for name in ("tx", "rx"):
        for node in frame.ARMS[name]["gates"]:
            inside = (columns["time"] >= dsb_frame.CHANGES_S + 100e-9) & (columns["time"] <= dsb_frame.CHANGES_S + 101e-9)
            columns[node] = np.where(inside, -0.1, columns[node])
    assert dsb_frame.measure(columns)[1] == pytest.approx(100.0)


def test_missing_last_burst_fails():
    columns = frame_columns()
    columns[frame.BURST_GATE] = np.where(columns["time"] > dsb_frame.BURSTS[-1][0] - 10e-9, 0.0,
                                         columns[frame.BURST_GATE])
    with pytest.raises(frame.MeasureError):
        dsb_frame.measure(columns)


def test_command_line(tmp_path):
    result = run(write(tmp_path / "frame.data", frame_columns()))
    assert result.returncode == 0, result.stderr
    assert "mode_errors = 0" in result.stdout
    assert "margin_mv = 550.0000" in result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["recovery_ns"]) == pytest.approx(119.8, abs=0.25)


@pytest.mark.parametrize("drop", [dsb_frame.VNN, dsb_frame.VGON, dsb_frame.ARM_OK, "v(xdut.gr)"])
def test_missing_column_fails(tmp_path, drop):
    result = run(write(tmp_path / "frame.data", frame_columns(), drop=drop))
    assert result.returncode != 0
    assert "mode_errors" not in result.stdout


def test_garbled_and_absent_files_fail(tmp_path):
    for path in (CASES / "frame_garbled.data", tmp_path / "absent.data"):
        result = run(path)
        assert result.returncode != 0
        assert "mode_errors" not in result.stdout
