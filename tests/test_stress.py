import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import stress  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_devices_flattened_with_vector_names():
    found = stress.devices(CASES / "stress_top.sp")
    assert [device.path for device in found] == ["xtop.xm1", "xtop.xm2"]
    # inner net prefixed, pins mapped to the parent's nets, the kit cell skipped
    assert found[0] == stress.Device("xtop.xm1", "d", "g", "xtop.mid", "b")
    assert found[1] == stress.Device("xtop.xm2", "xtop.mid", "g", "out", "b")
    assert stress.devices(CASES / "stress_top.sp", within="xtop")[1].path == "xtop.xm2"


def test_missing_include_and_no_devices_fail(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include nowhere.spice\n.end\n")
    with pytest.raises(stress.StressError, match="not found"):
        stress.devices(deck)
    deck.write_text("* deck\nR1 a 0 1k\n.end\n")
    with pytest.raises(stress.StressError, match="no kit MOS"):
        stress.devices(deck)
    with pytest.raises(stress.StressError, match="not found|cannot read"):
        stress.devices(tmp_path / "absent.sp")


def test_wrong_pin_count_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.subckt blk a b\nXM1 a b 0 0 sg13_lv_nmos w=1u\n.ends\nX1 n1 blk\n.end\n")
    with pytest.raises(stress.StressError, match="1 nets for the 2 pins"):
        stress.devices(deck)


def test_worst_in_both_orders():
    peaks = [(1.2, "xa.xm1", "gd"), (1.5, "xb.xm2", "db"), (0.3, "xa.xm1", "sb")]
    assert stress.worst(peaks) == (1.5, "xb.xm2", "db")
    assert stress.worst(list(reversed(peaks))) == (1.5, "xb.xm2", "db")
    blocks = stress.worst_by_block([(0.9, "xdut.xnvg.xpump.xm1", "gs"), (1.1, "xdut.xnvg.xdet.xm4", "gb"),
                                    (1.4, "xdut.xrf.xcore.xm3", "db")])
    assert blocks["xdut.xnvg"] == (1.1, "xdut.xnvg.xdet.xm4", "gb")
    assert blocks["xdut.xrf"][0] == 1.4
    with pytest.raises(stress.StressError):
        stress.worst([])


def test_read_pairs_garbled_and_missing():
    good = "stress_pair xdut.xm1 1 2 3 4 5 6\n"
    assert stress.worst(stress.read_pairs(good)) == (6.0, "xdut.xm1", "sb")
    with pytest.raises(stress.StressError, match="unparsed"):
        stress.read_pairs("stress_pair xdut.xm1 1 2 3 nan? 5 6\n")
    with pytest.raises(stress.StressError, match="unparsed"):
        stress.read_pairs("stress_pair xdut.xm1 1 2 3\n")
    with pytest.raises(stress.StressError, match="no stress lines"):
        stress.read_pairs("nothing here\n")
    with pytest.raises(stress.StressError, match="1 devices printed, 2 expected"):
        stress.read_pairs(good, expected=2)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_peaks_from_ngspice(tmp_path):
    # drain 0.2 + 1.0 sin, gate -0.5 V: gate-drain peaks at 1.7 V on the first device; the second
    # device's drain is 2/3 of the drain and its source 1/3 (three 1 kohm in series)
    found = stress.devices(CASES / "stress_top.sp")
    text = (CASES / "stress_top.sp").read_text().replace("STRESS_LINES", "\n".join(stress.control_lines(found)))
    shutil.copy(CASES / "stress_block.spice", tmp_path)
    (tmp_path / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    peaks = stress.read_pairs(run.stdout, expected=2)
    volts, device, pair = stress.worst(peaks)
    assert (device, pair) == ("xtop.xm1", "gd")
    assert volts == pytest.approx(1.7, abs=0.01)
    second = {pair: value for value, path, pair in peaks if path == "xtop.xm2"}
    assert second["ds"] == pytest.approx(1.2 / 3, abs=0.01)
    assert second["sb"] == pytest.approx(abs(-0.8 / 3 - 0.1), abs=0.01)


def test_probed_puts_saves_and_peaks_in(tmp_path):
    text = (CASES / "stress_top.sp").read_text().replace("STRESS_LINES", "")
    text = text.replace(".control", "STRESS_SAVES\n.control")
    (tmp_path / "stress_block.spice").write_text((CASES / "stress_block.spice").read_text())
    probed, found = stress.probed(text, tmp_path / "probe.sp", within="xtop")
    assert [device.path for device in found] == ["xtop.xm1", "xtop.xm2"]
    assert "STRESS_SAVES" not in probed and ".save v(b) v(d) v(g) v(out) v(xtop.mid)" in probed
    lines = probed.splitlines()
    assert lines.index(".endc") > max(k for k, line in enumerate(lines) if line.startswith("echo \"stress_pair"))
    with pytest.raises(stress.StressError, match="no STRESS_SAVES"):
        stress.probed(text.replace("STRESS_SAVES", ""), tmp_path / "probe.sp")


def test_bench_figures_exactly_once():
    import stress_bench
    output = "rout_up_ohm = 330.7\nvhi0                =  1.2e+00\nfall_ns = 7.75e-02\n"
    assert stress_bench.figures(output, ["rout_up_ohm", "fall_ns"]) == [("rout_up_ohm", 330.7), ("fall_ns", 0.0775)]
    with pytest.raises(ValueError, match="no figure rout_down_ohm"):
        stress_bench.figures(output, ["rout_down_ohm"])
    with pytest.raises(ValueError, match="printed twice"):
        stress_bench.figures(output + "fall_ns = 1\n", ["fall_ns"])
