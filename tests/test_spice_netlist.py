import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "spice_netlist.py"
SEQ_PORTS = "clk rst_n pd sel_tx arm_ok g_tx c_tx g_rx c_rx idle"


def run(netlist, kit, output, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--kit", str(kit),
                           "-o", str(output), *extra], capture_output=True, text=True)


def instances(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    return {words[0]: words[1:] for words in lines}


def edited_case(tmp_path, edit):
    design = json.loads((CASES / "netlist_small.json").read_text())
    edit(design["modules"]["arm_case"])
    path = tmp_path / "case.json"
    path.write_text(json.dumps(design))
    return path


def test_known_netlist(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "netlist_small.json", CASES / "netlist_kit.spice", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "netlist_small.spice").read_text()


def test_pin_order_follows_subckt_line(tmp_path):
    kit = (CASES / "netlist_kit.spice").read_text()
    kit = kit.replace(".subckt sg13g2_nor2b_1 Y A B_N VDD VSS", ".subckt sg13g2_nor2b_1 B_N VSS Y A VDD")
    kit = kit.replace(".subckt sg13g2_dfrbp_1 Q Q_N CLK\n+ D RESET_B VDD VSS",
                      ".subckt sg13g2_dfrbp_1 D CLK Q_N Q RESET_B VDD VSS")
    kit_path = tmp_path / "kit.spice"
    kit_path.write_text(kit)
    output = tmp_path / "out.spice"
    result = run(CASES / "netlist_small.json", kit_path, output)
    assert result.returncode == 0, result.stderr
    cells = instances(output.read_text())
    assert cells["Xcell1"] == ["request", "vss", "net9", "enable", "vdd", "sg13g2_nor2b_1"]
    assert cells["Xstate"] == ["net9", "clk", "state_off", "state_on", "rst_n", "vdd", "vss",
                               "sg13g2_dfrbp_1"]


def test_port_order_given(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "netlist_small.json", CASES / "netlist_kit.spice", output,
                 "--ports", "ready off on request enable rst_n clk")
    assert result.returncode == 0, result.stderr
    assert ".subckt arm_case ready off on request enable rst_n clk vdd vss" in output.read_text()


def test_port_list_mismatch_fails(tmp_path):
    result = run(CASES / "netlist_small.json", CASES / "netlist_kit.spice", tmp_path / "out.spice",
                 "--ports", "clk rst_n enable request on off")
    assert result.returncode != 0
    assert "ready" in result.stderr


def test_unknown_cell_fails(tmp_path):
    def edit(module):
        module["cells"]["state"]["type"] = "sg13g2_dfrbp_9"
    output = tmp_path / "out.spice"
    result = run(edited_case(tmp_path, edit), CASES / "netlist_kit.spice", output)
    assert result.returncode != 0
    assert "sg13g2_dfrbp_9" in result.stderr
    assert not output.exists()


def test_unmapped_pin_fails(tmp_path):
    def edit(module):
        module["cells"]["on_driver"]["connections"]["Z"] = [10]
    result = run(edited_case(tmp_path, edit), CASES / "netlist_kit.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "pin Z" in result.stderr


def test_unconnected_input_fails(tmp_path):
    def edit(module):
        del module["cells"]["state"]["connections"]["RESET_B"]
    result = run(edited_case(tmp_path, edit), CASES / "netlist_kit.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "RESET_B" in result.stderr


def test_undriven_net_fails(tmp_path):
    def edit(module):
        del module["cells"]["$abc$41$auto$blifparse.cc:397:parse_blif$42"]
    result = run(edited_case(tmp_path, edit), CASES / "netlist_kit.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "nothing drives" in result.stderr


def test_low_constant_gets_tie_cell(tmp_path):
    def edit(module):
        module["cells"]["$auto$ff.cc:337:slice$7"]["connections"]["D"] = ["0"]
    output = tmp_path / "out.spice"
    result = run(edited_case(tmp_path, edit), CASES / "netlist_kit.spice", output)
    assert result.returncode == 0, result.stderr
    cells = instances(output.read_text())
    assert cells["Xtie_low"] == ["tie_low", "vdd", "vss", "sg13g2_tielo"]
    assert cells["Xcell2"][3] == "tie_low"


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "netlist_small.json").read_text()[:700])
    result = run(garbled, CASES / "netlist_kit.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "not a Yosys JSON netlist" in result.stderr


def test_missing_files_fail(tmp_path):
    result = run(tmp_path / "absent.json", CASES / "netlist_kit.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    result = run(CASES / "netlist_small.json", tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0


def test_sequencer_takes_c_from_q_n(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    netlist = tmp_path / "rfsw_seq.json"
    environment = dict(os.environ, TMPDIR="/tmp", SEQ_JSON=str(netlist))
    synthesis = subprocess.run(["yosys", "-q", "-c", "rtl/synth.tcl"], cwd=ROOT, env=environment,
                               capture_output=True, text=True)
    assert synthesis.returncode == 0, synthesis.stderr
    output = tmp_path / "rfsw_seq.spice"
    result = run(netlist, kit, output, "--top", "rfsw_seq", "--ports", SEQ_PORTS)
    assert result.returncode == 0, result.stderr

    text = output.read_text()
    assert f".subckt rfsw_seq {SEQ_PORTS} vdd vss" in text
    cells = instances(text)
    driver_input = {words[0]: words[1] for words in cells.values() if words[-1] == "sg13g2_buf_4"}
    flops = [words for words in cells.values() if words[-1] == "sg13g2_dfrbp_1"]
    for arm in ("tx", "rx"):
        flop = [words for words in flops if words[0] == driver_input[f"g_{arm}"]]
        assert len(flop) == 1
        assert driver_input[f"c_{arm}"] == flop[0][1]

    # arm_ok through two flops on clk, both cleared by rst_n, the second feeding the logic
    sync = {words[2]: words for words in cells.values()
            if words[-1] == "sg13g2_dfrbpq_1" and words[1] == "clk" and words[3] == "rst_n"}
    assert "arm_ok" in sync
    second = sync.get(sync["arm_ok"][0])
    assert second is not None
    users = [words for words in cells.values() if second[0] in words[1:-3]]
    assert users and all(words[-1] != "sg13g2_dfrbpq_1" for words in users)
