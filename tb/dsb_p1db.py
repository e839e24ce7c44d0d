#!/usr/bin/env python3
"""Input 1 dB compression of the dual-supply variant, ANT to TX at 28 GHz, and the stress of its
arms and gate drivers at 12 dBm in the TX and RX states; with --power-down, that stress with both
arms off."""
import os
import sys
from pathlib import Path

import command_deck
import compression
import stress

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "dsb_p1db.sp"
VNN_IC = -0.55
V_GON = 1.18
# The devices that carry the tone: the arms and the gate drivers. The bias blocks come up with the
# supply in this deck and are not in their regulating state in the kept window, so their pairs are
# printed but not judged here; the nvg benches judge them through start-up and regulation.
RF_DEVICES = ("xrf.", "xdrt.", "xdrr.")
# state: drivers' inputs (TX arm, RX arm) and the port whose tone is the gain's
STATES = {"tx": ("hi", "lo"), "rx": ("lo", "hi"), "pd": ("lo", "lo")}


def state_deck(state, power_dbm, header, netlist, vdd, folder):
    """The level's deck with its state, rails' start and the stress probes of every device."""
    in_t, in_r = STATES[state]
    vgon = min(vdd, V_GON)
    tokens = {"IN_T": in_t, "IN_R": in_r, "VNN_IC": VNN_IC, "VGON_IC": f"{vgon:.4f}",
              "GT_IC": f"{vgon if in_t == 'hi' else VNN_IC:.4f}",
              "GR_IC": f"{vgon if in_r == 'hi' else VNN_IC:.4f}",
              "STRESS_SAVES": "STRESS_SAVES"}
    text = command_deck.deck_text(DECK, header, netlist, tokens)
    if ".param pin_dbm = 12" not in text:
        raise ValueError(f"{DECK}: no .param pin_dbm line")
    text = text.replace(".param pin_dbm = 12", f".param pin_dbm = {power_dbm:.6g}")
    text, found = stress.probed(text, folder / f"dsb_p1db_{state}_probe.sp")
    return text, found


def run_level(state, power_dbm, folder, header, netlist, vdd):
    """Kept time and vectors of one level, and the stress peaks of every device over the kept 5 ns."""
    tag = f"dsb_p1db_{state}_" + f"{power_dbm:.3f}".replace(".", "p").replace("-", "m")
    text, found = state_deck(state, power_dbm, header, netlist, vdd, folder)
    data = folder / "p1db_level.txt"
    if data.exists():
        data.unlink()
    try:
        output = command_deck.run(folder, tag, text)
    except command_deck.DeckError as error:
        raise compression.SimulationError(str(error)) from None
    if not data.exists():
        raise compression.SimulationError(f"{tag}: no data written")
    kept = folder / f"{tag}.txt"
    data.replace(kept)
    time, vectors = compression.read_level(kept)
    return time, vectors, stress.read_pairs(output, expected=len(found))


def power_down_stress(folder, header, netlist, vdd):
    """The arms' and drivers' largest pair at 12 dBm with both arms off, its own bench (stress_pd)."""
    peaks = run_level("pd", compression.STRESS_DBM, folder, header, netlist, vdd)[2]
    for block, (volts, device, pair) in sorted(stress.worst_by_block(peaks, depth=1).items()):
        note = "" if block + "." in RF_DEVICES else " (bias block coming up, not judged)"
        print(f"  pd {block}: {volts:.4f} V, {pair} of {device}{note}")
    volts, device, pair = stress.worst([peak for peak in peaks if peak[1].startswith(RF_DEVICES)])
    print(f"largest pair of the arms and drivers at {compression.STRESS_DBM:g} dBm in pd: {volts:.4f} V, {pair} of {device}")
    print(f"vstress_pd_v = {volts:.4f}")
    return 0


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    args = sys.argv[1:] if argv is None else argv
    if args not in ([], ["--power-down"]):
        raise ValueError(f"unknown arguments {args}: none, or --power-down")
    if args:
        return power_down_stress(folder, header, netlist, vdd)
    gains = {}
    peaks = {}

    def measure(power_dbm):
        time, vectors, pairs = run_level("tx", power_dbm, folder, header, netlist, vdd)
        gain, change = compression.level_gain(time, vectors["v(pant)"], vectors["v(tx)"])
        print(f"level {power_dbm:.3f} dBm: gain {gain:.4f} dB, change over the kept 5 ns {change:+.4f} dB")
        if not compression.settled(change):
            raise RuntimeError(f"level {power_dbm:g} dBm did not settle: {change:+.4f} dB")
        gains[power_dbm] = gain
        if abs(power_dbm - compression.STRESS_DBM) < 1e-9:
            peaks["tx"] = pairs
        return gain

    p1db, lower_bound, _, failed = compression.search(measure)
    if failed is not None:
        print(f"level {failed:g} dBm: the simulator stopped, see its log in this folder")
    peaks["rx"] = run_level("rx", compression.STRESS_DBM, folder, header, netlist, vdd)[2]
    if "tx" not in peaks:
        raise RuntimeError("the 12 dBm level was not run in TX")

    judged = {state: [peak for peak in found if peak[1].startswith(RF_DEVICES)] for state, found in peaks.items()}
    for state in peaks:
        volts, device, pair = stress.worst(judged[state])
        print(f"vstress_{state}_v = {volts:.4f}")
        print(f"largest pair of the arms and drivers at {compression.STRESS_DBM:g} dBm in {state}: "
              f"{volts:.4f} V, {pair} of {device}")
        for block, (volts, device, pair) in sorted(stress.worst_by_block(peaks[state], depth=1).items()):
            note = "" if block + "." in RF_DEVICES else " (bias block coming up, not judged)"
            print(f"  {state} {block}: {volts:.4f} V, {pair} of {device}{note}")
    print(f"gain0_db = {gains[compression.REFERENCE_DBM]:.4f}")
    worst = stress.worst([peak for state in judged.values() for peak in state])[0]
    for line in compression.report(p1db, lower_bound, worst, failed):
        print(line)
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError, stress.StressError) as error:
        print(f"p1db failed: {error}")
        sys.exit(1)
