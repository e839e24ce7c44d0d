"""The LVS deck copy: the isolbox tie is added once, and a deck not laid out as expected stops it."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import lvs_deck  # noqa: E402


def fake_deck(folder, derivations="isolbox_recog = a.join(b)\n", connections="connect(isolbox_i, nbulay_drw)\n"):
    decks = folder / "rule_decks"
    decks.mkdir(parents=True)
    (decks / "diode_derivations.lvs").write_text(derivations)
    (decks / "diode_connections.lvs").write_text(connections)
    (folder / "run_lvs.py").write_text("# runner\n")
    return folder


def test_tie_added(tmp_path):
    target = lvs_deck.write_deck(tmp_path / "copy", fake_deck(tmp_path / "kit"))
    derivations = (target / "rule_decks" / "diode_derivations.lvs").read_text()
    connections = (target / "rule_decks" / "diode_connections.lvs").read_text()
    assert derivations.count("isolbox_tie =") == 1
    assert connections.count("connect(isolbox_i, isolbox_tie)") == 1
    assert connections.count("connect(isolbox_tie, cont_drw)") == 1
    assert (target / "run_lvs.py").exists()


def test_kit_deck_untouched(tmp_path):
    kit = fake_deck(tmp_path / "kit")
    lvs_deck.write_deck(tmp_path / "copy", kit)
    assert "isolbox_tie" not in (kit / "rule_decks" / "diode_derivations.lvs").read_text()


@pytest.mark.parametrize("which", ["derivations", "connections"])
def test_unexpected_deck_fails(tmp_path, which):
    kit = fake_deck(tmp_path / "kit", **{which: "something else\n"})
    with pytest.raises(SystemExit):
        lvs_deck.write_deck(tmp_path / "copy", kit)
