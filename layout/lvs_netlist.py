"""Write the schematic as the kit's KLayout LVS deck reads it.

The project's netlists call the kit's devices as subcircuits (X lines), as ngspice needs them. The deck's reader
takes a device only by its element letter (M, R, C, D) and reads an X line to a kit device as a call of an
undefined subcircuit, which leaves its schematic empty. This script inlines the .include files and gives each kit
device its letter; it changes no node, order or size (an isolbox stays S I Bn = isosub NWell bn).

python3 layout/lvs_netlist.py spice/rfsw_core.spice -o build/layout/rfsw_core.lvs.spice
"""

import argparse
import re
from pathlib import Path

LETTER = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
          "rhigh": "R", "rppd": "R", "rsil": "R", "cap_cmim": "C", "isolbox": "D"}


def lines(path):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            yield from lines(Path(path).parent / words[1].strip("'\""))
            continue
        plain = [word for word in words if "=" not in word]
        if len(plain) > 2 and plain[0][0] in "xX" and plain[-1].lower() in LETTER:
            line = line.replace(words[0], LETTER[plain[-1].lower()] + words[0][1:], 1)
        yield line


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines(args.schematic)) + "\n")


if __name__ == "__main__":
    main()
