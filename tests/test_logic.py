import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tb" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_driver", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_figure_known():
    assert logic.figure("misses: table 0\nfailures = 17\n", "failures") == 17
    assert logic.figure("reset_unknown = 0", "reset_unknown") == 0


@pytest.mark.parametrize("output", [
    "no figure here\n",
    "failures = 1\nfailures = 2\n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures =\n",
])
def test_figure_missing_twice_or_garbled_fails(output):
    with pytest.raises(logic.LogicError):
        logic.figure(output, "failures")


def test_missing_model_fails_with_no_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       RFSW_MODEL_SOURCE=str(tmp_path / "absent.sv"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "model source missing" in result.stderr
    assert "=" not in result.stdout


def test_reset_test_clean_sequencer(tmp_path):
    output, unknown = logic.reset_test("reset_rtl", [logic.SEQUENCER], tmp_path)
    assert unknown == 0
    assert "1228 samples" in output


def test_reset_test_counts_an_unreset_flop(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.SEQUENCER, copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "idle_unreset.patch")], cwd=copy,
                   check=True)
    _, unknown = logic.reset_test("reset_unreset", [copy / "rtl" / "rfsw_seq.sv"], tmp_path)
    # idle unknown from the reset at 3 ns to the first sampled edge at 40 ns, 0.25 ns samples
    assert unknown == 148


def test_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module logic_reset; initial begin $display(\"x\") end\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate("broken", "logic_reset", [source], tmp_path)


def test_run_without_finish_fails(tmp_path):
    source = tmp_path / "short.sv"
    source.write_text("module logic_reset; initial $display(\"reset_unknown = 0\"); endmodule\n")
    with pytest.raises(logic.LogicError, match="before its \\$finish"):
        logic.simulate("short", "logic_reset", [source], tmp_path)


def test_missing_gate_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "GATES", tmp_path / "absent.json")
    with pytest.raises(logic.LogicError, match="gate netlist missing"):
        logic.gate_netlist(tmp_path)
