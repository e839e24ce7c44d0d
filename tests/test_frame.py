import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import frame  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
INCIDENT = 31.6e-3
EDGE = 50e-12


def time_grid(seed=1):
    """Fine steps around each burst, coarse elsewhere, jittered."""
    rng = np.random.default_rng(seed)
    pieces = [np.arange(0, 500e-9, 50e-12)]
    for start, _ in frame.BURSTS:
        pieces.append(np.arange(start - 1.5e-9, min(start + 2.5e-9, 500e-9), 1.5e-12))
    time = np.unique(np.concatenate(pieces))
    time[1:-1] += rng.uniform(-0.2e-12, 0.2e-12, len(time) - 2)
    return np.sort(time)


def burst_gate(time):
    gate = np.zeros_like(time)
    for start, _ in frame.BURSTS:
        gate += np.clip((time - start) / EDGE, 0, 1) - np.clip((time - start - 2e-9) / EDGE, 0, 1)
    return gate


def bias_nodes(columns, states):
    """Gates and channel nodes on the control table, state by state over time."""
    for name, arm in frame.ARMS.items():
        on = np.array([name in frame.ON[state] for state in states])
        for node in arm["gates"] + [arm["driver_gate"]]:
            columns[node] = np.where(on, VDD, 0.0)
        for node in arm["nodes"] + [arm["driver_channel"]]:
            columns[node] = np.where(on, 0.0, VDD)


def frame_columns(levels=None, seed=1):
    """A frame with each state where the table puts it; levels maps a burst index to (tx dB, rx dB)."""
    time = time_grid(seed)
    starts = np.array([start for start, _ in frame.BURSTS])
    nearest = np.argmin(np.abs(time[:, None] - (starts[None, :] + 1e-9)), axis=1)
    states = [frame.BURSTS[k][1] for k in nearest]
    gate = burst_gate(time)
    phase = 2 * np.pi * 28e9 * time
    columns = {"time": time, frame.SUPPLY: np.full_like(time, VDD), frame.BURST_GATE: gate,
               frame.SOURCE: 2 * INCIDENT * gate * np.sin(phase)}
    bias_nodes(columns, states)
    default = {"pd": (-30.0, -30.0), "tx": (-1.0, -30.0), "rx": (-30.0, -1.0)}
    tx_db = np.empty(len(frame.BURSTS))
    rx_db = np.empty(len(frame.BURSTS))
    for k, (_, state) in enumerate(frame.BURSTS):
        tx_db[k], rx_db[k] = (levels or {}).get(k, default[state])
    columns["v(tx)"] = INCIDENT * 10 ** (tx_db[nearest] / 20) * gate * np.sin(phase + 0.4) + 0.01
    columns["v(rx)"] = INCIDENT * 10 ** (rx_db[nearest] / 20) * gate * np.sin(phase - 1.1) + 0.02
    return columns


def write(path, columns, drop=None):
    names = [name for name in frame.columns_needed() if name != drop]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9e")
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tb" / "frame.py"), str(path)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith("*"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def failed(result):
    return result.returncode != 0 and "mode_errors" not in result.stdout and "margin_mv" not in result.stdout


# tone level

def test_amplitude_of_known_tone():
    # steps of 0.6 to 1.8 ps, shortest at the tone's peaks as the error control takes them
    phase = np.linspace(0, 2 * np.pi * 28e9 * 3e-9, 3000)
    phase = phase + 0.3 * np.sin(2 * phase)
    time = phase / (2 * np.pi * 28e9)
    signal = 0.0123 * np.cos(2 * np.pi * 28e9 * time + 0.7) + 0.3
    assert frame.tone_amplitude(time, signal, 1e-9, 2e-9) == pytest.approx(0.0123, rel=1e-4)


def test_amplitude_window_not_whole_periods():
    time = np.linspace(0, 3e-9, 4000)
    with pytest.raises(frame.MeasureError):
        frame.tone_amplitude(time, np.sin(2 * np.pi * 28e9 * time), 1e-9, 1.98e-9)


def test_clean_frame():
    errors, margin_mv, lines = frame.measure(frame_columns())
    assert errors == 0
    assert margin_mv == pytest.approx(1000 * VDD)
    assert "tx -1.00 dB" in lines[1] and "rx -30.00 dB" in lines[1]


@pytest.mark.parametrize("state_index", [1, 2])
@pytest.mark.parametrize("loss, bad", [(2.9, 0), (3.1, 1)])
def test_selected_port_loss(state_index, loss, bad):
    # burst 1 is TX, burst 2 RX: the selected port at -loss dB, the other 25 dB under it
    selected = -loss
    levels = {1: (selected, selected - 25), 2: (selected - 25, selected)}
    assert frame.measure(frame_columns({state_index: levels[state_index]}))[0] == bad


@pytest.mark.parametrize("state_index", [1, 2])
@pytest.mark.parametrize("isolation, bad", [(18.2, 0), (17.8, 1)])
def test_other_port_isolation(state_index, isolation, bad):
    levels = {1: (-1.0, -1.0 - isolation), 2: (-1.0 - isolation, -1.0)}
    assert frame.measure(frame_columns({state_index: levels[state_index]}))[0] == bad


def test_isolation_against_selected_port_not_incident():
    # other port 19 dB under the incident tone but only 16 dB under a -3 dB selected port
    assert frame.measure(frame_columns({1: (-3.0 + 0.1, -19.0)}))[0] == 1


@pytest.mark.parametrize("levels", [(-17.6, -30.0), (-30.0, -17.6)])
def test_power_down_leak(levels):
    assert frame.measure(frame_columns({0: levels}))[0] == 1
    assert frame.measure(frame_columns({0: (-18.4, -18.4)}))[0] == 0


def test_every_bad_state_counts_once():
    levels = {0: (-10.0, -10.0), 3: (-6.0, -6.0), 6: (-30.0, -4.0)}
    assert frame.measure(frame_columns(levels))[0] == 3


# bias against the control table

def shift(columns, node, start, stop, volts):
    inside = (columns["time"] >= start) & (columns["time"] <= stop)
    columns[node] = columns[node] + volts * inside


@pytest.mark.parametrize("node, volts", [
    ("v(xdut.xrf.xcore.xtx.g2)", -0.12 * VDD),   # on arm's gate low
    ("v(xdut.xrf.xcore.xtx.n1)", +0.12 * VDD),   # on arm's channel high
    ("v(xdut.xrf.xcore.xrx.g3)", +0.12 * VDD),   # off arm's gate high
    ("v(xdut.cr)", -0.12 * VDD),                 # off arm's channel low
])
def test_known_bias_error(node, volts):
    columns = frame_columns()
    start = frame.BURSTS[1][0]
    shift(columns, node, start - 0.6e-9, start - 0.4e-9, volts)
    before = (columns["time"] >= start - 1e-9) & (columns["time"] <= start)
    assert frame.bias_error(columns, "tx", before) == pytest.approx(0.12, abs=1e-9)
    assert frame.measure(columns)[0] == 1
    columns = frame_columns()
    shift(columns, node, start - 0.6e-9, start - 0.4e-9, volts * 0.08 / 0.12)
    assert frame.measure(columns)[0] == 0


@pytest.mark.parametrize("offset", [-1.4e-9, +0.5e-9])
def test_bias_only_in_the_nanosecond_before(offset):
    # an error outside [start - 1 ns, start] is not the settled state's
    columns = frame_columns()
    start = frame.BURSTS[2][0]
    shift(columns, "v(xdut.xrf.xcore.xtx.g1)", start + offset - 0.1e-9, start + offset + 0.1e-9, 0.5 * VDD)
    assert frame.measure(columns)[0] == 0


def test_bias_in_units_of_supply():
    columns = frame_columns()
    columns[frame.SUPPLY] = columns[frame.SUPPLY] * 2
    for arm in frame.ARMS.values():
        for node in arm["gates"] + arm["nodes"] + [arm["driver_gate"], arm["driver_channel"]]:
            columns[node] = columns[node] * 2
    start = frame.BURSTS[0][0]
    shift(columns, "v(xdut.gt)", start - 0.5e-9, start - 0.3e-9, 0.24)
    before = (columns["time"] >= start - 1e-9) & (columns["time"] <= start)
    assert frame.bias_error(columns, "pd", before) == pytest.approx(0.1, abs=1e-9)


# both-arms-on margin

def arms(tx_off, rx_off, points=3):
    """Columns for arms held off by the given (channel - gate) at each device, over a few time points."""
    columns = {"time": np.arange(points) * 1e-9}
    for name, off in (("tx", tx_off), ("rx", rx_off)):
        arm = frame.ARMS[name]
        for node in arm["nodes"]:
            columns[node] = np.full(points, VDD)
        for k, node in enumerate(arm["gates"]):
            columns[node] = VDD - np.broadcast_to(np.asarray(off[k], float), (points,))
    return columns


def test_known_margin():
    columns = arms([0.9, 0.9, 0.9], [-1.2, -1.2, -1.2])
    assert frame.margin(columns)[0] == pytest.approx(0.9)


@pytest.mark.parametrize("tx_off, rx_off", [(0.3, 0.5), (0.5, 0.3)])
def test_margin_takes_the_larger_arm(tx_off, rx_off):
    columns = arms([tx_off] * 3, [rx_off] * 3)
    assert frame.margin(columns)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("device", [0, 1, 2])
def test_margin_takes_the_worst_device(device):
    tx_off = [0.8, 0.8, 0.8]
    tx_off[device] = 0.2
    columns = arms(tx_off, [-1.2] * 3)
    assert frame.margin(columns)[0] == pytest.approx(0.2)


@pytest.mark.parametrize("dips", [(0.4, 0.6), (0.6, 0.4)])
def test_margin_least_over_time(dips):
    off = [np.array([1.0, dips[0], 1.0, dips[1], 1.0])] * 3
    columns = arms(off, [-1.2] * 3, points=5)
    least, when = frame.margin(columns)
    assert least == pytest.approx(0.4)
    assert when == pytest.approx((1 if dips[0] < dips[1] else 3) * 1e-9)


@pytest.mark.parametrize("node", [0, 1, 2, 3])
def test_margin_channel_is_the_lower_terminal(node):
    # one channel node pulled to 0.3 V under gates at 0 V: the devices beside it see 0.3 V
    columns = arms([VDD] * 3, [-1.2] * 3)
    columns[frame.ARMS["tx"]["nodes"][node]] = np.full(3, 0.3)
    assert frame.margin(columns)[0] == pytest.approx(0.3)


def test_margin_sign():
    # a gate above its channel is a negative margin
    columns = arms([-0.25] * 3, [-0.5] * 3)
    assert frame.margin(columns)[0] == pytest.approx(-0.25)


# whole script on files

def test_script_prints_figures(tmp_path):
    columns = frame_columns({3: (-3.5, -30.0)})
    columns["v(xdut.xrf.xcore.xrx.g1)"] = columns["v(xdut.xrf.xcore.xrx.g1)"] + 0.35 * (
        np.abs(columns["time"] - 250e-9) < 0.1e-9)
    values = figures(run(write(tmp_path / "frame.data", columns)))
    assert values == {"mode_errors": 1, "margin_mv": pytest.approx(850, abs=0.01)}


def test_script_reads_signoff_dir(tmp_path):
    write(tmp_path / "frame.data", frame_columns())
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "frame.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert figures(result) == {"mode_errors": 0, "margin_mv": pytest.approx(1200)}


def test_missing_file(tmp_path):
    assert failed(run(tmp_path / "absent.data"))


def test_garbled_file():
    assert failed(run(CASES / "frame_garbled.data"))


def test_missing_column(tmp_path):
    assert failed(run(write(tmp_path / "frame.data", frame_columns(), drop="v(xdut.xrf.xcore.xrx.n2)")))


def test_bursts_off_the_table(tmp_path):
    columns = frame_columns()
    columns[frame.BURST_GATE] = np.interp(columns["time"] - 0.5e-9, columns["time"], columns[frame.BURST_GATE])
    assert failed(run(write(tmp_path / "frame.data", columns)))


def test_record_too_short(tmp_path):
    columns = frame_columns()
    keep = columns["time"] < 497.5e-9
    assert failed(run(write(tmp_path / "frame.data", {name: values[keep] for name, values in columns.items()})))
