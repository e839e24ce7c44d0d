import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import dsb_p1db  # noqa: E402


def test_schedule_levels_and_windows():
    points, windows = dsb_p1db.tone_schedule([(0.0, 0.0), (12.0, 1.5e-9)], ramp_s=1e-9, step_s=0.5e-9, keep_s=2e-9)
    # 0 dBm: 0.632 V peak open-circuit into 50 ohm; 12 dBm: 2.518 V
    assert points[1] == pytest.approx((1e-9, 0.6325), rel=1e-3)
    assert points[3] == pytest.approx((3.5e-9, 2.518), rel=1e-3)
    assert [time for window in windows for time in window] == pytest.approx([1e-9, 3e-9, 5e-9, 7e-9])
    # the level holds over its settling and kept window, then steps
    assert points[2][1] == points[1][1] and points[4][1] == points[3][1]
    assert [time for time, _ in points] == sorted(time for time, _ in points)


def test_schedule_refuses_nothing_and_negative_settling():
    with pytest.raises(ValueError):
        dsb_p1db.tone_schedule([])
    with pytest.raises(ValueError, match="negative"):
        dsb_p1db.tone_schedule([(12.0, -1e-9)])


def test_pwl_text_holds_the_last_level():
    text = dsb_p1db.pwl_text([(0.0, 0.0), (1e-9, 2.0)])
    assert text == "0, 0, 1e-09, 2, 1, 2"


def test_read_clamp_and_rails_known_and_garbled():
    assert dsb_p1db.read_clamp("x\nclamp 1.1559 1.2\n") == pytest.approx(1.1559)
    assert dsb_p1db.read_rails("rails -0.562 1.163\n") == pytest.approx((-0.562, 1.163))
    for reader, good in ((dsb_p1db.read_clamp, "clamp 1.15 1.2\n"), (dsb_p1db.read_rails, "rails -0.5 1.1\n")):
        with pytest.raises(ValueError, match="no single"):
            reader("nothing\n")
        with pytest.raises(ValueError, match="no single"):
            reader(good + good)
        with pytest.raises(ValueError, match="unparsed"):
            reader(good.replace("1.1", "x").replace("1.15", "x"))


def test_window_data_brackets_the_window():
    time = np.linspace(0, 4e-9, 4001)
    vectors = {"v(tx)": np.sin(2 * math.pi * 28e9 * time)}
    part_time, part = dsb_p1db.window_data(time, vectors, (1e-9 + 3e-13, 3e-9 - 3e-13))
    assert part_time[0] <= 1e-9 + 3e-13 and part_time[-1] >= 3e-9 - 3e-13
    assert len(part["v(tx)"]) == len(part_time)
    with pytest.raises(ValueError, match="not covered"):
        dsb_p1db.window_data(time, vectors, (3e-9, 5e-9))


CASES = ROOT / "tests" / "cases"


def test_read_raw_and_state_at_known():
    time, nodes = dsb_p1db.read_raw(CASES / "settle_small_raw.txt")
    # currents, device-internal nodes, bench-source nodes and the RF network's nodes are left out
    assert sorted(nodes) == ["gate_tx", "vnn"]
    assert time == pytest.approx([1e-6, 2e-6, 3e-6])
    # the last point not after the moment, not the next one
    assert dsb_p1db.state_at(time, nodes, 2.5e-6) == pytest.approx({"vnn": -0.55, "gate_tx": 1.15})
    assert dsb_p1db.state_at(time, nodes, 3e-6) == pytest.approx({"vnn": -0.60, "gate_tx": -0.60})
    with pytest.raises(ValueError, match="outside"):
        dsb_p1db.state_at(time, nodes, 4e-6)


def test_read_raw_garbled_and_cut(tmp_path):
    text = (CASES / "settle_small_raw.txt").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex(" 2\t")])
    with pytest.raises(ValueError, match="not a whole"):
        dsb_p1db.read_raw(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("-0.55", "x"))
    with pytest.raises(ValueError, match="not a whole"):
        dsb_p1db.read_raw(garbled)


def test_ic_lines_hold_every_node():
    lines = dsb_p1db.ic_lines({"b": 1.0, "a": -0.55, "c": 0.1}, width=2)
    assert lines == [".ic v(a)=-0.55 v(b)=1", ".ic v(c)=0.1"]
