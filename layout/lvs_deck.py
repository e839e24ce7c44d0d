"""Copy the kit's KLayout LVS deck to a build folder, with the isolbox's n-well tie connected.

As installed, the deck takes the N+ contacts of an isolbox's n-well ring out of every tap (they lie under
the diode recognition layer), so the isolbox's I terminal (its n-buried layer) never reaches metal and
every R_NW resistor ends on a net of its own. The copy adds the ring's N+ as a tie between that terminal
and the contacts above it. Nothing else in the deck changes.

python3 layout/lvs_deck.py build/layout/lvs-deck
"""

import argparse
import os
import shutil
from pathlib import Path

KIT_DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs"

# ring N+ of each recognised isolbox
DERIVATION = """
# isolbox n-well tie: the ring's N+ under the diode recognition layer
isolbox_tie = nact_nwell.and(recog_diode).interacting(isolbox_recog)
"""

CONNECTION = """
# isolbox n-well tie to its terminal and to the contacts above it
connect(isolbox_i, isolbox_tie)
connect(isolbox_tie, cont_drw)
"""


def write_deck(target, kit_deck=KIT_DECK):
    """Copy kit_deck to target and add the tie; fails where the deck's files are not as expected."""
    target = Path(target)
    derivations = kit_deck / "rule_decks" / "diode_derivations.lvs"
    connections = kit_deck / "rule_decks" / "diode_connections.lvs"
    for path, needed in ((derivations, "isolbox_recog ="), (connections, "connect(isolbox_i, nbulay_drw)")):
        if needed not in path.read_text():
            raise SystemExit(f"{path}: no '{needed}', so the isolbox tie can't be placed")
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(kit_deck, target, ignore=shutil.ignore_patterns("testing"))
    with open(target / "rule_decks" / "diode_derivations.lvs", "a") as out:
        out.write(DERIVATION)
    with open(target / "rule_decks" / "diode_connections.lvs", "a") as out:
        out.write(CONNECTION)
    return target


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target")
    args = parser.parse_args()
    write_deck(args.target)


if __name__ == "__main__":
    main()
