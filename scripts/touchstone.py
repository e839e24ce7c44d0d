#!/usr/bin/env python3
"""Touchstone files of the switch, one a state and corner, from sparam runs' AC data.

python3 scripts/touchstone.py RUN_FOLDER... --out build/touchstone
Each RUN_FOLDER is a sparam run (build/sparam/CORNER/spec/sparam/CORNER); its name is the corner.
"""
import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import sparam  # noqa: E402

PORT_NAMES = list(sparam.PORTS)
STATE_NAMES = {"tx": "TX state (ANT to TX on)", "rx": "RX state (ANT to RX on)"}


def state_network(folder, state, corner, source):
    """Three-port network of one state from a run folder's wrdata files, named and commented."""
    files = [Path(folder) / f"sparam_{state}_{port}.txt" for port in sparam.PORTS]
    net = sparam.network(files, state)
    net.name = f"rfsw_{state}_{corner}"
    net.port_names = PORT_NAMES
    net.comments = (f" tinyrfswitch rfsw_rf, {STATE_NAMES[state]}, corner {corner}\n"
                    f" ports: 1 ant, 2 tx, 3 rx; 50 ohm\n"
                    f" source: {source.replace('{corner}', corner)}")
    return net


def verify(path, net, tolerance=1e-6):
    """Read the written file back; its ports, grid and S must be the network's."""
    back = skrf.Network(str(path))
    if back.nports != net.nports or list(back.port_names or []) != PORT_NAMES:
        raise ValueError(f"{path}: ports {back.port_names} read back, {PORT_NAMES} written")
    if len(back.f) != len(net.f) or not np.allclose(back.f, net.f, rtol=1e-9):
        raise ValueError(f"{path}: frequency grid differs on reading back")
    if not np.allclose(back.z0, sparam.Z0):
        raise ValueError(f"{path}: reference impedance is not {sparam.Z0:g} ohm")
    error = float(np.max(np.abs(back.s - net.s)))
    if error > tolerance:
        raise ValueError(f"{path}: S differs by {error:.2e} on reading back")
    return back


def write(net, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    net.write_touchstone(filename=net.name, dir=str(out), form="ri", skrf_comment=True)
    path = out / f"{net.name}.s{net.nports}p"
    verify(path, net)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", help="sparam run folders, each named after its corner")
    parser.add_argument("--out", default="build/touchstone")
    parser.add_argument("--source", default="signoff sim signoff/tinyrfswitch.toml sparam --corner {corner}, extracted core",
                        help="the runs' description; {corner} becomes each run's corner")
    args = parser.parse_args(argv)
    for folder in args.runs:
        corner = Path(folder).name
        for state in sparam.STATES:
            net = state_network(folder, state, corner, args.source)
            path = write(net, args.out)
            s = net.s[np.argmin(np.abs(net.f - sparam.SPOT_HZ))]
            through = s[1, 0] if state == "tx" else s[2, 0]
            print(f"{path}: {len(net.f)} points {net.f[0] / 1e9:g}-{net.f[-1] / 1e9:g} GHz, "
                  f"insertion loss at 28 GHz {-20 * np.log10(abs(through)):.3f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"touchstone failed: {error}", file=sys.stderr)
        sys.exit(1)
