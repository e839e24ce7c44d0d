import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_compare  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROUTED = (CASES / "compare_routed.v").read_text()


def differences(tmp_path, routed_text):
    routed = tmp_path / "routed.v"
    routed.write_text(routed_text)
    kit = netlist_compare.read_subcircuits(CASES / "netlist_kit.spice")
    return netlist_compare.compare(netlist_compare.read_verilog(routed, "arm_case"),
                                   netlist_compare.read_spice(CASES / "netlist_small.spice", kit,
                                                              "arm_case"))


def test_same_circuit_under_other_names(tmp_path):
    assert differences(tmp_path, ROUTED) == []


def test_inserted_port_buffer_is_a_difference(tmp_path):
    text = ROUTED.replace(" sg13g2_buf_4 off_driver (.A(state_off),\n    .X(off));",
                          " sg13g2_buf_4 off_driver (.A(state_off),\n    .X(off_inner));\n"
                          " sg13g2_buf_8 output1 (.A(off_inner), .X(off));")
    found = differences(tmp_path, text)
    assert any("sg13g2_buf_8: 1 routed (output1), 0 simulated" in line for line in found)


def test_antenna_diode_is_a_difference(tmp_path):
    text = ROUTED.replace(" sg13g2_tiehi", " sg13g2_antennanp ANTENNA_1 (.A(clk));\n sg13g2_tiehi")
    assert any(line.startswith("sg13g2_antennanp") for line in differences(tmp_path, text))


def test_swapped_inputs_are_a_difference(tmp_path):
    text = ROUTED.replace(".B_N(request),\n    .A(enable)", ".B_N(enable),\n    .A(request)")
    found = differences(tmp_path, text)
    assert found and all(line.startswith("connections differ") for line in found)


def test_swapped_drivers_are_a_difference(tmp_path):
    text = ROUTED.replace("(.X(on),", "(.X(off_swap),").replace(".X(off));", ".X(on));")
    text = text.replace("(.X(off_swap),", "(.X(off),")
    assert differences(tmp_path, text)


def test_renamed_rtl_cell_is_a_difference(tmp_path):
    text = ROUTED.replace(" sg13g2_dfrbp_1 state (", " sg13g2_dfrbp_1 state_reg (")
    assert differences(tmp_path, text) == ["state of the simulated netlist is routed as state_reg"]


def test_missing_cell_is_a_difference(tmp_path):
    text = ROUTED.replace(" sg13g2_tiehi tie_high (.L_HI(tie));\n", "")
    assert any(line.startswith("sg13g2_tiehi: 0 routed") for line in differences(tmp_path, text))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("endmodule", ""),
    lambda text: text.replace("(.L_HI(tie))", "(tie)"),
    lambda text: text.replace(" wire tie;", " wire tie;\n assign tie = 1'b1;"),
    lambda text: text.replace(" wire tie;", " wire tie; #"),
    lambda text: text.replace(".CLK(clk));\n sg13g2_buf_4 on", ".CLK(clk), .CLK(clk));\n sg13g2_buf_4 on"),
])
def test_garbled_verilog_fails(tmp_path, edit):
    with pytest.raises(netlist_compare.NetlistError):
        differences(tmp_path, edit(ROUTED))


def test_missing_files_fail(tmp_path):
    with pytest.raises(netlist_compare.NetlistError):
        netlist_compare.read_verilog(tmp_path / "absent.v")
    with pytest.raises(netlist_compare.NetlistError):
        netlist_compare.read_subcircuits(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", ["R1 on off 1k", "Xextra on off vdd vss sg13g2_buf_9",
                                  "Xshort on vdd vss sg13g2_buf_4"])
def test_garbled_spice_fails(tmp_path, line):
    text = (CASES / "netlist_small.spice").read_text().replace(".ends", f"{line}\n.ends")
    path = tmp_path / "simulated.spice"
    path.write_text(text)
    kit = netlist_compare.read_subcircuits(CASES / "netlist_kit.spice")
    with pytest.raises(netlist_compare.NetlistError):
        netlist_compare.read_spice(path, kit, "arm_case")
