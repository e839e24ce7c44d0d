import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import compression  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQ = compression.FREQ


def cubic_gain_db(power_dbm, gain=0.8, p1db_dbm=15.0):
    """Transducer gain of y = a1 x - a3 x^3 driven at the source, through the tone's Fourier integral."""
    peak = compression.source_peak(power_dbm)
    # 1 dB down where 0.75 a3/a1 A^2 = 1 - 10^(-1/20), A the available-power peak at the input
    a_1db = compression.source_peak(p1db_dbm) / 2
    ratio = (1 - 10 ** (-1 / 20)) / (0.75 * a_1db ** 2)
    time = np.linspace(0, 5e-9, 5001)
    source = peak * np.sin(2 * np.pi * FREQ * time)
    x = source / 2
    output = gain * (x - ratio * x ** 3)
    value, change = compression.level_gain(time, source, output)
    assert compression.settled(change)
    return value


def test_source_peak():
    # 12 dBm available from 50 ohm: 2.518 V peak open circuit, 1.26 V into a match
    assert compression.source_peak(12.0) == pytest.approx(2.5178, abs=1e-3)
    assert compression.source_peak(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-9)


def test_linear_gain_known():
    # output = 0.5 of the matched input: 20 log10(2 * 0.5 * 0.5) = -6.02 dB
    time = np.linspace(0, 3e-9, 3001)
    source = 2.0 * np.sin(2 * np.pi * FREQ * time + 0.3)
    gain, change = compression.level_gain(time, source, 0.25 * source)
    assert gain == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert change == pytest.approx(0.0, abs=1e-6)


def scanned_p1db(p1db_dbm):
    """1 dB below the 0 dBm gain, by a fine scan."""
    powers = np.arange(0.0, p1db_dbm + 3.0, 0.02)
    reference = cubic_gain_db(0.0, p1db_dbm=p1db_dbm)
    compressions = np.array([reference - cubic_gain_db(p, p1db_dbm=p1db_dbm) for p in powers])
    return float(np.interp(1.0, compressions, powers))


def test_cubic_compressor_found():
    p1db, lower_bound, compressions, failed = compression.search(cubic_gain_db)
    assert not lower_bound and failed is None
    # the 0 dBm reference is itself compressed by 0.03 dB, which moves the point by about 0.1 dB
    assert scanned_p1db(15.0) == pytest.approx(15.0, abs=0.2)
    assert p1db == pytest.approx(scanned_p1db(15.0), abs=0.1)
    assert compressions[15.0] < 1 < compressions[18.0]
    assert 21.0 not in compressions


def test_cubic_compressor_below_first_level():
    p1db, lower_bound, compressions, _ = compression.search(lambda p: cubic_gain_db(p, p1db_dbm=8.0))
    assert not lower_bound
    assert 15.0 not in compressions
    assert p1db == pytest.approx(scanned_p1db(8.0), abs=0.1)


def test_no_compression_is_a_lower_bound():
    calls = []

    def linear(power):
        calls.append(power)
        return -2.0

    p1db, lower_bound, _, failed = compression.search(linear)
    assert lower_bound and p1db == 24.0 and failed is None
    assert calls == [0.0, 12.0, 15.0, 18.0, 21.0, 24.0]
    lines = compression.report(p1db, lower_bound, 1.2)
    assert lines[0] == "ip1db_dbm = 24.000"
    assert "lower bound" in lines[1]
    assert lines[2] == "vstress_v = 1.2000"
    assert not any("lower bound" in line for line in compression.report(15.0, False, 1.2))


def test_simulator_stop_above_first_level_is_a_lower_bound():
    def breaks(power):
        if power >= 18.0:
            raise compression.SimulationError("timestep too small")
        return -2.0 - 0.01 * power

    p1db, lower_bound, compressions, failed = compression.search(breaks)
    assert lower_bound and p1db == 15.0 and failed == 18.0
    lines = compression.report(p1db, lower_bound, 2.0, failed)
    assert lines[0] == "ip1db_dbm = 15.000"
    assert "stopped at 18 dBm" in lines[1] and "lower bound" in lines[1]


def test_simulator_stop_at_first_level_fails():
    def breaks(power):
        if power >= 12.0:
            raise compression.SimulationError("timestep too small")
        return -2.0

    with pytest.raises(compression.SimulationError):
        compression.search(breaks)


@pytest.mark.parametrize("direction", [+1, -1])
def test_settling_detects_drift_either_way(direction):
    time = np.linspace(0, 5e-9, 5001)
    source = 2.0 * np.sin(2 * np.pi * FREQ * time)
    # 0.1 dB of drift over the window, up or down
    envelope = 10 ** (direction * 0.1 * (time / time[-1]) / 20)
    gain, change = compression.level_gain(time, source, 0.5 * envelope * source)
    assert not compression.settled(change)
    assert np.sign(change) == direction
    assert abs(change) == pytest.approx(0.08, abs=0.01)


def stress_vectors(tx_peak, rx_peak):
    time = np.linspace(0, 1e-9, 101)
    tone = np.sin(2 * np.pi * FREQ * time)
    vectors = {}
    for name, drain, gate, source, body in compression.devices():
        for node in (drain, gate, source, body):
            vectors[node] = np.zeros_like(time)
    # gate-drain of the RX arm's first device, drain-source of the TX arm's second
    vectors["v(xrf.xcore.xrx.g1)"] = -0.5 * rx_peak * tone
    vectors["v(xrf.dr)"] = 0.5 * rx_peak * tone
    vectors["v(xrf.xcore.xtx.n2)"] = tx_peak * tone
    return vectors


@pytest.mark.parametrize("tx_peak,rx_peak,device,pair", [
    (1.3, 1.5, "rx.m1", "gd"),
    (1.5, 1.3, "tx.m2", "gs"),
])
def test_stress_worst_in_both_orders(tx_peak, rx_peak, device, pair):
    peak, name, which = compression.stress(stress_vectors(tx_peak, rx_peak))
    assert peak == pytest.approx(max(tx_peak, rx_peak), abs=0.02)
    assert name == device and which == pair


def test_missing_level_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        compression.read_level(tmp_path / "absent.txt")


def test_garbled_level_file_fails():
    with pytest.raises(ValueError):
        compression.read_level(CASES / "compression_garbled.txt")


def test_short_data_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        compression.level_gain(time, np.sin(time), np.sin(time))


def test_missing_node_fails():
    vectors = stress_vectors(1.0, 1.0)
    del vectors["v(xrf.xcore.xtx.p2)"]
    with pytest.raises(KeyError):
        compression.stress(vectors)


ARM_OF = """.subckt rfsw_arm a b d s g c vdd vss
{devices}XRB1 c d vss rppd w=1u l=26u
.ends rfsw_arm
.subckt other x y
XM9 x y x y sg13_lv_nmos w=1u l=0.13u
.ends other
"""


def arm_netlist(count):
    line = "XM{k} n{k} g{k} n{j} p{k} sg13_lv_nmos w=100u l=0.13u ng=20\n"
    return ARM_OF.format(devices="".join(line.format(k=k, j=k + 1) for k in range(count)))


def test_stack_count_known():
    assert compression.stack_devices(arm_netlist(3)) == 3
    assert compression.stack_devices(arm_netlist(4)) == 4


def test_stack_count_of_extracted_core():
    flat = (".subckt rfsw_core ant tx\n"
            "X_1 dt xtx.g1 xtx.n1 xtx.p1 sg13_lv_nmos w=5e-06 l=1.3e-07\n"
            "X_2 xtx.n1 xtx.g2 xtx.n2 xtx.p2 sg13_lv_nmos w=5e-06 l=1.3e-07\n"
            "X_3 xtx.n1 xtx.g2 xtx.n2 xtx.p2 sg13_lv_nmos w=5e-06 l=1.3e-07\n"
            "Cw1 xtx.g1 vss 1e-15\n"
            "X_4 xrx.n1 xrx.g1 dr xrx.p1 sg13_lv_nmos w=5e-06 l=1.3e-07\n"
            ".ends rfsw_core\n")
    assert compression.stack_devices(flat) == 2
    assert compression.stack_devices(flat.replace("X_2", "X_2 xtx.n2 xtx.g3 st xtx.p3 sg13_lv_nmos\nX_9")) == 3


def test_stack_count_without_arm_fails():
    with pytest.raises(ValueError):
        compression.stack_devices("* flat netlist\nXM1 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(ValueError):
        compression.stack_devices(".subckt rfsw_core a b\nXM1 a net_3 b vss sg13_lv_nmos w=1u l=0.13u\n.ends rfsw_core\n")
