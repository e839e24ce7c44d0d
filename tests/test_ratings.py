import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import compression  # noqa: E402
import ratings  # noqa: E402

CASES = ROOT / "tests" / "cases"


def linear_stress(vdd, volts_at_12dbm):
    """Bias plus an RF part proportional to the tone's amplitude, as the off device sees it."""
    def stress(power_dbm):
        return vdd + (volts_at_12dbm - vdd) * 10 ** ((power_dbm - 12.0) / 20)
    return stress


def crossing_dbm(vdd, volts_at_12dbm, limit=1.6):
    return 12.0 + 20 * math.log10((limit - vdd) / (volts_at_12dbm - vdd))


@pytest.mark.parametrize("vdd,at_12", [(1.2, 1.98), (1.32, 2.08), (1.2, 2.80)])
def test_known_rating(vdd, at_12):
    rating, failing, stresses = ratings.search(linear_stress(vdd, at_12))
    answer = crossing_dbm(vdd, at_12)
    assert rating <= answer < failing
    assert failing - rating == pytest.approx(ratings.RESOLUTION_DB)
    assert stresses[rating] <= 1.6 < stresses[failing]


def test_known_rating_values():
    # 1.2 V bias and 0.78 V of RF at 12 dBm: 1.6 V at 6.24 dBm; 2.80 V at 12 dBm: 1.6 V at -0.04 dBm
    assert ratings.search(linear_stress(1.2, 1.98))[:2] == (6.0, 6.25)
    assert ratings.search(linear_stress(1.2, 2.80))[:2] == (-0.25, 0.0)
    # twice the RF swing moves the rating down by 6 dB
    assert ratings.search(linear_stress(1.2, 2.76))[:2] == (0.0, 0.25)


def test_search_steps_down_from_a_failing_start():
    calls = []

    def stress(power):
        calls.append(power)
        return linear_stress(1.2, 2.80)(power + 6.0)

    rating, failing, _ = ratings.search(stress)
    assert (rating, failing) == (-6.25, -6.0)
    assert calls[:8] == [0.0, -1.0, -2.0, -3.0, -4.0, -5.0, -6.0, -7.0]
    assert calls[8:] == [-6.5, -6.25]


def test_no_crossing_up_to_the_ceiling_is_a_lower_bound():
    rating, failing, _ = ratings.search(lambda power: 1.0, ceiling=4.0)
    assert rating == 4.0 and failing is None


def test_over_the_limit_at_every_level_fails():
    with pytest.raises(ratings.RatingError):
        ratings.search(lambda power: 1.7, floor=-3.0)


def test_falling_stress_fails():
    # a level that reads lower than the one below it voids the bracket
    values = {0.0: 1.4, 1.0: 1.5, 2.0: 1.7, 1.5: 1.45, 1.75: 1.65}
    with pytest.raises(ratings.RatingError):
        ratings.search(values.__getitem__)


def test_simulator_stop_in_the_search_fails():
    def breaks(power):
        if power > 2.0:
            raise compression.SimulationError("timestep too small")
        return 1.0

    with pytest.raises(compression.SimulationError):
        ratings.search(breaks)


def device_vectors(time, scale):
    """Every arm node at zero but the TX arm's first drain, a tone of the given amplitude law."""
    vectors = {}
    for name, drain, gate, source, body in compression.devices():
        for node in (drain, gate, source, body):
            vectors[node] = np.zeros_like(time)
    vectors["v(xrf.dt)"] = scale * np.sin(2 * np.pi * compression.FREQ * time)
    return vectors


@pytest.mark.parametrize("direction", [+1, -1])
def test_stress_drift_sign(direction):
    time = np.linspace(35e-9, 40e-9, 20001)
    scale = 1.5 * (1 + direction * 0.01 * (time - time[0]) / (time[-1] - time[0]))
    drift = ratings.stress_drift(time, device_vectors(time, scale))
    assert np.sign(drift) == direction
    assert abs(drift) == pytest.approx(1.5 * 0.01 * 0.8, rel=0.05)


def test_drifting_level_fails_the_settling_check():
    record = {"state": "pd", "level_dbm": 1.0, "drift_v": 0.02, "change_db": 0.0}
    with pytest.raises(ratings.RatingError):
        ratings.check_settled(record)
    ratings.check_settled(dict(record, drift_v=0.001))
    with pytest.raises(ratings.RatingError):
        ratings.check_settled(dict(record, state="tx", drift_v=0.001, change_db=0.05))


def test_level_record_known_gain():
    time = np.linspace(35e-9, 40e-9, 20001)
    vectors = device_vectors(time, 1.2 * np.ones_like(time))
    source = 2.0 * np.sin(2 * np.pi * compression.FREQ * time)
    vectors["v(pant)"] = source
    vectors["v(tx)"] = 0.4 * source
    vectors["v(rx)"] = 0.01 * source
    record = ratings.level_record("tx", 3.0, time, vectors)
    assert record["stress_v"] == pytest.approx(1.2, abs=1e-3)
    assert (record["device"], record["pair"]) == ("tx.m1", "gd")
    assert record["gain_tx_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-3)
    assert record["gain_rx_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-3)


def corner_record(corner, tx_dbm, pd_dbm):
    def rating(value):
        return {"rating_dbm": value, "failing_dbm": value + 0.25, "stress_v": 1.59, "device": "rx.m1", "pair": "db"}

    level = {"state": "tx", "level_dbm": tx_dbm, "stress_v": 1.59, "device": "rx.m1", "pair": "db",
             "drift_v": 0.0, "gain_tx_db": -2.3, "gain_rx_db": -30.0, "change_db": 0.0}
    return {"corner": corner, "ratings": {"tx": rating(tx_dbm), "pd": rating(pd_dbm)}, "levels": [level]}


@pytest.mark.parametrize("order", [0, 1])
def test_summary_lowest_in_both_orders(order):
    records = [corner_record("tt_1p20V_27C", 6.0, -0.25), corner_record("ff_1p32V_m40C", 3.25, 0.5)]
    if order:
        records.reverse()
    lines, worst = ratings.summary(records)
    assert worst["tx"] == (3.25, "ff_1p32V_m40C")
    assert worst["pd"] == (-0.25, "tt_1p20V_27C")
    assert lines[-2:] == ["lowest tx: 3.25 dBm at ff_1p32V_m40C", "lowest pd: -0.25 dBm at tt_1p20V_27C"]


def test_summary_says_lower_bound():
    record = corner_record("tt_1p20V_27C", 24.0, 1.0)
    record["ratings"]["tx"]["failing_dbm"] = None
    lines, _ = ratings.summary([record])
    assert "lower bound" in lines[0] and "lower bound" not in lines[1]


def test_record_read_back(tmp_path):
    path = tmp_path / "ratings.json"
    path.write_text(json.dumps(corner_record("tt_1p20V_27C", 6.0, -0.25)))
    assert ratings.read_record(path)["ratings"]["pd"]["rating_dbm"] == -0.25


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        ratings.read_record(tmp_path / "absent.json")


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        ratings.read_record(CASES / "ratings_garbled.json")


@pytest.mark.parametrize("damage", ["no_state", "nan", "failing_below", "level_key"])
def test_incomplete_record_fails(tmp_path, damage):
    record = corner_record("tt_1p20V_27C", 6.0, -0.25)
    if damage == "no_state":
        del record["ratings"]["pd"]
    elif damage == "nan":
        record["ratings"]["tx"]["stress_v"] = float("nan")
    elif damage == "failing_below":
        record["ratings"]["tx"]["failing_dbm"] = 5.0
    else:
        del record["levels"][0]["gain_rx_db"]
    path = tmp_path / "ratings.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        ratings.read_record(path)


def test_power_down_deck_holds_both_arms_off():
    text = compression.deck_text(3.0, "header.spice", "netlist.spice", ratings.DECKS["pd"])
    ties = {line.split()[1]: line.split()[2] for line in text.splitlines() if line.startswith("XBG") or line.startswith("XBC")}
    assert ties == {"gt": "lo", "ct": "hi", "gr": "lo", "cr": "hi"}
    assert ".param pin_dbm = 3" in text
    tx = compression.deck_text(3.0, "header.spice", "netlist.spice")
    tx_ties = {line.split()[1]: line.split()[2] for line in tx.splitlines() if line.startswith("XBG") or line.startswith("XBC")}
    assert tx_ties == {"gt": "hi", "ct": "lo", "gr": "lo", "cr": "hi"}
