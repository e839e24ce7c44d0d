import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb"))
import sparam  # noqa: E402
import touchstone  # noqa: E402

Z0 = 50.0
FREQ = np.array([20e9, 28e9, 40e9])


def known_s():
    """ANT to TX through 10 ohm in series, RX a distinct leak, every entry different."""
    through = 2 * Z0 / (10 + 2 * Z0)
    match = 10 / (10 + 2 * Z0)
    return np.array([[match, through, 0.02 + 0.01j],
                     [through, match, 0.05j],
                     [0.02 + 0.01j, 0.05j, 0.3 - 0.1j]], complex)


def write_runs(folder, state, s):
    """Port voltages and source currents that the sparam deck would write for S at every point."""
    tag = state[0]
    for j, port in enumerate(sparam.PORTS):
        rows = []
        for f in FREQ:
            a = np.zeros(3, complex)
            a[j] = 1 / (2 * np.sqrt(Z0))
            b = s @ a
            values = [f]
            for x in list(np.sqrt(Z0) * (a + b)) + list(-(a - b) / np.sqrt(Z0)):
                values += [x.real, x.imag]
            rows.append(values)
        names = [f"v({p}_{tag})" for p in sparam.PORTS] + [f"i(v{p}_{tag})" for p in sparam.PORTS]
        header = "frequency " + " ".join(f"{n} {n}" for n in names)
        np.savetxt(folder / f"sparam_{state}_{port}.txt", np.array(rows), header=header, comments=" ")


def test_known_network_read_back(tmp_path):
    write_runs(tmp_path, "tx", known_s())
    net = touchstone.state_network(tmp_path, "tx", "tt_1p20V_27C", "sparam --corner {corner}")
    path = touchstone.write(net, tmp_path / "out")
    assert "source: sparam --corner tt_1p20V_27C" in path.read_text()
    assert path.name == "rfsw_tx_tt_1p20V_27C.s3p"
    back = skrf.Network(str(path))
    assert back.port_names == ["ant", "tx", "rx"]
    assert np.allclose(back.f, FREQ)
    for k in range(len(FREQ)):
        assert np.allclose(back.s[k], known_s(), atol=1e-9)
    # 10 ohm in series between 50 ohm ports: 0.828 dB from ANT to TX
    assert -20 * np.log10(abs(back.s[1, 1, 0])) == pytest.approx(0.828, abs=1e-3)
    assert "corner tt_1p20V_27C" in path.read_text()


def test_swapped_port_caught(tmp_path):
    write_runs(tmp_path, "tx", known_s())
    net = touchstone.state_network(tmp_path, "tx", "tt_1p20V_27C", "test")
    path = touchstone.write(net, tmp_path / "out")
    swapped = net.copy()
    order = [0, 2, 1]
    swapped.s = net.s[:, order][:, :, order]
    swapped.write_touchstone(filename=net.name, dir=str(tmp_path / "out"), form="ri")
    with pytest.raises(ValueError):
        touchstone.verify(path, net)


def test_renamed_port_caught(tmp_path):
    write_runs(tmp_path, "rx", known_s())
    net = touchstone.state_network(tmp_path, "rx", "ff_1p32V_m40C", "test")
    path = touchstone.write(net, tmp_path / "out")
    renamed = net.copy()
    renamed.port_names = ["ant", "rx", "tx"]
    renamed.write_touchstone(filename=net.name, dir=str(tmp_path / "out"), form="ri")
    with pytest.raises(ValueError):
        touchstone.verify(path, net)


def test_missing_run_file_fails(tmp_path):
    write_runs(tmp_path, "tx", known_s())
    (tmp_path / "sparam_tx_rx.txt").unlink()
    with pytest.raises(OSError):
        touchstone.state_network(tmp_path, "tx", "tt_1p20V_27C", "test")


def test_garbled_run_file_fails(tmp_path):
    write_runs(tmp_path, "tx", known_s())
    (tmp_path / "sparam_tx_tx.txt").write_text((ROOT / "tests" / "cases" / "sparam_garbled.txt").read_text())
    with pytest.raises(ValueError):
        touchstone.state_network(tmp_path, "tx", "tt_1p20V_27C", "test")
