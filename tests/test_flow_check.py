import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_check  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = CASES / "flow_report_slow.log"
FAST = CASES / "flow_report_fast.log"
DRC = CASES / "flow_drc_two.rpt"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_report_known_answer():
    report = flow_check.read_report(FAST)
    assert report["corner"] == "fast"
    assert report["setup_slack_ns"] == pytest.approx(7.6504)
    assert report["hold_slack_ns"] == pytest.approx(-0.1179)
    assert report["max_slew"] == 2
    assert report["unannotated"] == 1
    assert report["unconstrained"] == 1


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_of_both_corners_in_either_order(order):
    reports = [flow_check.read_report(path) for path in order]
    setup, hold, violations, counts = flow_check.summary(reports, 2)
    assert setup == pytest.approx(7.3307)
    assert hold == pytest.approx(-0.1179)
    # router 2, slew 2 (fast), capacitance 1 (slow), unannotated 1 and unconstrained 1 (fast)
    assert violations == 7
    assert counts["max_capacitance"] == 1


def test_unconstrained_endpoints_counted(tmp_path):
    path = edited(tmp_path, FAST, "There is 1 unconstrained endpoint.",
                  "There are 5 unconstrained endpoints.")
    assert flow_check.read_report(path)["unconstrained"] == 5


def test_router_report_known_answer(tmp_path):
    assert flow_check.router_violations(DRC) == 2
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert flow_check.router_violations(empty) == 0


@pytest.mark.parametrize("old,new", [
    ("flow hold_slack_ns -0.1179\n", ""),
    ("flow hold_slack_ns -0.1179", "flow hold_slack_ns -0.1179\nflow hold_slack_ns 0.2"),
    ("flow hold_slack_ns -0.1179", "flow hold_slack_ns 0.1x"),
    ("flow max_slew 2", "flow max_slew two"),
    ("flow max_slew 2", "flow max_slew 2 3"),
    ("Found 0 partially unannotated drivers.\n", ""),
    ("[INFO ORD-0030]", "[ERROR STA-0562]"),
])
def test_garbled_report_fails(tmp_path, old, new):
    with pytest.raises(flow_check.ReportError):
        flow_check.read_report(edited(tmp_path, FAST, old, new))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(flow_check.ReportError):
        flow_check.read_report(tmp_path / "absent.log")
    with pytest.raises(flow_check.ReportError):
        flow_check.router_violations(tmp_path / "absent.rpt")
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("Short on Metal2\n")
    with pytest.raises(flow_check.ReportError):
        flow_check.router_violations(garbled)


def test_one_corner_or_a_repeated_one_fails():
    slow = flow_check.read_report(SLOW)
    with pytest.raises(flow_check.ReportError):
        flow_check.summary([slow], 0)
    with pytest.raises(flow_check.ReportError):
        flow_check.summary([slow, slow], 0)


def run(routed, *reports):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "flow_check.py"), *map(str, reports),
         "--drc", str(DRC), "--routed", str(routed),
         "--simulated", str(CASES / "netlist_small.spice"),
         "--kit", str(CASES / "netlist_kit.spice"), "--top", "arm_case"],
        capture_output=True, text=True)


def test_figures_printed():
    result = run(CASES / "compare_routed.v", SLOW, FAST)
    assert result.returncode == 0, result.stderr
    assert "setup_slack_ns = 7.3307\nhold_slack_ns = -0.1179\nviolations = 7\n" in result.stdout


def test_differing_netlist_fails_with_no_figures(tmp_path):
    routed = edited(tmp_path, CASES / "compare_routed.v", " sg13g2_dfrbp_1 state (",
                    " sg13g2_dfrbp_1 state_reg (")
    result = run(routed, SLOW, FAST)
    assert result.returncode != 0
    assert "routed as state_reg" in result.stderr
    assert "=" not in result.stdout
