import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "extracted_netlist.py"
# the script names nets with KLayout's netlist comparer, from the extractor's environment (make kpex)
KLAYOUT_PYTHON = ROOT / "build" / "kpex-venv" / "bin" / "python"
sys.path.insert(0, str(ROOT / "scripts"))

import extracted_netlist  # noqa: E402


def python():
    assert KLAYOUT_PYTHON.exists(), f"{KLAYOUT_PYTHON} is missing: run make kpex"
    return str(KLAYOUT_PYTHON)


def run(extraction, output, schematic=CASES / "extraction_small_schematic.spice"):
    return subprocess.run([python(), str(SCRIPT), str(extraction), "--schematic", str(schematic),
                           "--cell", "small", "-o", str(output)], capture_output=True, text=True)


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("Cw"):
            _, a, b, value = line.split()
            found[tuple(sorted((a, b)))] = float(value)
    return found


def test_known_netlist(tmp_path):
    output = tmp_path / "small.spice"
    result = run(CASES / "extraction_small.spice", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    lines = text.splitlines()
    assert lines[1] == ".subckt small in out bias vss"
    assert "X_2 in g vss rppd w=5e-07 l=5e-06 ps=0 b=0" in lines
    assert "X_3 out g in vss sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06" in lines
    assert "ptap1" not in text and "sub!" not in text and "m=1" not in text
    # $9 floats: 1, 2 and 3 fF to in, out and the substrate, 6 fF in all
    expected = {("in", "out"): 1e-15 + 1e-15 * 2e-15 / 6e-15, ("in", "vss"): 1e-15 * 3e-15 / 6e-15,
                ("out", "vss"): 0.5e-15 + 2e-15 * 3e-15 / 6e-15}
    found = capacitors(text)
    assert found.keys() == expected.keys()
    for pair, farads in expected.items():
        assert found[pair] == pytest.approx(farads, rel=1e-5)


def test_floating_elimination_either_order():
    forward = extracted_netlist.eliminate_floating([("a", "f", 1.0), ("f", "b", 3.0)], {"a", "b"})
    backward = extracted_netlist.eliminate_floating([("b", "f", 3.0), ("f", "a", 1.0)], {"a", "b"})
    assert forward == backward == [("a", "b", 0.75)]


def test_chain_of_floating_nodes():
    # two 2 F capacitors in series through f1, then 1 F from f2: 1 F and 1 F in series
    wiring = extracted_netlist.eliminate_floating([("a", "f1", 2.0), ("f1", "f2", 2.0), ("f2", "b", 1.0)], {"a", "b"})
    assert wiring == [("a", "b", pytest.approx(0.5))]


def test_unlabelled_port_fails(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text((CASES / "extraction_small.spice").read_text().replace("bias", "\\$7"))
    result = run(case, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "no labelled net for the port bias" in result.stderr


def test_shorted_ports_fail(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text((CASES / "extraction_small.spice").read_text().replace("X$1 vss sub! ptap1", "X$1 vss sub! ptap1\nX$9 in vss ptap1"))
    result = run(case, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "are one net in the layout" in result.stderr


def test_garbled_value_fails(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text((CASES / "extraction_small.spice").read_text().replace("Cext_1 in out 1f", "Cext_1 in out one"))
    result = run(case, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "cannot read the value" in result.stderr


def test_unknown_element_fails(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text((CASES / "extraction_small.spice").read_text().replace("Cext_1 in out 1f", "Rext_1 in out 10"))
    result = run(case, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "neither a kit device nor a wiring capacitor" in result.stderr


def test_missing_cell_and_file_fail(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text((CASES / "extraction_small.spice").read_text().replace(".SUBCKT small", ".SUBCKT other"))
    assert "has no .subckt small" in run(case, tmp_path / "out.spice").stderr
    missing = run(tmp_path / "nothing.spice", tmp_path / "out.spice")
    assert missing.returncode == 1
    assert "cannot read" in missing.stderr
    assert not (tmp_path / "out.spice").exists()


def test_inner_nets_take_the_schematic_flat_names(tmp_path):
    output = tmp_path / "pair.spice"
    result = subprocess.run([python(), str(SCRIPT), str(CASES / "extraction_arms.spice"), "--schematic",
                             str(CASES / "extraction_arms_schematic.spice"), "--cell", "pair", "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt pair b2 a2 b1 a1 vss"
    assert "X_2 xleft.mid b1 vss rhigh w=5e-07 l=5e-06 ps=0 b=0" in lines
    assert "X_5 a2 xright.mid vss rppd w=5e-07 l=5e-06 ps=0 b=0" in lines
    assert "Cw3 xleft.mid xright.mid 7e-18" in lines


def test_untapped_substrate_is_joined_and_noted(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text((CASES / "extraction_small.spice").read_text().replace("X$1 vss sub! ptap1\n", ""))
    result = run(case, tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert "no tap joins sub! to vss" in result.stdout
    assert ("out", "vss") in capacitors((tmp_path / "out.spice").read_text())


def run_pair(case, output):
    return subprocess.run([python(), str(SCRIPT), str(case), "--schematic", str(CASES / "extraction_arms_schematic.spice"),
                           "--cell", "pair", "-o", str(output)], capture_output=True, text=True)


def test_layout_unlike_the_schematic_fails_and_keeps_its_names(tmp_path):
    # a strap across XR2 of the left half joins mid and b1
    case = tmp_path / "case.spice"
    case.write_text((CASES / "extraction_arms.spice").read_text().replace("X$2 \\$1.mid b1", "X$2 b1 b1"))
    output = tmp_path / "pair.spice"
    result = run_pair(case, output)
    assert result.returncode == 1
    assert "the layout differs from the schematic" in result.stdout
    text = output.read_text()
    assert "xleft.mid" not in text and "xright.mid" not in text
    assert "X_2 b1 b1 vss rhigh" in text


def test_size_off_by_more_than_one_percent_fails(tmp_path):
    case = tmp_path / "case.spice"
    original = (CASES / "extraction_arms.spice").read_text()
    case.write_text(original.replace("X$3 \\$2.mid b2 sub! rhigh w=5e-07 l=5e-06", "X$3 \\$2.mid b2 sub! rhigh w=5e-07 l=5.1e-06"))
    result = run_pair(case, tmp_path / "pair.spice")
    assert result.returncode == 1
    assert "the layout differs from the schematic" in result.stdout
    case.write_text(original.replace("X$3 \\$2.mid b2 sub! rhigh w=5e-07 l=5e-06", "X$3 \\$2.mid b2 sub! rhigh w=5e-07 l=5.04e-06"))
    assert run_pair(case, tmp_path / "pair.spice").returncode == 0


def test_parallel_fingers_count_as_one_device(tmp_path):
    # the schematic's 1 um device drawn as two fingers of 0.5 um, source and drain swapped on the second
    case = tmp_path / "case.spice"
    case.write_text((CASES / "extraction_small.spice").read_text().replace(
        "X$3 out \\$4 in sub! sg13_lv_nmos w=1e-06", "X$5 in \\$4 out sub! sg13_lv_nmos w=5e-07 l=1.3e-07\nX$3 out \\$4 in sub! sg13_lv_nmos w=5e-07"))
    result = run(case, tmp_path / "out.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    case.write_text(case.read_text().replace("X$5 in \\$4 out sub! sg13_lv_nmos w=5e-07", "X$5 in \\$4 out sub! sg13_lv_nmos w=6e-07"))
    result = run(case, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "size of" in result.stdout


def test_fingers_merge_with_their_junctions():
    fingers = [("X1", ["d", "g", "s", "b"], "sg13_lv_nmos", ["w=5e-06", "l=1.3e-07", "as=1e-12", "ad=2e-12", "ps=3e-06", "pd=4e-06"]),
               ("X2", ["s", "g", "d", "b"], "sg13_lv_nmos", ["w=5e-06", "l=1.3e-07", "as=10e-12", "ad=20e-12", "ps=30e-06", "pd=40e-06"]),
               ("X3", ["d", "g", "s", "b"], "sg13_lv_nmos", ["w=5e-06", "l=2.6e-07", "as=1e-12", "ad=1e-12", "ps=1e-06", "pd=1e-06"]),
               ("X4", ["d", "s", "b"], "rppd", ["w=5e-07", "l=5e-06"])]
    merged = extracted_netlist.merge_fingers(fingers)
    assert [device for device, *_ in merged] == ["X1", "X3", "X4"]
    name, nodes, model, words = merged[0]
    values = {word.split("=")[0]: float(word.split("=")[1]) for word in words}
    assert nodes == ["d", "g", "s", "b"]
    # the turned finger's source is the group's drain
    assert values["w"] == pytest.approx(10e-6) and values["ng"] == 2
    assert values["as"] == pytest.approx(21e-12) and values["ad"] == pytest.approx(12e-12)
    assert values["ps"] == pytest.approx(43e-6) and values["pd"] == pytest.approx(34e-6)
    assert merged[2] == fingers[3]
