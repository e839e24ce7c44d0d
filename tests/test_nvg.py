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
REQUEST = 2.0072e-6
FIRST_CHANGE = 6.0072e-6
CHANGES = FIRST_CHANGE + 1e-6 * np.arange(nvg.CHANGES)
PERIOD = 2e-6     # regulation cycle of the generator alone
HYSTERESIS = 0.02
DROOP = 0.03
SAG = 0.025


def step(time, at, width=50e-12):
    return np.clip((time - at) / width, 0, 1)


def sel_levels(time):
    """sel_tx: TX asked, RX at the request, then one change a microsecond."""
    level = 1 - step(time, REQUEST)
    for k, at in enumerate(CHANGES):
        level = level + (step(time, at) if k % 2 == 0 else -step(time, at))
    return level


def nvg_columns():
    """One ramp's whole run: vnn_ok glitches high early in the ramp, rises for good at 2.0 us, ready
    30 ns later; vnn pumped to -0.55 V by 2.5 us, a 30 mV droop at each change that decays in
    0.2 us, the first 10 mV less; vgon at 1.18 V with a 25 mV dip at each change (the last 5 mV
    deeper), peaking at 1.21 V at 1.1 us."""
    time = np.unique(np.concatenate((np.arange(0, 17.1e-6, 1e-9), [REQUEST], CHANGES)))
    vdd = VDD * np.clip(time / RAMP, 0, 1)
    logic = lambda rises: vdd * sum(step(time, a) - step(time, b) for a, b in rises)
    vnn = -0.55 * np.clip((time - 1e-6) / 1.5e-6, 0, 1)
    vgon = np.minimum(vdd, 1.18) + 0.03 * np.exp(-((time - 1.1e-6) / 20e-9) ** 2)
    for k, at in enumerate(CHANGES):
        after = np.clip(time - at, 0, None)
        vnn = vnn + (DROOP - (0.01 if k == 0 else 0)) * np.exp(-after / 0.2e-6) * (time >= at)
        vgon = vgon - (SAG + (0.005 if k == nvg.CHANGES - 1 else 0)) * np.exp(-after / 0.2e-6) * (time >= at)
    columns = {"time": time, "v(vdd)": vdd,
               "v(vnn_ok)": logic([(0.2e-6, 0.3e-6), (2.0e-6, 18e-6)]),
               "v(xdut.ready)": logic([(2.03e-6, 18e-6)]),
               "v(sel_tx)": vdd * sel_levels(time),
               nvg.VNN: vnn, nvg.VGON: vgon, "v(xdut.xnvg.pump_en)": np.zeros_like(time)}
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


def block_columns():
    """The generator alone: vnn at -0.55 V from 3 us, a sawtooth of 20 mV from 4 us to the end at
    41 us (pump_en rising at each cycle's start)."""
    time = np.arange(0, 41e-6, 2e-9)
    vdd = VDD * np.clip(time / RAMP, 0, 1)
    phase = np.clip(time - 4e-6, 0, None) % PERIOD / PERIOD
    cycling = time >= 4e-6
    vnn = -0.55 * np.clip((time - 1e-6) / 2e-6, 0, 1) + np.where(cycling, HYSTERESIS * (phase - 0.5), 0.0)
    enable = np.where(cycling & (phase < 0.1), VDD, 0.0) + np.where(time < 3e-6, vdd, 0.0)
    return {"time": time, "v(vdd)": vdd, "v(vnn)": vnn, "v(xnvg.pump_en)": enable}


def test_known_figures():
    figures, notes = nvg.measure(nvg_columns())
    assert figures["startup_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(2.03, abs=1e-3)
    assert figures["vgon_max_v"] == pytest.approx(1.21, abs=1e-3)
    assert figures["droop_mv"] == pytest.approx(1e3 * (DROOP - 0.01), rel=0.05)
    assert figures["vnn_max_v"] == pytest.approx(-0.55 + DROOP, abs=1e-3)
    assert figures["vgon_min_v"] == pytest.approx(1.18 - SAG - 0.005, abs=1e-3)
    assert figures["vgon_sag_mv"] == pytest.approx(1e3 * (SAG + 0.005), abs=1)
    # both gates at 0 V over 0 V channels at the ramp's start
    assert figures["margin_mv"] == pytest.approx(0.0, abs=1e-6)
    assert "arm changes from 6.007" in notes[0]


def test_block_figures():
    figures, notes = nvg.measure_block(block_columns(), RAMP)
    assert figures["vnn_v"] == pytest.approx(-0.55, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(1e3 * HYSTERESIS, rel=0.02)
    # rises of pump_en at 12, 14, ... 40 us in the window from 11 us
    assert "14 regulation cycles" in notes[0]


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
    columns = block_columns()
    time = columns["time"]
    # two spikes at the same phase of the sawtooth, inside whole cycles from 14 us
    for at, height in ((14.5e-6, first), (16.5e-6, second)):
        columns["v(vnn)"] = columns["v(vnn)"] + height * ((time >= at) & (time < at + 10e-9))
    level, peak_to_peak, cycles = nvg.ripple(columns, 13.5e-6, 19.5e-6, enable="v(xnvg.pump_en)", vnn="v(vnn)")
    # spikes at a quarter cycle, 5 mV under the middle; the sawtooth 10 mV under it at its foot
    assert peak_to_peak == pytest.approx(0.04 - 0.005 + HYSTERESIS / 2, abs=1.5e-3)
    assert cycles == 2


def test_ripple_needs_whole_cycles():
    columns = block_columns()
    columns["v(xnvg.pump_en)"] = np.where(columns["time"] > 12.5e-6, 0.0, columns["v(xnvg.pump_en)"])
    with pytest.raises(nvg.MeasureError):
        nvg.measure_block(columns, RAMP)


def test_droop_sign():
    # vnn falling at the first change is no droop: a negative figure
    columns = nvg_columns()
    time = columns["time"]
    at = CHANGES[0]
    columns[nvg.VNN] = columns[nvg.VNN] - 3 * DROOP * np.exp(-np.clip(time - at, 0, None) / 0.2e-6) * (time >= at)
    assert nvg.measure(columns)[0]["droop_mv"] < 0


def test_vnn_ok_low_at_the_first_change_fails():
    columns = nvg_columns()
    columns["v(vnn_ok)"] = np.where(columns["time"] > 5.9e-6, 0.0, columns["v(vnn_ok)"])
    with pytest.raises(nvg.MeasureError):
        nvg.measure(columns)


def test_swapped_request_edge_fails():
    # sel_tx asking RX first and TX at the request: its first edge rises, which the bench never makes
    columns = nvg_columns()
    time = columns["time"]
    columns["v(sel_tx)"] = columns["v(vdd)"] * (1 - sel_levels(time))
    with pytest.raises(nvg.MeasureError):
        nvg.measure(columns)


def test_missing_change_fails():
    columns = nvg_columns()
    time = columns["time"]
    columns["v(sel_tx)"] = np.where(time > CHANGES[-1] - 1e-9, columns["v(sel_tx)"][np.searchsorted(time, CHANGES[-1] - 2e-9)],
                                    columns["v(sel_tx)"])
    with pytest.raises(nvg.MeasureError):
        nvg.measure(columns)


def write(path, columns, names):
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.12e")
    return path


def test_read_run(tmp_path):
    columns = nvg.read_run(write(tmp_path / "nvg.data", nvg_columns(), nvg.COLUMNS))
    assert nvg.measure(columns)[0]["startup_us"] == pytest.approx(2.0, abs=1e-3)
    block = nvg.read_run(write(tmp_path / "block.data", block_columns(), nvg.BLOCK_COLUMNS), nvg.BLOCK_COLUMNS)
    assert nvg.measure_block(block, RAMP)[0]["vnn_v"] == pytest.approx(-0.55, abs=1e-3)


@pytest.mark.parametrize("drop", ["v(xdut.xnvg.pump_en)", "v(xdut.ready)", nvg.VGON])
def test_missing_column_fails(tmp_path, drop):
    names = [name for name in nvg.COLUMNS if name != drop]
    with pytest.raises(nvg.MeasureError):
        nvg.read_run(write(tmp_path / "nvg.data", nvg_columns(), names))


def test_missing_block_column_fails(tmp_path):
    names = [name for name in nvg.BLOCK_COLUMNS if name != "v(xnvg.pump_en)"]
    with pytest.raises(nvg.MeasureError):
        nvg.read_run(write(tmp_path / "block.data", block_columns(), names), nvg.BLOCK_COLUMNS)


def test_garbled_and_absent_files_fail(tmp_path):
    for path in (CASES / "frame_garbled.data", tmp_path / "absent.data"):
        with pytest.raises(nvg.MeasureError):
            nvg.read_run(path)


@pytest.mark.parametrize("deeper", [0, nvg.CHANGES - 1])
def test_lowest_vgon_and_highest_vnn_either_order(deeper):
    # one change 15 mV worse than the others, first or last: both extremes found either way
    columns = nvg_columns()
    time = columns["time"]
    at = CHANGES[deeper]
    bump = 0.015 * np.exp(-np.clip(time - at, 0, None) / 0.2e-6) * (time >= at)
    columns[nvg.VNN] = columns[nvg.VNN] + bump
    columns[nvg.VGON] = columns[nvg.VGON] - bump
    figures = nvg.measure(columns)[0]
    first_droop = DROOP - 0.01 if deeper == 0 else DROOP
    assert figures["vnn_max_v"] == pytest.approx(-0.55 + max(first_droop + 0.015, DROOP), abs=1e-3)
    last_sag = SAG + 0.005
    assert figures["vgon_min_v"] == pytest.approx(1.18 - max(SAG + 0.015, last_sag + (0.015 if deeper else 0)), abs=1e-3)


def test_run_ramp_keeps_the_other_runs_figures(tmp_path, monkeypatch):
    # the whole-circuit measure fails, the generator alone and the stress still print
    monkeypatch.setattr(nvg.command_deck, "deck_text", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(nvg.command_deck, "run", lambda *args: "output")
    monkeypatch.setattr(nvg.stress, "probed", lambda text, path, within: (text, ["a"]))
    monkeypatch.setattr(nvg.stress, "read_pairs", lambda output, expected: {})
    monkeypatch.setattr(nvg.stress, "worst", lambda pairs: (1.25, "xdut.xm1", "gate-body"))
    monkeypatch.setattr(nvg, "read_run", lambda path, names=None: block_columns())

    def no_ready(columns):
        raise nvg.MeasureError("v(xdut.ready) low at 6.070 us")
    monkeypatch.setattr(nvg, "measure", no_ready)
    figures, notes = nvg.run_ramp(RAMP, tmp_path, "header", "netlist")
    assert set(figures) == {"vstress_v", "vnn_v", "ripple_mv"}
    assert figures["vstress_v"] == 1.25
    assert any("no figures: v(xdut.ready) low" in note for note in notes)

    # and the other way round: no whole regulation cycle leaves vnn and ripple out
    monkeypatch.setattr(nvg, "measure", lambda columns: ({"startup_us": 2.0}, ["start"]))
    flat = block_columns()
    flat["v(xnvg.pump_en)"] = np.zeros_like(flat["time"])
    monkeypatch.setattr(nvg, "read_run", lambda path, names=None: flat)
    figures, notes = nvg.run_ramp(RAMP, tmp_path, "header", "netlist")
    assert set(figures) == {"startup_us", "vstress_v"}
    assert any("no whole regulation cycle" in note for note in notes)
