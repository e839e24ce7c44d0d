import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import sparam  # noqa: E402

CASES = ROOT / "tests" / "cases"
Z0 = 50.0
FREQ = np.array([20e9, 27.5e9, 28e9, 30e9, 40e9])


def db(loss):
    return 10 ** (-loss / 20)


def write_runs(folder, state, s_of_f):
    """Port voltages and source currents that the deck would write for a known S matrix."""
    tag = state[0]
    for j, port in enumerate(sparam.PORTS):
        rows = []
        for f, s in zip(FREQ, s_of_f):
            a = np.zeros(3, complex)
            a[j] = 1 / (2 * np.sqrt(Z0))
            b = s @ a
            v = np.sqrt(Z0) * (a + b)
            i_source = -(a - b) / np.sqrt(Z0)
            values = [f]
            for x in list(v) + list(i_source):
                values += [x.real, x.imag]
            rows.append(values)
        names = [f"v({p}_{tag})" for p in sparam.PORTS] + [f"i(v{p}_{tag})" for p in sparam.PORTS]
        header = "frequency " + " ".join(f"{n} {n}" for n in names)
        np.savetxt(folder / f"sparam_{state}_{port}.txt", np.array(rows), header=header, comments=" ")


def matrix(il, iso_23, iso_32, rl_ant, rl_tx, rl_rx, through=(1, 0), leak=0.01):
    s = np.full((3, 3), leak, complex)
    s[through] = s[through[::-1]] = db(il)
    s[1, 2], s[2, 1] = db(iso_23), db(iso_32)
    s[0, 0], s[1, 1], s[2, 2] = db(rl_ant), db(rl_tx), db(rl_rx)
    return s


def series_resistor(r):
    """ANT to TX through a series resistor, RX off a -20 dB attenuator-like leak."""
    s11 = r / (r + 2 * Z0)
    s21 = 2 * Z0 / (r + 2 * Z0)
    s = np.array([[s11, s21, 0.01], [s21, s11, 0.1], [0.01, 0.1, 0.0]], complex)
    return s


def networks(tmp_path, tx_list, rx_list):
    write_runs(tmp_path, "tx", tx_list)
    write_runs(tmp_path, "rx", rx_list)
    return {state: sparam.network([tmp_path / f"sparam_{state}_{p}.txt" for p in sparam.PORTS], state)
            for state in sparam.STATES}


def test_series_resistor_known_loss(tmp_path):
    # 10 ohm in series between 50 ohm ports: |S21| = 100/110, 0.828 dB
    s = series_resistor(10.0)
    rx = matrix(1.0, 30, 30, 30, 30, 30, through=(2, 0))
    nets = networks(tmp_path, [s] * len(FREQ), [rx] * len(FREQ))
    assert np.allclose(nets["tx"].s, s, atol=1e-9)
    figures = sparam.figures(nets["tx"], nets["rx"])
    assert figures["il_ant_tx_db"] == pytest.approx(20 * np.log10(1.1), abs=1e-6)
    assert figures["il_ant_rx_db"] == pytest.approx(1.0, abs=1e-6)
    assert figures["iso_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["rl_db"] == pytest.approx(-20 * np.log10(10 / 110), abs=1e-6)


def test_unequal_ports_not_swapped(tmp_path):
    tx = matrix(1.5, 25, 35, 14, 16, 3, through=(1, 0))
    rx = matrix(2.5, 40, 22, 15, 4, 17, through=(2, 0))
    nets = networks(tmp_path, [tx] * len(FREQ), [rx] * len(FREQ))
    figures = sparam.figures(nets["tx"], nets["rx"])
    assert figures["il_ant_tx_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["il_ant_rx_db"] == pytest.approx(2.5, abs=1e-6)
    assert figures["iso_db"] == pytest.approx(22.0, abs=1e-6)
    # the unselected port's return loss (3 and 4 dB) is not judged
    assert figures["rl_db"] == pytest.approx(14.0, abs=1e-6)
    assert figures["iso28_db"] == pytest.approx(22.0, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_band_in_both_orders(tmp_path, order):
    good = matrix(1.0, 30, 30, 20, 20, 20)
    bad = matrix(2.0, 19, 30, 11, 20, 20)
    worse_outside = matrix(9.0, 5, 5, 2, 2, 2)
    band = [good, bad] if order == 0 else [bad, good]
    # 20 GHz and 40 GHz lie outside the band and are worse still
    tx = [worse_outside, band[0], good, band[1], worse_outside]
    rx = [matrix(1.0, 30, 30, 20, 20, 20, through=(2, 0))] * len(FREQ)
    nets = networks(tmp_path, tx, rx)
    figures = sparam.figures(nets["tx"], nets["rx"])
    assert figures["il_ant_tx_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["iso_db"] == pytest.approx(19.0, abs=1e-6)
    assert figures["rl_db"] == pytest.approx(11.0, abs=1e-6)
    assert figures["iso28_db"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("worse", ["tx", "rx"])
def test_worse_state_in_both_orders(tmp_path, worse):
    low = matrix(1.0, 21, 21, 20, 20, 20)
    high = matrix(1.0, 33, 33, 20, 20, 20)
    tx = [low if worse == "tx" else high] * len(FREQ)
    rx = [(low if worse == "rx" else high).copy() for _ in FREQ]
    for s in rx:
        s[2, 0] = s[0, 2]
    nets = networks(tmp_path, tx, rx)
    figures = sparam.figures(nets["tx"], nets["rx"])
    assert figures["iso_db"] == pytest.approx(21.0, abs=1e-6)
    assert figures["iso28_db"] == pytest.approx(21.0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sparam.network([tmp_path / "absent.txt"] * 3, "tx")


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        sparam.read_wrdata(CASES / "sparam_garbled.txt", ["v(ant_t)", "v(tx_t)"])


def test_missing_vector_fails(tmp_path):
    s = series_resistor(10.0)
    write_runs(tmp_path, "tx", [s] * len(FREQ))
    with pytest.raises(ValueError):
        sparam.read_wrdata(tmp_path / "sparam_tx_ant.txt", ["v(ant_r)"])


def test_levels_off_rail_detected():
    vdd = 1.2
    levels = {"tx": {"gt": 1.2, "ct": 0.0, "gr": 0.0, "cr": 1.2},
              "rx": {"gt": 0.0, "ct": 1.2, "gr": 1.2, "cr": 0.0}}
    assert sparam.level_errors(levels, vdd) == []
    levels["rx"]["cr"] = 0.13
    errors = sparam.level_errors(levels, vdd)
    assert len(errors) == 1 and errors[0].startswith("rx cr")
    # swapped states: every control is wrong
    swapped = {"tx": levels["rx"], "rx": levels["tx"]}
    assert len(sparam.level_errors(swapped, vdd)) == 8


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        sparam.read_levels(CASES / "sparam_levels_garbled.txt")


def test_main_fails_on_bad_level(tmp_path):
    s = series_resistor(10.0)
    rx = matrix(1.0, 30, 30, 20, 20, 20, through=(2, 0))
    write_runs(tmp_path, "tx", [s] * len(FREQ))
    write_runs(tmp_path, "rx", [rx] * len(FREQ))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    script = [sys.executable, str(ROOT / "tb" / "sparam.py")]

    (tmp_path / "sparam_levels.txt").write_text("tx gt 1.2 ct 0 gr 0 cr 1.2\nrx gt 0 ct 1.2 gr 1.2 cr 0\n")
    good = subprocess.run(script, env=env, capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    assert "il_ant_tx_db = 0.8279" in good.stdout

    (tmp_path / "sparam_levels.txt").write_text("tx gt 0.9 ct 0 gr 0 cr 1.2\nrx gt 0 ct 1.2 gr 1.2 cr 0\n")
    bad = subprocess.run(script, env=env, capture_output=True, text=True)
    assert bad.returncode != 0

    (tmp_path / "sparam_levels.txt").unlink()
    missing = subprocess.run(script, env=env, capture_output=True, text=True)
    assert missing.returncode != 0
