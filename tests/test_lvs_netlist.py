import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "lvs_netlist.py"


def run(schematic, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(schematic), "-o", str(output)], capture_output=True, text=True)


def cards(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_known_netlist(tmp_path):
    output = tmp_path / "top.lvs.spice"
    result = run(CASES / "lvs_top.spice", output)
    assert result.returncode == 0, result.stderr
    assert cards(output.read_text()) == [
        [".subckt", "arm", "a", "b", "g", "vss"],
        ["CC1", "a", "d", "cap_cmim", "w=26u", "l=26u"],
        ["MM1", "d", "g1", "b", "p", "sg13_lv_nmos", "w=100u", "l=0.13u", "ng=20"],
        ["RR1", "g", "g1", "vss", "rhigh", "w=0.5u", "l=10u"],
        ["RR2", "p", "vss", "vss", "rppd", "w=0.5u", "l=13u"],
        ["DI1", "p", "w", "vss", "isolbox", "w=8.28u", "l=14.31u"],
        [".ends", "arm"],
        [".subckt", "top", "ant", "tx", "rx", "g", "vss"],
        ["XTX", "ant", "tx", "g", "vss", "arm"],
        ["XRX", "ant", "rx", "g", "vss", "arm"],
        [".ends", "top"],
    ]


def test_net_named_as_a_device_stays(tmp_path):
    schematic = tmp_path / "case.spice"
    schematic.write_text(".subckt c rppd b\nXA rppd b c2\n.ends c\n")
    output = tmp_path / "out.spice"
    assert run(schematic, output).returncode == 0
    assert cards(output.read_text())[1] == ["XA", "rppd", "b", "c2"]


def test_missing_include_fails(tmp_path):
    schematic = tmp_path / "case.spice"
    schematic.write_text(".include nowhere.spice\n.subckt c a b\n.ends c\n")
    output = tmp_path / "out.spice"
    result = run(schematic, output)
    assert result.returncode != 0
    assert "nowhere.spice" in result.stderr
    assert not output.exists()
