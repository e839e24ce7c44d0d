"""Decks of the command benches: the corner's header and netlist in front, project includes made
absolute, named tokens replaced; one ngspice run, any error a failure."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|aborted|interrupted due to error|timestep too small|"
                     r"no such command|unable to open|undefined parameter|could not find|singular matrix", re.I)
# a singular matrix in the first Newton solve of the operating point is a warning when ngspice's
# gmin or source stepping then completes the operating point; any other is a failure
SINGULAR = re.compile(r"^\s*warning: singular matrix", re.I)
STEPPING_DONE = re.compile(r"^\s*note: (dynamic gmin|source) stepping completed", re.I)


def failures(output):
    """The lines of an ngspice run's output that fail it."""
    lines = output.splitlines()
    failed = []
    for k, line in enumerate(lines):
        if not FAILURE.search(line):
            continue
        if SINGULAR.search(line) and any(STEPPING_DONE.search(after) for after in lines[k + 1:k + 4]):
            continue
        failed.append(line)
    return failed


class DeckError(RuntimeError):
    """A deck could not be written or its run failed."""


def deck_text(deck, header, netlist, tokens=None, extra_control=()):
    """The deck with the corner's header, cells and kit standard cells in front. Each token (a word
    of the deck) is replaced by its value, and every token must occur. extra_control lines go in
    just before the deck's .endc."""
    tokens = dict(tokens or {})
    lines = Path(deck).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}", f".include {STDCELL}"]
    used = set()
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {ROOT / words[1]}"
        for token, value in tokens.items():
            if token in line:
                line = line.replace(token, str(value))
                used.add(token)
        if line.strip().lower() == ".endc":
            out.extend(extra_control)
        out.append(line)
    missing = set(tokens) - used
    if missing:
        raise DeckError(f"{deck}: no {', '.join(sorted(missing))} in the deck")
    return "\n".join(out) + "\n"


def run(folder, name, text):
    """Write NAME.sp in folder, run ngspice there and return its output (also in NAME.log)."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failed = failures(output)
    if result.returncode or failed:
        raise DeckError(f"ngspice failed on {name}: {failed[0].strip() if failed else 'exit ' + str(result.returncode)}"
                        f" (see {folder / (name + '.log')})")
    return output
