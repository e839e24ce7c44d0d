import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import command_deck  # noqa: E402
import dsb_sparam  # noqa: E402


def test_read_rails_known_and_garbled():
    output = "noise\nrails -5.480000e-01 1.180000e+00 1.2 1.19\nmore\n"
    assert dsb_sparam.read_rails(output) == pytest.approx((-0.548, 1.18, 1.2, 1.19))
    with pytest.raises(ValueError, match="no single rails line"):
        dsb_sparam.read_rails("nothing\n")
    with pytest.raises(ValueError, match="no single rails line"):
        dsb_sparam.read_rails(output + output)
    with pytest.raises(ValueError, match="unparsed"):
        dsb_sparam.read_rails("rails -0.5 x 1.2 1.2\n")


def test_rail_flags():
    assert dsb_sparam.rail_errors(-0.55, 1.18, 1.2, 1.2, 1.2) == []
    assert len(dsb_sparam.rail_errors(-0.30, 1.18, 0.0, 1.2, 1.2)) == 1
    assert len(dsb_sparam.rail_errors(-0.55, 1.30, 1.2, 0.1, 1.2)) == 1


def test_variant_table_both_states():
    vnn, vgon, vdd = -0.55, 1.18, 1.2
    good = {"tx": {"gt": 1.17, "gr": -0.54, "ct": 0.0, "cr": 0.0},
            "rx": {"gt": -0.55, "gr": 1.18, "ct": 0.0, "cr": 0.0}}
    assert dsb_sparam.level_errors(good, vnn, vgon, vdd) == []
    # the TX state's gates swapped: both lines off their rails
    swapped = {"tx": {"gt": -0.54, "gr": 1.17, "ct": 0.0, "cr": 0.0}, "rx": good["rx"]}
    errors = dsb_sparam.level_errors(swapped, vnn, vgon, vdd)
    assert len(errors) == 2 and all(error.startswith("tx") for error in errors)
    # an off gate at 0 V is 0.55 V from vnn, over 10% of VDD
    stalled = {"tx": good["tx"], "rx": {"gt": 0.0, "gr": 1.18, "ct": 0.0, "cr": 0.0}}
    assert dsb_sparam.level_errors(stalled, vnn, vgon, vdd) == ["rx gt at 0.000 V, rail -0.550 V"]


def test_deck_text_tokens_and_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include spice/ind_q.spice\n.param a = A_VALUE\n.control\ntran 1n 1u\n.endc\n.end\n")
    text = command_deck.deck_text(deck, "header.spice", "netlist.spice", {"A_VALUE": "3.5"}, ["echo extra"])
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include header.spice", ".include netlist.spice"]
    assert f".include {ROOT / 'spice/ind_q.spice'}" in lines
    assert ".param a = 3.5" in lines
    assert lines.index("echo extra") == lines.index(".endc") - 1
    with pytest.raises(command_deck.DeckError, match="no B_VALUE"):
        command_deck.deck_text(deck, "h", "n", {"A_VALUE": "1", "B_VALUE": "2"})


def test_run_fails_on_simulator_error(tmp_path):
    with pytest.raises(command_deck.DeckError, match="ngspice failed"):
        command_deck.run(tmp_path, "broken", "* broken\nR1 a 0 {undefined_value}\n.control\nop\n.endc\n.end\n")


def test_singular_matrix_passes_only_when_stepping_completes():
    recovered = ("rails -0.6 1.08 1.08 1.08\nWarning: singular matrix:  check node n.x1#GP\n"
                 "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert command_deck.failures(recovered) == []
    stuck = "Warning: singular matrix:  check node n.x1#GP\nNote: Starting dynamic gmin stepping\n"
    assert command_deck.failures(stuck) == ["Warning: singular matrix:  check node n.x1#GP"]
    # a stepping that completed for an earlier solve does not excuse a later singular matrix
    later = "Note: Dynamic gmin stepping completed\n" + "x\n" * 5 + "Warning: singular matrix: check node a\n"
    assert command_deck.failures(later) == ["Warning: singular matrix: check node a"]
    assert command_deck.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n") != []
