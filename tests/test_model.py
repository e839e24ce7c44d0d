import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import lumped_network as network  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
W = network.OMEGA
PORTS = network.PORTS


def branch(y, one, other, value):
    i, j = PORTS.index(one), PORTS.index(other)
    y[i, i] += value
    y[j, j] += value
    y[i, j] -= value
    y[j, i] -= value


def to_ground(y, node, value):
    y[PORTS.index(node), PORTS.index(node)] += value


def blocking(r, c):
    return 1 / (r + 1 / (1j * W * c))


ARM = {
    "tx": {"ba": blocking(0.05, 0.60e-12), "bb": blocking(0.06, 0.61e-12),
           "on": {"stack": 1 / 15 + 1j * W * 8e-15, "d": 4e-4 + 1j * W * 36e-15, "s": 3e-4 + 1j * W * 32e-15,
                  "port": 1j * W * 8e-15},
           "off": {"stack": 2e-5 + 1j * W * 6.2e-15, "d": 2e-4 + 1j * W * 28e-15, "s": 1e-4 + 1j * W * 24e-15,
                   "port": 1j * W * 8.1e-15}},
    "rx": {"ba": blocking(0.04, 0.62e-12), "bb": blocking(0.07, 0.63e-12),
           "on": {"stack": 1 / 25 + 1j * W * 7e-15, "d": 5e-4 + 1j * W * 35e-15, "s": 6e-4 + 1j * W * 31e-15,
                  "port": 1j * W * 9e-15},
           "off": {"stack": 3e-5 + 1j * W * 5.9e-15, "d": 2.5e-4 + 1j * W * 27e-15, "s": 1.5e-4 + 1j * W * 23e-15,
                   "port": 1j * W * 9.1e-15}},
}
JUNCTION = 1e-7 + 1j * W * 4.7e-15


def core_y(on_arm):
    """The core's Y matrix with one arm on, built element by element."""
    y = np.zeros((7, 7), complex)
    to_ground(y, "ant", JUNCTION)
    for arm, (a, d, s, b) in network.ARMS.items():
        state = ARM[arm]["on" if arm == on_arm else "off"]
        branch(y, a, d, ARM[arm]["ba"])
        branch(y, d, s, state["stack"])
        branch(y, s, b, ARM[arm]["bb"])
        to_ground(y, d, state["d"])
        to_ground(y, s, state["s"])
        to_ground(y, b, state["port"])
    return y


def rf_parameters():
    text = (ROOT / "spice" / "rfsw_rf.spice").read_text()
    return model.read_rf(text, model.coil_resistance((ROOT / "spice" / "ind_q.spice").read_text()))


def known_parameters():
    return {"VDD": 1.2, **rf_parameters()[0], **network.arm_parameters(core_y("tx"), core_y("rx")),
            "V_T": 0.45, "TAU_G": 3e-9, "TAU_CH": 6e-9,
            "Y_SWING_ON_RE": -6e-4, "Y_SWING_ON_IM": 1e-5, "Y_SWING_OFF_RE": 2e-7, "Y_SWING_OFF_IM": 1.6e-6}


# two-ports
def test_series_resistor_between_50_ohm():
    # 10 ohm: |S21| = 100 / 110; twice the resistor, 100 / 120
    assert network.s21(network.series(10.0)) == pytest.approx(100 / 110)
    assert network.s21(network.series(20.0)) == pytest.approx(100 / 120)


def test_shunt_capacitor_between_50_ohm():
    y = 1j * W * 1e-12
    assert abs(network.s21(network.shunt(y))) == pytest.approx(abs(2 / (2 + 50 * y)))
    assert abs(network.s21(network.shunt(y))) == pytest.approx(1 / math.sqrt(1 + (25 * W * 1e-12) ** 2))


def test_cascade_order_seen_from_the_input():
    r, y = 10.0, 1j * W * 1e-12
    assert network.input_impedance(network.cascade(network.series(r), network.shunt(y)), 50.0) \
        == pytest.approx(r + 1 / (y + 1 / 50))
    assert network.input_impedance(network.cascade(network.shunt(y), network.series(r)), 50.0) \
        == pytest.approx(1 / (y + 1 / (r + 50)))


def test_named_elements_round_trip():
    assert network.series_rc(blocking(0.05, 0.6e-12)) == pytest.approx((0.05, 0.6e-12))
    assert network.parallel_rc(1 / 18 + 1j * W * 8e-15) == pytest.approx((18.0, 8e-15))
    assert network.shunt_gc(-2e-5 + 1j * W * 6e-15) == pytest.approx((-2e-5, 6e-15))
    with pytest.raises(network.NetworkError):
        network.parallel_rc(-1e-3 + 1j * W * 8e-15)
    with pytest.raises(network.NetworkError):
        network.series_rc(1 / (1 + 1j * W * 1e-9))


# the core's elements
def test_arm_parameters_of_a_known_core():
    p = network.arm_parameters(core_y("tx"), core_y("rx"))
    assert p["R_ON_TX"] == pytest.approx(15.0)
    assert p["R_ON_RX"] == pytest.approx(25.0)
    assert p["C_ON_TX"] == pytest.approx(8e-15)
    assert p["C_EQ_TX"] == pytest.approx(6.2e-15)
    assert p["C_EQ_RX"] == pytest.approx(5.9e-15)
    assert p["G_P_RX"] == pytest.approx(3e-5)
    assert (p["R_BA_TX"], p["C_BA_TX"]) == pytest.approx((0.05, 0.60e-12))
    assert (p["R_BB_RX"], p["C_BB_RX"]) == pytest.approx((0.07, 0.63e-12))
    assert (p["G_D_ON_TX"], p["C_S_OFF_RX"]) == pytest.approx((4e-4, 23e-15))
    assert (p["G_S_ON_RX"], p["C_PORT_OFF_TX"]) == pytest.approx((6e-4, 8.1e-15))
    assert (p["G_J"], p["C_J"]) == pytest.approx((1e-7, 4.7e-15))


def write_core_runs(folder, matrices, drop=0.02):
    """The core deck's seven wrdata files for known Y matrices, the ports a little below their sources."""
    tags = list(matrices)
    for j, driven in enumerate(PORTS):
        row = [28e9]
        names = []
        for tag in tags:
            voltages = np.zeros(7, complex)
            voltages[j] = 1 - drop * (1 + 1j)
            voltages[(j + 1) % 7] = drop * 0.3
            currents = matrices[tag] @ voltages
            for k, port in enumerate(PORTS):
                for name, value in ((f"v({port}_{tag})", voltages[k]), (f"i(v{port}_{tag})", -currents[k])):
                    names += [name, name]
                    row += [value.real, value.imag]
        with open(folder / f"model_y_{driven}.txt", "w") as handle:
            handle.write(" frequency " + " ".join(names) + "\n" + " ".join(f"{x:.17e}" for x in row) + "\n")


def test_core_y_from_the_runs(tmp_path):
    matrices = {"tx": core_y("tx"), "rx": core_y("rx")}
    write_core_runs(tmp_path, matrices)
    found = model.core_y(tmp_path, ["tx", "rx"])
    for tag in matrices:
        assert found[tag] == pytest.approx(matrices[tag], rel=1e-9, abs=1e-12)
    assert not np.allclose(found["tx"], found["rx"])


def test_core_y_with_a_missing_vector(tmp_path):
    write_core_runs(tmp_path, {"tx": core_y("tx")})
    with pytest.raises(model.BenchError):
        model.core_y(tmp_path, ["tx", "rx"])


def test_arm_parameters_refuse_a_garbled_matrix():
    with pytest.raises(network.NetworkError):
        network.arm_parameters(core_y("tx")[:6, :6], core_y("rx"))
    garbled = core_y("rx")
    garbled[3, 4] = np.nan
    with pytest.raises(network.NetworkError):
        network.arm_parameters(core_y("tx"), garbled)


def test_threshold_through_two_points():
    assert network.threshold(0.07 * (1.2 - 0.45), 1.2, 0.07 * (0.9 - 0.45), 0.9) == pytest.approx(0.45)
    with pytest.raises(network.NetworkError):
        network.threshold(0.07 * (0.9 - 0.45), 0.9, 0.07 * (1.2 - 0.45), 1.2)


def test_on_fraction_follows_the_overdrive():
    p = {"VDD": 1.2, "V_T": 0.4}
    assert network.on_fraction(p, 1.2) == 1.0
    assert network.on_fraction(p, 0.8) == pytest.approx(0.5)
    assert network.on_fraction(p, 0.4) == 0.0
    assert network.on_fraction(p, -1.2) == 0.0


def bare_parameters(r_on_tx, r_on_rx):
    """Arms reduced to their stacks: shorted blocking capacitors, no shunts, no coils, L_IE open."""
    p = {"VDD": 1.2, "V_T": 0.45, "G_J": 0.0, "C_J": 0.0,
         "Y_SWING_ON_RE": 0.0, "Y_SWING_ON_IM": 0.0, "Y_SWING_OFF_RE": 0.0, "Y_SWING_OFF_IM": 0.0}
    for name in ("L_ANT", "L_TX", "L_RX"):
        p[name], p[f"R_{name}"] = 0.0, 0.0
    for name in ("L_IE_TX", "L_IE_RX"):
        p[name], p[f"R_{name}"] = 1e6, 0.0
    for pin in PORTS:
        p[f"C_LEAD_{pin.upper()}"] = 0.0
    for arm, r_on in (("TX", r_on_tx), ("RX", r_on_rx)):
        p.update({f"R_BA_{arm}": 0.0, f"C_BA_{arm}": 1e3, f"R_BB_{arm}": 0.0, f"C_BB_{arm}": 1e3,
                  f"R_ON_{arm}": r_on, f"C_ON_{arm}": 0.0, f"G_P_{arm}": 1e-12, f"C_EQ_{arm}": 0.0})
        for node in ("D", "S", "PORT"):
            for state in ("ON", "OFF"):
                p[f"G_{node}_{state}_{arm}"] = 0.0
                p[f"C_{node}_{state}_{arm}"] = 0.0
    return p


def test_transmissions_of_a_series_resistor():
    # the on arm is its R_on between 50 ohm: 2 x 50 / (100 + R_on) of the incident wave
    p = bare_parameters(10.0, 30.0)
    tx, rx, _ = network.transmissions(p, {"tx": 1.2, "rx": -1.2}, 0.5)
    assert tx == pytest.approx(0.5 * 100 / 110, rel=1e-9)
    assert rx == pytest.approx(0.0, abs=1e-6)
    tx, rx, _ = network.transmissions(p, {"tx": -1.2, "rx": 1.2}, 0.5)
    assert rx == pytest.approx(0.5 * 100 / 130, rel=1e-9)
    assert tx == pytest.approx(0.0, abs=1e-6)


def test_swing_term_compresses_to_its_fixed_point():
    # y_on = 1/R + k A^2 with A the junction's swing, 2 a (R + 50) / (R + 100) for a wave a
    p = bare_parameters(10.0, 30.0)
    p["Y_SWING_ON_RE"] = -2e-3
    wave = 1.0
    resistance = 10.0
    for _ in range(200):
        junction = 2 * wave * (resistance + 50) / (resistance + 100)
        resistance = 1 / (1 / 10.0 + p["Y_SWING_ON_RE"] * junction ** 2)
    tx, _, swing = network.transmissions(p, {"tx": 1.2, "rx": -1.2}, wave)
    assert swing == pytest.approx(2 * wave * (resistance + 50) / (resistance + 100), rel=1e-6)
    assert tx == pytest.approx(wave * 100 / (100 + resistance), rel=1e-6)
    assert tx < wave * 100 / 110


# netlist reading
def test_spice_numbers():
    assert model.spice_number("230p") == pytest.approx(230e-12)
    assert model.spice_number("3100p") == pytest.approx(3.1e-9)
    assert model.spice_number("5f") == pytest.approx(5e-15)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("1m") == pytest.approx(1e-3)
    with pytest.raises(model.BenchError):
        model.spice_number("2.3.3p")


def test_coils_and_leads_of_the_project():
    rf, instance, pins = rf_parameters()
    assert (rf["L_ANT"], rf["L_TX"], rf["L_RX"]) == pytest.approx((230e-12, 233e-12, 233e-12))
    assert (rf["L_IE_TX"], rf["L_IE_RX"]) == pytest.approx((3.1e-9, 3.1e-9))
    assert rf["R_L_TX"] == pytest.approx(2 * math.pi * 28e9 * 233e-12 / 13.7, rel=1e-6)
    assert rf["C_LEAD_ANT"] == pytest.approx(5e-15)
    assert (instance, pins["ant"], pins["dt"]) == ("xcore", "antj", "dt")


@pytest.mark.parametrize("case", ["model_rf_extra_resistor.spice", "model_rf_no_ie_coil.spice"])
def test_rf_netlist_the_model_cannot_place(case):
    resistance = model.coil_resistance((ROOT / "spice" / "ind_q.spice").read_text())
    with pytest.raises(model.BenchError):
        model.read_rf((CASES / case).read_text(), resistance)


def test_coil_with_an_unknown_expression():
    text = (ROOT / "spice" / "ind_q.spice").read_text().replace("/13.7", "/q")
    with pytest.raises(model.BenchError):
        model.coil_resistance(text)(1e-9)


# measures
def test_phasor_of_a_known_tone():
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(0.6e-12, 1.4e-12, 1200))
    values = 0.3 + 1.7 * np.cos(W * time + 0.4)
    assert model.phasor(time, values) == pytest.approx(1.7 * np.exp(0.4j), rel=1e-6)
    assert model.phasor(time, 2 * values) == pytest.approx(3.4 * np.exp(0.4j), rel=1e-6)
    with pytest.raises(model.BenchError):
        model.phasor(time[:100], values[:100])


def test_port_currents_of_the_coils():
    rf, _, pins = rf_parameters()
    phasors = {f"v(xrf.{node})": 0.0 for node in pins.values()}
    phasors.update({"v(ant)": 1.0, "v(tx)": 0.0, "v(rx)": 0.0, "v(xrf.st)": 0.5})
    currents = dict(zip(PORTS, model.port_currents(phasors, rf, pins)))
    assert currents["ant"] == pytest.approx(1 / (rf["R_L_ANT"] + 1j * W * rf["L_ANT"]))
    assert currents["dt"] == pytest.approx(0.5 / (rf["R_L_IE_TX"] + 1j * W * rf["L_IE_TX"]))
    assert currents["st"] == pytest.approx(-0.5 / (rf["R_L_IE_TX"] + 1j * W * rf["L_IE_TX"])
                                           - 1j * W * rf["C_LEAD_ST"] * 0.5)


def test_stack_terms_of_a_known_change():
    y = core_y("tx")
    rng = np.random.default_rng(5)
    low_v = rng.normal(size=7) + 1j * rng.normal(size=7)
    high_v = low_v * (1 + 0.01j)
    error = rng.normal(size=7) * 1e-3
    on, off = -6e-4 + 1e-5j, 2e-7 + 2e-6j
    source_low, source_high = 0.63, 2.5
    swing_squared = abs(high_v[0] * source_high) ** 2

    def currents(voltages, swing):
        extra = np.zeros(7, complex)
        for (one, other), term in (((3, 4), on), ((5, 6), off)):
            flow = term * swing * (voltages[one] - voltages[other])
            extra[one] += flow
            extra[other] -= flow
        return y @ voltages + extra + error

    low = (low_v * source_low, currents(low_v, 0.0) * source_low, source_low)
    high = (high_v * source_high, currents(high_v, swing_squared) * source_high, source_high)
    found_on, found_off, swing = model.stack_terms(y, low, high)
    assert found_on == pytest.approx(on, rel=1e-3)
    assert found_off == pytest.approx(off, rel=1e-3)
    assert swing == pytest.approx(math.sqrt(swing_squared))


def bias_record(tau_g, tau_ch, vdd=1.2, edge=1e-9):
    time = np.linspace(0, 101e-9, 20201)
    after = np.maximum(time - edge, 0)
    channel = np.where(time < edge, vdd, vdd * np.exp(-after / tau_ch))
    vgc = np.where(time < edge, -vdd, vdd - 2 * vdd * model.coupled_share(after, tau_g, tau_ch))
    gate_line = np.clip((time - edge) / 50e-12 + 0.5, 0, 1) * vdd
    return time, gate_line, [vgc + channel] * 3, [channel] * 4


@pytest.mark.parametrize("tau_g, tau_ch", [(3e-9, 6e-9), (6e-9, 3e-9)])
def test_bias_time_constants_of_a_known_arm(tau_g, tau_ch):
    found_g, found_ch = model.bias_time_constants(*bias_record(tau_g, tau_ch), 1.2)
    assert found_g == pytest.approx(tau_g, rel=0.01)
    assert found_ch == pytest.approx(tau_ch, rel=0.01)


def test_bias_that_does_not_settle_fails():
    time, gate_line, gates, channels = bias_record(30e-9, 40e-9)
    with pytest.raises(model.BenchError):
        model.bias_time_constants(time, gate_line, gates, channels, 1.2)


def two_tone_record(c, tone=0.3, count=400, spacing=10e6):
    time = (np.arange(count) + 0.5) * 2 / spacing / count
    ant = np.abs(2 * tone * np.cos(np.pi * spacing * time))
    return time, ant, ant * (1 - c * ant ** 2), spacing


def test_two_tone_iip3_of_a_known_cubic():
    # a - c a^3 on 2 A cos: the tones are 2 A - 6 c A^3, IM3 2 c A^3
    c, tone = 0.01, 0.3
    iip3, tone_dbm = model.two_tone_iip3(*two_tone_record(c, tone)[:3], 10e6)
    assert tone_dbm == pytest.approx(10 * math.log10(tone ** 2 / 100 / 1e-3))
    assert iip3 == pytest.approx(tone_dbm + 10 * math.log10((1 - 3 * c * tone ** 2) / (c * tone ** 2)))
    doubled, _ = model.two_tone_iip3(*two_tone_record(2 * c, tone)[:3], 10e6)
    assert doubled == pytest.approx(tone_dbm + 10 * math.log10((1 - 6 * c * tone ** 2) / (2 * c * tone ** 2)))
    assert iip3 - doubled == pytest.approx(10 * math.log10(2), abs=0.03)


def test_two_tone_record_garbled():
    time, ant, out, spacing = two_tone_record(0.01)
    with pytest.raises(model.BenchError):
        model.two_tone_iip3(time[::2], ant[::2], out[::2], spacing)
    with pytest.raises(model.BenchError):
        model.two_tone_iip3(time, ant, out, 2 * spacing)


def write_wake(path, column, tau=5e-9, delay=10e-9):
    edge = 45.2e-9
    time = edge + np.arange(1, 801) * 0.1e-9
    rise = 1 - 0.5 * np.exp(-np.maximum(time - edge - delay, 0) / tau)
    waves = {"tx": 0.001 * np.ones_like(time), "rx": 0.001 * np.ones_like(time)}
    waves[column] = 0.02 * rise
    rows = np.column_stack((time * 1e9, waves["tx"], waves["rx"], np.zeros_like(time), np.zeros_like(time)))
    with open(path, "w") as handle:
        handle.write(f"edge_ns {edge * 1e9:.17g}\n" + " ".join(model.WAKE_COLUMNS) + "\n")
        np.savetxt(handle, rows)
    return delay + tau * math.log(0.5 / (1 - 10 ** (-0.2 / 20)))


@pytest.mark.parametrize("state", ["tx", "rx"])
def test_wake_of_a_model_record(tmp_path, state):
    expected = write_wake(tmp_path / f"model_wake_{state}.txt", state)
    assert model.wake_ns(tmp_path / f"model_wake_{state}.txt") == pytest.approx(expected * 1e9, abs=0.1)


def test_model_records_garbled():
    with pytest.raises(model.BenchError):
        model.read_static(CASES / "model_static_garbled.txt")
    with pytest.raises(model.BenchError):
        model.wake_ns(CASES / "model_wake_garbled.txt")


# the SystemVerilog model against the arithmetic
def test_model_in_icarus_matches_the_network(tmp_path):
    p = known_parameters()
    model.run_model(tmp_path, p, "test")
    static = model.read_static(tmp_path / "model_static.txt")
    for state, overdrives in (("tx", {"tx": 1.2, "rx": -1.2}), ("rx", {"tx": -1.2, "rx": 1.2})):
        ant, tx, rx, vgc_tx, vgc_rx = static[state]
        expected = network.transmissions(p, overdrives, ant)
        assert (tx, rx) == pytest.approx(expected[:2], rel=1e-9)
        assert (vgc_tx, vgc_rx) == (overdrives["tx"], overdrives["rx"])
    assert static["tx"][1] / static["tx"][0] > 0.5
    assert static["rx"][2] / static["rx"][0] < static["tx"][1] / static["tx"][0]

    spacing, rows = model.read_record(tmp_path / "model_two_tone.txt", "spacing_hz", ("time_ns", "ant", "tx"))
    for ant, tx in rows[::40, 1:]:
        assert tx == pytest.approx(network.transmissions(p, {"tx": 1.2, "rx": -1.2}, ant)[0], rel=1e-9)


def test_model_bias_follows_its_time_constants(tmp_path):
    p = known_parameters()
    model.run_model(tmp_path, p, "test")
    edge, rows = model.read_record(tmp_path / "model_wake_tx.txt", "edge_ns", model.WAKE_COLUMNS)
    # the TX arm turns on at the first clock edge after the wake edge, 9.8 ns later; the bench
    # samples 0.05 ns after each of the model's 0.1 ns steps
    after = rows[:, 0] - (edge + 9.8)
    use = after > 0
    expected = 1.2 - 2.4 * model.coupled_share((after[use] - 0.05) * 1e-9, p["TAU_G"], p["TAU_CH"])
    assert rows[use, 3] == pytest.approx(expected, abs=2e-3)
    assert np.all(rows[~use, 3] == -1.2)


def test_model_defaults_are_the_typical_corner(tmp_path):
    # the defaults came from the model bench at tt_1p20V_27C, where the transistors' 28 GHz
    # insertion loss was 2.256 dB
    source = (ROOT / "model" / "rfsw_model.sv").read_text()
    defaults = {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([^,\s]+)", source)}
    (tmp_path / "model_parameters.svh").write_text("`define RFSW_MODEL_PARAMETERS\n")
    binary = tmp_path / "defaults.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary),
                               *map(str, model.MODEL_SOURCES), *map(str, model.STDCELL_VERILOG)],
                              capture_output=True, text=True)
    assert compile_.returncode == 0, compile_.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    ant, tx, rx, _, _ = model.read_static(tmp_path / "model_static.txt")["tx"]
    assert tx == pytest.approx(network.transmissions(defaults, {"tx": 1.2, "rx": -1.2}, ant)[0], rel=1e-9)
    assert -20 * math.log10(tx / ant) == pytest.approx(2.256, abs=0.05)


def test_model_bench_fails_with_no_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_VDD="1.2")
    run = subprocess.run([sys.executable, str(ROOT / "tb" / "model.py")], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "model failed" in run.stdout


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.simulate(tmp_path, "broken", "* broken\nR1 a 0 {undefined_value}\n.control\nop\n.endc\n.end\n",
                       ["never.txt"])
