#!/usr/bin/env python3
"""S-parameters of the switch from the sparam bench's AC runs."""
import os
import sys

import numpy as np
import skrf

import wrdata

PORTS = ("ant", "tx", "rx")
STATES = ("tx", "rx")
CONTROLS = ("gt", "ct", "gr", "cr")
Z0 = 50.0
BAND_HZ = (27.5e9, 30e9)
SPOT_HZ = 28e9

# control table: 1 = VDD, 0 = ground
TABLE = {
    "tx": {"gt": 1, "ct": 0, "gr": 0, "cr": 1},
    "rx": {"gt": 0, "ct": 1, "gr": 1, "cr": 0},
}


def read_wrdata(path, names):
    """Frequency and complex vectors from an AC run's wrdata file."""
    header, data = wrdata.read(path, "frequency")
    columns = header[1:]
    vectors = {}
    for name in names:
        where = [k for k, column in enumerate(columns) if column.lower() == name.lower()]
        if len(where) != 2:
            raise ValueError(f"{path}: {name} is not a complex vector in the file")
        vectors[name] = data[:, 1 + where[0]] + 1j * data[:, 1 + where[1]]
    return data[:, 0], vectors


def network(files, state):
    """Three-port network from one file per driven port: Z = V I^-1, then S at 50 ohm."""
    voltages = []
    currents = []
    frequency = None
    for path in files:
        names = [f"v({port}_{state[0]})" for port in PORTS] + [f"i(v{port}_{state[0]})" for port in PORTS]
        freq, vectors = read_wrdata(path, names)
        if frequency is None:
            frequency = freq
        elif len(freq) != len(frequency) or not np.allclose(freq, frequency):
            raise ValueError(f"{path}: frequency grid differs from the first file")
        voltages.append(np.stack([vectors[n] for n in names[:3]], axis=1))
        # i(V) runs from the source's + node through it: the current into the port is its negative
        currents.append(np.stack([-vectors[n] for n in names[3:]], axis=1))
    v = np.stack(voltages, axis=2)
    i = np.stack(currents, axis=2)
    z = v @ np.linalg.inv(i)
    s = skrf.network.z2s(z, z0=Z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


def loss_db(values):
    return -20 * np.log10(np.abs(values))


def figures(tx_state, rx_state, band=BAND_HZ, spot=SPOT_HZ):
    """Worst-case figures over the band; losses positive in dB. Port order: ant, tx, rx."""
    def band_of(net):
        f = net.f
        keep = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
        if not keep.any():
            raise ValueError("no frequency point in the band")
        return net.s[keep]

    def at_spot(net):
        k = int(np.argmin(np.abs(net.f - spot)))
        if abs(net.f[k] - spot) > 1e-3 * spot:
            raise ValueError("no frequency point at the spot frequency")
        return net.s[k]

    t = band_of(tx_state)
    r = band_of(rx_state)
    result = {
        "il_ant_tx_db": float(np.max(loss_db(t[:, 1, 0]))),
        "il_ant_rx_db": float(np.max(loss_db(r[:, 2, 0]))),
        "iso_db": float(min(np.min(loss_db(s[:, a, b])) for s in (t, r) for a, b in ((1, 2), (2, 1)))),
        "rl_db": float(min(np.min(loss_db(t[:, 0, 0])), np.min(loss_db(t[:, 1, 1])),
                           np.min(loss_db(r[:, 0, 0])), np.min(loss_db(r[:, 2, 2])))),
    }
    ts, rs = at_spot(tx_state), at_spot(rx_state)
    result["iso28_db"] = float(min(loss_db(s[a, b]) for s in (ts, rs) for a, b in ((1, 2), (2, 1))))
    return result


def read_levels(path):
    """Control levels per state from the deck's levels file."""
    levels = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 9 or words[0] not in STATES or words[1::2] != list(CONTROLS):
                raise ValueError(f"{path}: unparsed line: {line.strip()}")
            levels[words[0]] = {name: float(value) for name, value in zip(words[1::2], words[2::2])}
    if set(levels) != set(STATES):
        raise ValueError(f"{path}: states missing")
    return levels


def level_errors(levels, vdd, tolerance=0.1):
    """Controls more than tolerance x VDD from their rail in the control table."""
    errors = []
    for state in STATES:
        for name in CONTROLS:
            rail = TABLE[state][name] * vdd
            if abs(levels[state][name] - rail) > tolerance * vdd:
                errors.append(f"{state} {name} at {levels[state][name]:.3f} V, rail {rail:.3f} V")
    return errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    nets = {state: network([os.path.join(folder, f"sparam_{state}_{port}.txt") for port in PORTS], state)
            for state in STATES}
    for name, value in figures(nets["tx"], nets["rx"]).items():
        print(f"{name} = {value:.4f}")

    levels = read_levels(os.path.join(folder, "sparam_levels.txt"))
    for state in STATES:
        for name in CONTROLS:
            print(f"ctl_{state}_{name}_v = {levels[state][name]:.4f}")
    errors = level_errors(levels, vdd)
    for error in errors:
        print(f"control level off its rail: {error}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
