#!/usr/bin/env python3
"""Model bench: the model's parameters from the corner's core, the model in Icarus, and the
transistors' 28 GHz insertion loss beside the model's."""
import ast
import json
import math
import operator
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import compression
import envelope
import lumped_network as network
import wrdata

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
STDCELL_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
STDCELL_VERILOG = (KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v")
RF_NETLIST = ROOT / "spice" / "rfsw_rf.spice"
COIL_NETLIST = ROOT / "spice" / "ind_q.spice"
MODEL_SOURCES = (ROOT / "tb" / "model_tb.sv", ROOT / "model" / "rfsw_model.sv", ROOT / "rtl" / "rfsw_seq.sv")

FREQUENCY = network.FREQUENCY
OMEGA = network.OMEGA
Z0 = network.Z0
PORTS = network.PORTS
CORE_PINS = ("ant", "tx", "rx", "dt", "st", "dr", "sr", "gt", "ct", "gr", "cr", "vdd", "vss")
CONTROLS = {"tx": {"gt": 1, "ct": 0, "gr": 0, "cr": 1}, "rx": {"gt": 0, "ct": 1, "gr": 1, "cr": 0}}
# bias line nets of the decks: ngspice reads gt as an operator
LINE_NETS = {"gt": "gate_tx", "ct": "channel_tx", "gr": "gate_rx", "cr": "channel_rx"}

GATE_LOW_SHARE = 0.75         # second gate voltage of the threshold runs, of VDD
TONE_LOW_DBM = 0.0
TONE_HIGH_DBM = 12.0
TONE_LOW_STOP_S = 6e-9        # the linear level settles within its 2 ns ramp
TONE_HIGH_STOP_S = 30e-9      # the floated nodes' self-bias settles to 0.0001 dB by 30 ns at tt
WINDOW_S = 1e-9               # 28 cycles of the tone, the last of each run
BIAS_STOP_S = 101e-9
BIAS_EDGE_S = 1e-9
CHANNEL_FIT = (0.01, 0.1)     # share of the channel's step over which its tail is fitted
GATE_MATCH = 0.05             # share of the gate-channel step at which the model's crossing is matched
SMALL_WAVE_V = 0.01           # the model bench's small-signal wave (model_tb.sv)
WAKE_COLUMNS = ("time_ns", "tx", "rx", "vgc_tx", "vgc_rx")
AGREEMENT_DB = 1e-6           # the SystemVerilog model against this file's network arithmetic

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|aborted|interrupted due to error|timestep too small|"
                             r"no such command|unable to open|undefined parameter|could not find", re.I)
KIT_VERILOG_NOTE = re.compile(r"sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")


class BenchError(RuntimeError):
    """A simulation or a step of the bench failed."""


# netlist reading
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports, parameters and element lines of one .subckt."""
    lines = logical_lines(text)
    for k, line in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            body = []
            for element in lines[k + 1:]:
                if element.split()[0].startswith(".ends"):
                    return ports, parameters, body
                body.append(element)
            raise BenchError(f"no .ends after .subckt {name}")
    raise BenchError(f"no .subckt {name}")


ARITHMETIC = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow}


def evaluate(expression, names):
    """Value of an arithmetic expression over numbers and the given names."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise BenchError(f"expression not understood: {expression}")
    try:
        return value(ast.parse(expression, mode="eval"))
    except SyntaxError:
        raise BenchError(f"expression not understood: {expression}") from None


def coil_resistance(text):
    """Series loss of ind_q as a function of its inductance: L from p to an inner node, R to n."""
    ports, parameters, body = subcircuit(text, "ind_q")
    if len(ports) != 2 or "l" not in parameters or len(body) != 2:
        raise BenchError("ind_q is not one L and one R between p and n with a parameter l")
    inductor = [line.split() for line in body if line[0] == "l"]
    resistor = [line.split() for line in body if line[0] == "r"]
    if len(inductor) != 1 or len(resistor) != 1:
        raise BenchError("ind_q is not one L and one R")
    (_, l_from, l_to, l_value), (_, r_from, r_to, r_value) = inductor[0][:4], resistor[0][:4]
    if l_from != ports[0] or r_from != l_to or r_to != ports[1] or l_value != "{l}":
        raise BenchError("ind_q's L and R are not in series from p to n with L = l")
    expression = r_value.strip("{}")

    def resistance(inductance):
        return evaluate(expression, {"l": inductance})
    return resistance


def read_rf(text, resistance_of):
    """The coils and lead loads of rfsw_rf around its core, placed by the nets they join."""
    ports, _, body = subcircuit(text, "rfsw_rf")
    for port in ("ant", "tx", "rx", "vss"):
        if port not in ports:
            raise BenchError(f"rfsw_rf has no port {port}")
    core, coils, capacitors = None, [], []
    for line in body:
        words = line.split()
        if words[0].startswith("x") and words[-1] == "rfsw_core":
            if core is not None or len(words) != len(CORE_PINS) + 2:
                raise BenchError(f"rfsw_rf: unexpected core instance: {line}")
            core = (words[0], dict(zip(CORE_PINS, words[1:-1])))
        elif words[0].startswith("x") and len(words) == 5 and words[3] == "ind_q" and words[4].startswith("l="):
            coils.append((words[0], words[1], words[2], spice_number(words[4][2:])))
        elif words[0].startswith("c") and len(words) == 4:
            capacitors.append((words[0], words[1], words[2], spice_number(words[3])))
        else:
            raise BenchError(f"rfsw_rf: an element the model has no place for: {line}")
    if core is None:
        raise BenchError("rfsw_rf has no rfsw_core instance")
    instance, pins = core

    places = {"L_ANT": ("ant", pins["ant"]), "L_TX": (pins["tx"], "tx"), "L_RX": (pins["rx"], "rx"),
              "L_IE_TX": (pins["dt"], pins["st"]), "L_IE_RX": (pins["dr"], pins["sr"])}
    parameters = {}
    for name, (one, other) in places.items():
        found = [c for c in coils if {c[1], c[2]} == {one, other}]
        if len(found) != 1:
            raise BenchError(f"rfsw_rf: {len(found)} coils between {one} and {other}, the model's {name} needs one")
        parameters[name] = found[0][3]
        parameters[f"R_{name}"] = resistance_of(found[0][3])
        coils.remove(found[0])
    if coils:
        raise BenchError(f"rfsw_rf: coils the model has no place for: {', '.join(c[0] for c in coils)}")

    for pin in PORTS:
        parameters[f"C_LEAD_{pin.upper()}"] = 0.0
    ground = ports[ports.index("vss")]
    for name, one, other, value in capacitors:
        node = one if other == ground else other if one == ground else None
        pin = [p for p in PORTS if pins[p] == node]
        if not pin:
            raise BenchError(f"rfsw_rf: capacitor {name} is not from a core pin to vss")
        parameters[f"C_LEAD_{pin[0].upper()}"] += value
    return parameters, instance, pins


def core_pins(netlist_text):
    ports, _, _ = subcircuit(netlist_text, "rfsw_core")
    if tuple(ports) != CORE_PINS:
        raise BenchError(f"rfsw_core's ports are {' '.join(ports)}, the bench expects {' '.join(CORE_PINS)}")


# decks
def deck_head(title, header, netlist, rf=True):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".include {STDCELL_SPICE}"]
    if rf:
        lines += [f".include {COIL_NETLIST}", f".include {RF_NETLIST}"]
    return lines + ["", "Vdd vdd 0 {vdd}"]


def controls(state, tag, gate_share=None):
    """The four bias lines of a state, from kit tie cells through the sequencer's buffers; with a
    gate share, the TX gate line comes from a source at that share of VDD instead."""
    high, low = f"hi_{tag}", f"lo_{tag}"
    lines = [f"XHI_{tag} {high} vdd 0 sg13g2_tiehi", f"XLO_{tag} {low} vdd 0 sg13g2_tielo"]
    for line, level in CONTROLS[state].items():
        net = f"{LINE_NETS[line]}_{tag}"
        if line == "gt" and gate_share is not None:
            lines.append(f"VGATE_{tag} {net} 0 {{{gate_share:g}*vdd}}")
        else:
            lines.append(f"XB{line.upper()}_{tag} {net} {high if level else low} vdd 0 sg13g2_buf_4")
    return lines


def lines_of(tag):
    return " ".join(f"{LINE_NETS[line]}_{tag}" for line in ("gt", "ct", "gr", "cr"))


def core_deck(header, netlist):
    """The core's Y matrix at 28 GHz in the TX and RX states, and its TX stack at two gate voltages.

    Each port is driven through 1 nF from a source of its own, and ant, tx and rx have a 1 H path
    to ground for the operating point, as their coils give them; dt to sr keep the bias of their R_B.
    The port voltages are recorded with the currents, so the coupling capacitors' drop falls out."""
    lines = deck_head("model: the core's Y matrix at 28 GHz", header, netlist, rf=False)
    instances = {"tx": ("tx", None), "rx": ("rx", None), "high": ("tx", 1.0), "low": ("tx", GATE_LOW_SHARE)}
    for tag, (state, gate_share) in instances.items():
        lines += ["", f"* {tag}"] + controls(state, tag, gate_share)
        lines.append(f"XCORE_{tag} " + " ".join(f"{port}_{tag}" for port in PORTS) + f" {lines_of(tag)} vdd 0 rfsw_core")
        for port in PORTS:
            lines += [f"V{port}_{tag} drive_{port}_{tag} 0 dc 0 ac 0", f"C{port}_{tag} drive_{port}_{tag} {port}_{tag} 1n"]
            if port in ("ant", "tx", "rx"):
                lines.append(f"L{port}_{tag} {port}_{tag} 0 1")
    currents = " ".join(f"v({port}_{tag}) i(v{port}_{tag})" for tag in instances for port in PORTS)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for port in PORTS:
        lines += [f"alter @v{port}_{tag}[acmag] = 1" for tag in instances]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata model_y_{port}.txt {currents}"]
        lines += [f"alter @v{port}_{tag}[acmag] = 0" for tag in instances]
    return "\n".join(lines + [".endc", ".end"]) + "\n", list(instances)


def arm_probes(instance, pins, stack):
    """Gate and channel nodes of the TX arm inside rfsw_rf (xrf)."""
    inner = f"xrf.{instance}.xtx"
    gates = [f"v({inner}.g{k + 1})" for k in range(stack)]
    channels = [f"v(xrf.{pins['dt']})"] + [f"v({inner}.n{k + 1})" for k in range(stack - 1)] + [f"v(xrf.{pins['st']})"]
    return gates, channels


def bias_deck(header, netlist, instance, pins, stack):
    """rfsw_rf with its RX arm off; the TX arm's buffers switch it on at 1 ns, no tone."""
    lines = deck_head("model: the TX arm's bias turning on", header, netlist)
    start, end = f"{BIAS_EDGE_S:g}", f"{BIAS_EDGE_S + 50e-12:g}"
    lines += ["XHI hi vdd 0 sg13g2_tiehi", "XLO lo vdd 0 sg13g2_tielo",
              f"VUP up 0 PWL(0 0 {start} 0 {end} {{vdd}})",
              f"VDOWN down 0 PWL(0 {{vdd}} {start} {{vdd}} {end} 0)",
              "XBGT gate_tx up vdd 0 sg13g2_buf_4", "XBCT channel_tx down vdd 0 sg13g2_buf_4",
              "XBGR gate_rx lo vdd 0 sg13g2_buf_4", "XBCR channel_rx hi vdd 0 sg13g2_buf_4",
              "XRF ant tx rx gate_tx channel_tx gate_rx channel_rx vdd 0 rfsw_rf",
              "RANT ant 0 50", "RTX tx 0 50", "RRX rx 0 50"]
    gates, channels = arm_probes(instance, pins, stack)
    vectors = " ".join(["v(gate_tx)"] + gates + channels)
    lines += [f".save {vectors}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {BIAS_STOP_S:g} 0 50p", f"wrdata model_bias.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", gates, channels


def tone_vectors(pins):
    return ["v(pant)", "v(ant)", "v(tx)", "v(rx)"] + [f"v(xrf.{pins[pin]})" for pin in PORTS]


def tone_deck(header, netlist, pins, power_dbm, stop):
    """rfsw_rf in the TX state with a 28 GHz tone at ANT; the last WINDOW_S is kept."""
    lines = deck_head(f"model: TX state with a {power_dbm:g} dBm tone", header, netlist)
    lines += controls("tx", "tx")
    vectors = " ".join(tone_vectors(pins))
    lines += [f"XRF ant tx rx {lines_of('tx')} vdd 0 rfsw_rf",
              f".param vsource = {{sqrt(8*50*1e-3*10**({power_dbm:g}/10))}}",
              "* the tone ramps up over 2 ns, as in the p1db bench",
              f"BANT pant 0 v = {{vsource}} * min(time / 2n, 1) * sin(2 * 3.14159265358979 * {FREQUENCY:g} * time)",
              "RANT pant ant 50", "RTX tx 0 50", "RRX rx 0 50",
              f".save {vectors}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:g} {stop - WINDOW_S:g} 1p", f"wrdata model_tone.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loss_deck(header, netlist):
    """rfsw_rf in the TX and RX states, 50 ohm ports, driven at ANT: AC at 28 GHz."""
    lines = deck_head("model: the transistors' 28 GHz insertion loss", header, netlist)
    for state in ("tx", "rx"):
        lines += controls(state, state)
        lines += [f"XRF_{state} ant_{state} tx_{state} rx_{state} {lines_of(state)} vdd 0 rfsw_rf",
                  f"VANT_{state} source_{state} 0 dc 0 ac 1", f"RANT_{state} source_{state} ant_{state} 50",
                  f"RTX_{state} tx_{state} 0 50", f"RRX_{state} rx_{state} 0 50"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "wrdata model_loss.txt v(tx_tx) v(rx_tx) v(tx_rx) v(rx_rx)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, outputs):
    """Run one deck in the run folder; raises on any simulator failure or a missing output."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines() if SIMULATOR_ERROR.search(line)]
    missing = [output for output in outputs if not (folder / output).exists()]
    if run.returncode or failed or missing:
        reason = failed[0] if failed else f"missing {', '.join(missing)}" if missing else f"exit {run.returncode}"
        raise BenchError(f"ngspice failed on {deck.name} ({reason}): see {log}")


# results of the decks
def read_complex(path, names):
    """Complex vectors of one-point AC wrdata, by name."""
    header, data = wrdata.read(path, "frequency")
    if len(data) != 1 or abs(data[0, 0] - FREQUENCY) > 1e-6 * FREQUENCY:
        raise BenchError(f"{path}: not one point at {FREQUENCY:g} Hz")
    columns = [name.lower() for name in header[1:]]
    values = {}
    for name in names:
        where = [k for k, column in enumerate(columns) if column == name.lower()]
        if len(where) != 2:
            raise BenchError(f"{path}: {name} is not a complex vector in the file")
        values[name] = complex(data[0, 1 + where[0]], data[0, 1 + where[1]])
    return values


def core_y(folder, instances):
    """Y matrix (PORTS order) of each instance of the core deck: I V^-1 over the seven runs."""
    voltages = {tag: np.zeros((len(PORTS), len(PORTS)), complex) for tag in instances}
    currents = {tag: np.zeros((len(PORTS), len(PORTS)), complex) for tag in instances}
    names = [f"{kind}({prefix}{port}_{tag})" for tag in instances for port in PORTS for kind, prefix in (("v", ""), ("i", "v"))]
    for j, driven in enumerate(PORTS):
        values = read_complex(folder / f"model_y_{driven}.txt", names)
        for tag in instances:
            for k, port in enumerate(PORTS):
                voltages[tag][k, j] = values[f"v({port}_{tag})"]
                # i(V) flows into the source's + node: the current into the port is its negative
                currents[tag][k, j] = -values[f"i(v{port}_{tag})"]
    return {tag: currents[tag] @ np.linalg.inv(voltages[tag]) for tag in instances}


def phasor(time, values, frequency=FREQUENCY):
    """Complex amplitude of the tone (peak, cosine phase) by least squares on the simulator's own points."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) < 16 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(values)):
        raise BenchError("record too short, not increasing in time or not finite")
    cycles = math.floor((time[-1] - time[0]) * frequency + 1e-6)
    if cycles < 4:
        raise BenchError("record shorter than four cycles of the tone")
    keep = time >= time[-1] - cycles / frequency - 1e-15
    t, y = time[keep], values[keep]
    phase = 2 * np.pi * frequency * t
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(t)))
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return complex(cosine, -sine)


def tone_phasors(path, vectors):
    header, data = wrdata.read(path, "time")
    columns = {name.lower(): k for k, name in enumerate(header)}
    missing = [name for name in vectors if name.lower() not in columns]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return {name: phasor(data[:, 0], data[:, columns[name.lower()]]) for name in vectors}


def port_currents(phasors, rf, pins):
    """Currents (phasors) into the core's seven RF pins from rfsw_rf's coils and leads."""
    def v(pin):
        return phasors[f"v(xrf.{pins[pin]})"]

    def coil(name):
        return rf[f"R_{name}"] + 1j * OMEGA * rf[name]

    currents = {
        "ant": (phasors["v(ant)"] - v("ant")) / coil("L_ANT"),
        "tx": (phasors["v(tx)"] - v("tx")) / coil("L_TX"),
        "rx": (phasors["v(rx)"] - v("rx")) / coil("L_RX"),
        "dt": (v("st") - v("dt")) / coil("L_IE_TX"),
        "st": (v("dt") - v("st")) / coil("L_IE_TX"),
        "dr": (v("sr") - v("dr")) / coil("L_IE_RX"),
        "sr": (v("dr") - v("sr")) / coil("L_IE_RX"),
    }
    return np.array([currents[pin] - 1j * OMEGA * rf[f"C_LEAD_{pin.upper()}"] * v(pin) for pin in PORTS])


def stack_terms(y, low, high):
    """Stack admittances' change per square of the junction's peak swing: on stack (dt-st), off
    stack (dr-sr), and the junction's swing at the high level.

    Each level is (pin voltages, pin currents, source phasor) in PORTS order. Its currents less
    the linear core's (Y V), per volt of source, leave what the core adds at that level; the low
    level's part is the transient's own error and is taken off. The part that flows in at one end
    of a stack and out at the other is that stack's."""
    index = {pin: k for k, pin in enumerate(PORTS)}
    residual = {}
    for name, (voltages, currents, source) in (("low", low), ("high", high)):
        voltages, currents = np.asarray(voltages, complex) / source, np.asarray(currents, complex) / source
        residual[name] = currents - np.asarray(y, complex) @ voltages
    extra = residual["high"] - residual["low"]
    voltages, source = np.asarray(high[0], complex) / high[2], high[2]
    swing_squared = abs(voltages[index["ant"]] * source) ** 2
    if not swing_squared > 0:
        raise BenchError("no swing at the junction")

    def stack(one, other):
        across = voltages[index[one]] - voltages[index[other]]
        return (extra[index[one]] - extra[index[other]]) / 2 / across / swing_squared
    return stack("dt", "st"), stack("dr", "sr"), math.sqrt(swing_squared)


def level(phasors, rf, pins):
    """Pin voltages, pin currents and source phasor of one tone level."""
    voltages = np.array([phasors[f"v(xrf.{pins[pin]})"] for pin in PORTS])
    return voltages, port_currents(phasors, rf, pins), phasors["v(pant)"]


def transducer_gain_db(phasors):
    return 20 * math.log10(abs(2 * phasors["v(tx)"] / phasors["v(pant)"]))


def coupled_share(time, tau_g, tau_ch):
    """Gate-minus-channel error of the model's bias, a share of its 2 VDD step, after both lines switch."""
    if abs(tau_ch - tau_g) < 1e-9 * tau_ch:
        return np.exp(-time / tau_g) * (1 + time / (2 * tau_g))
    k = tau_ch / (tau_ch - tau_g)
    return np.exp(-time / tau_g) + 0.5 * k * (np.exp(-time / tau_ch) - np.exp(-time / tau_g))


def last_crossing(time, values, level):
    """Last time a falling record is above the level, interpolated."""
    above = np.nonzero(values > level)[0]
    if len(above) == 0 or above[-1] + 1 >= len(values):
        raise BenchError(f"record does not fall below {level:g} and stay there")
    k = above[-1]
    return time[k] + (values[k] - level) / (values[k] - values[k + 1]) * (time[k + 1] - time[k])


def bias_time_constants(time, gate_line, gates, channels, vdd):
    """TAU_G and TAU_CH of the model's bias from an arm turning on: TAU_CH from the tail of the
    channel nodes' mean, TAU_G so that the model's gate-minus-channel error crosses GATE_MATCH of
    its step when the transistors' does."""
    time = np.asarray(time, float)
    rising = np.nonzero((gate_line[:-1] < vdd / 2) & (gate_line[1:] >= vdd / 2))[0]
    if len(rising) != 1:
        raise BenchError(f"the gate line rises {len(rising)} times, not once")
    k = rising[0]
    edge = time[k] + (vdd / 2 - gate_line[k]) / (gate_line[k + 1] - gate_line[k]) * (time[k + 1] - time[k])
    after = time >= edge
    t = time[after] - edge
    channel = np.mean(channels, axis=0)[after]
    vgc = np.mean(gates, axis=0)[after] - channel
    if channel[0] < 0.9 * vdd or vgc[0] > -0.9 * vdd:
        raise BenchError("the arm was not off at the edge")
    if abs(channel[-1]) > 0.01 * vdd or abs(vgc[-1] - vdd) > 0.01 * vdd:
        raise BenchError("the arm's bias did not settle on by the end of the run")

    share = channel / channel[0]
    fit = (share > CHANNEL_FIT[0]) & (share < CHANNEL_FIT[1])
    if fit.sum() < 5:
        raise BenchError("too few points in the channel's tail")
    slope = np.polyfit(t[fit], np.log(share[fit]), 1)[0]
    if not slope < 0:
        raise BenchError("the channel's tail does not decay")
    tau_ch = -1 / slope

    crossing = last_crossing(t, (vdd - vgc) / (2 * vdd), GATE_MATCH)
    low, high = 1e-12, 1e-6
    if not coupled_share(crossing, low, tau_ch) < GATE_MATCH < coupled_share(crossing, high, tau_ch):
        raise BenchError("no gate time constant matches the transistors' crossing")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if coupled_share(crossing, middle, tau_ch) > GATE_MATCH:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), tau_ch


# the model in Icarus
def parameter_include(parameters, corner):
    lines = [f"// rfsw_model parameters at {corner}, written by tb/model.py", "`define RFSW_MODEL_PARAMETERS \\"]
    lines += [f"  , .{name}({value:.17g}) \\" for name, value in parameters.items()]
    return "\n".join(lines) + "\n\n"


def run_model(folder, parameters, corner):
    (folder / "model_parameters.svh").write_text(parameter_include(parameters, corner))
    binary = folder / "model_tb.vvp"
    binary.unlink(missing_ok=True)
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                               *map(str, MODEL_SOURCES), *map(str, STDCELL_VERILOG)],
                              cwd=folder, capture_output=True, text=True)
    (folder / "model_iverilog.log").write_text(compile_.stdout + compile_.stderr)
    unexpected = [line for line in (compile_.stdout + compile_.stderr).splitlines()
                  if line.strip() and not KIT_VERILOG_NOTE.search(line)]
    if compile_.returncode or unexpected or not binary.exists():
        raise BenchError(f"Icarus could not compile the model: {unexpected[0] if unexpected else compile_.returncode}")
    outputs = ("model_static.txt", "model_wake_tx.txt", "model_wake_rx.txt", "model_two_tone.txt")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", binary.name], cwd=folder, capture_output=True, text=True)
    (folder / "model_vvp.log").write_text(run.stdout + run.stderr)
    text = run.stdout + run.stderr
    finished = re.search(r"\$finish called", text)
    if run.returncode or not finished or re.search(r"error|fatal|warning", text, re.I):
        raise BenchError(f"the model's Icarus run failed: see {folder / 'model_vvp.log'}")
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing:
        raise BenchError(f"the model's Icarus run wrote no {', '.join(missing)}")


def read_static(path):
    """Waves of the model's settled states: state -> (ant, tx, rx, vgc_tx, vgc_rx)."""
    states = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        try:
            if len(words) != 6 or words[0] not in ("tx", "rx", "pd") or words[0] in states:
                raise ValueError
            states[words[0]] = tuple(float(word) for word in words[1:])
        except ValueError:
            raise BenchError(f"{path}: unparsed line: {line}") from None
    if set(states) != {"tx", "rx", "pd"}:
        raise BenchError(f"{path}: states missing")
    return states


def read_record(path, first, columns):
    """A record of the model bench: a first line 'first value', a header, then rows of numbers."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: no data")
    words = lines[0].split()
    if len(words) != 2 or words[0] != first or lines[1].split() != list(columns):
        raise BenchError(f"{path}: not a {first} record with columns {' '.join(columns)}")
    try:
        value = float(words[1])
        rows = np.array([[float(word) for word in line.split()] for line in lines[2:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: unparsed line") from None
    if rows.ndim != 2 or rows.shape[1] != len(columns) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: rows do not match the header")
    return value, rows


def two_tone_iip3(time, ant, out, spacing, z0=Z0):
    """IIP3 (dBm, per tone) from one period of a two-tone envelope record.

    The record holds the envelope |2 A cos(pi spacing t)| and the output's; the envelope's sign is
    put back, so that the tones sit at the first harmonic of the period and IM3 at the third."""
    time, ant, out = (np.asarray(x, float) for x in (time, ant, out))
    count = len(time)
    period = 2 / spacing
    expected = (np.arange(count) + 0.5) * period / count
    if count < 16 or not np.allclose(time, expected, rtol=0, atol=1e-6 * period / count):
        raise BenchError("the two-tone record is not one period of the envelope on a uniform grid")
    theta = np.pi * spacing * time
    sign = np.sign(np.cos(theta))
    if np.any(sign == 0) or np.any(ant < 0) or np.any(out < 0):
        raise BenchError("the two-tone record is not an envelope")

    def harmonic(values, m):
        return abs(2 / count * np.sum(sign * values * np.exp(-1j * m * theta)))
    tone = harmonic(ant, 1) / 2
    fundamental, intermodulation = harmonic(out, 1) / 2, harmonic(out, 3) / 2
    if not intermodulation > 0:
        raise BenchError("no third-order product in the two-tone record")
    tone_dbm = 10 * math.log10(tone ** 2 / (2 * z0) / 1e-3)
    return tone_dbm + 10 * math.log10(fundamental / intermodulation), tone_dbm


def wake_ns(path):
    """Wake time (ns) of the model: from the pd edge until the port's wave stays within 0.2 dB."""
    edge, rows = read_record(path, "edge_ns", WAKE_COLUMNS)
    name = Path(path).stem.rsplit("_", 1)[-1]
    amplitude = rows[:, 1] if name == "tx" else rows[:, 2]
    try:
        wake, _ = envelope.settling_time(rows[:, 0] * 1e-9, amplitude, edge * 1e-9)
    except envelope.MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    return wake * 1e9


def loss_db(ratio):
    if not ratio > 0:
        raise BenchError("no transmission")
    return -20 * math.log10(ratio)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = Path(netlist).read_text()
    core_pins(netlist_text)
    stack = compression.stack_devices(netlist_text)
    rf, instance, pins = read_rf(RF_NETLIST.read_text(), coil_resistance(COIL_NETLIST.read_text()))

    # the core's Y matrices and the threshold
    text, instances = core_deck(header, netlist)
    simulate(folder, "model_core", text, [f"model_y_{port}.txt" for port in PORTS])
    matrices = core_y(folder, instances)
    parameters = {"VDD": vdd, **rf, **network.arm_parameters(matrices["tx"], matrices["rx"])}
    drain, source = PORTS.index("dt"), PORTS.index("st")
    stack_high = (-matrices["high"][drain, source]).real
    stack_low = (-matrices["low"][drain, source]).real
    parameters["V_T"] = network.threshold(stack_high, vdd, stack_low, GATE_LOW_SHARE * vdd)

    # bias time constants
    text, gates, channels = bias_deck(header, netlist, instance, pins, stack)
    simulate(folder, "model_bias", text, ["model_bias.txt"])
    names, data = wrdata.read(folder / "model_bias.txt", "time")
    column = {name.lower(): data[:, k] for k, name in enumerate(names)}
    try:
        tau_g, tau_ch = bias_time_constants(column["time"], column["v(gate_tx)"],
                                            [column[g.lower()] for g in gates], [column[c.lower()] for c in channels], vdd)
    except KeyError as error:
        raise BenchError(f"model_bias.txt: no {error}") from None
    parameters["TAU_G"], parameters["TAU_CH"] = tau_g, tau_ch

    # swing terms from two tone levels in the TX state
    levels = {}
    for name, power, stop in (("low", TONE_LOW_DBM, TONE_LOW_STOP_S), ("high", TONE_HIGH_DBM, TONE_HIGH_STOP_S)):
        simulate(folder, f"model_tone_{name}", tone_deck(header, netlist, pins, power, stop), ["model_tone.txt"])
        kept = folder / f"model_tone_{name}.txt"
        (folder / "model_tone.txt").replace(kept)
        levels[name] = tone_phasors(kept, tone_vectors(pins))
    on, off, swing = stack_terms(matrices["tx"], level(levels["low"], rf, pins), level(levels["high"], rf, pins))
    parameters.update(Y_SWING_ON_RE=on.real, Y_SWING_ON_IM=on.imag, Y_SWING_OFF_RE=off.real, Y_SWING_OFF_IM=off.imag)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # the transistors' insertion loss
    simulate(folder, "model_loss", loss_deck(header, netlist), ["model_loss.txt"])
    waves = read_complex(folder / "model_loss.txt", ["v(tx_tx)", "v(rx_rx)"])
    transistor = {"tx": loss_db(abs(2 * waves["v(tx_tx)"])), "rx": loss_db(abs(2 * waves["v(rx_rx)"]))}

    # the model
    run_model(folder, parameters, corner)
    static = read_static(folder / "model_static.txt")
    model = {"tx": loss_db(static["tx"][1] / static["tx"][0]), "rx": loss_db(static["rx"][2] / static["rx"][0])}
    for state, overdrives in (("tx", {"tx": vdd, "rx": -vdd}), ("rx", {"tx": -vdd, "rx": vdd})):
        waves_here = network.transmissions(parameters, overdrives, SMALL_WAVE_V)
        arithmetic = loss_db(waves_here[0 if state == "tx" else 1] / SMALL_WAVE_V)
        if abs(arithmetic - model[state]) > AGREEMENT_DB:
            raise BenchError(f"{state} state: the model gives {model[state]:.9f} dB, the network arithmetic "
                             f"{arithmetic:.9f} dB")
        if abs(static[state][3] - overdrives["tx"]) > 1e-6 or abs(static[state][4] - overdrives["rx"]) > 1e-6:
            raise BenchError(f"{state} state: the model's bias did not settle on the control table")
    spacing, rows = read_record(folder / "model_two_tone.txt", "spacing_hz", ("time_ns", "ant", "tx"))
    iip3, tone_dbm = two_tone_iip3(rows[:, 0] * 1e-9, rows[:, 1], rows[:, 2], spacing)
    wakes = {state: wake_ns(folder / f"model_wake_{state}.txt") for state in ("tx", "rx")}

    # compression at the high level, the model's arithmetic beside the transistors that gave its swing terms
    wave_high = math.sqrt(2 * Z0 * 1e-3 * 10 ** (TONE_HIGH_DBM / 10))
    small = network.transmissions(parameters, {"tx": vdd, "rx": -vdd}, SMALL_WAVE_V)[0] / SMALL_WAVE_V
    large = network.transmissions(parameters, {"tx": vdd, "rx": -vdd}, wave_high)[0] / wave_high
    model_compression = 20 * math.log10(small / large)
    transistor_compression = transducer_gain_db(levels["low"]) - transducer_gain_db(levels["high"])

    print(f"model parameters at {corner} in {folder / 'model_parameters.json'} (extracted from the netlist's rfsw_core)")
    print(f"TX arm: R_on {parameters['R_ON_TX']:.3f} ohm, C_eq {parameters['C_EQ_TX'] * 1e15:.3f} fF, "
          f"G_p {parameters['G_P_TX'] * 1e6:.2f} uS, C_B {parameters['C_BA_TX'] * 1e12:.4f} pF")
    print(f"bias: V_T {parameters['V_T']:.4f} V, TAU_G {tau_g * 1e9:.3f} ns, TAU_CH {tau_ch * 1e9:.3f} ns; "
          f"junction swing {swing:.3f} V peak at {TONE_HIGH_DBM:g} dBm")
    print(f"two tones of {tone_dbm:.2f} dBm each on the model, ANT to TX")
    print(f"compression at {TONE_HIGH_DBM:g} dBm, ANT to TX: model {model_compression:.4f} dB, "
          f"transistors {transistor_compression:.4f} dB")
    print(f"r_on_tx_ohm = {parameters['R_ON_TX']:.4f}")
    print(f"tau_g_ns = {tau_g * 1e9:.4f}")
    print(f"tau_ch_ns = {tau_ch * 1e9:.4f}")
    print(f"compression12_model_db = {model_compression:.4f}")
    print(f"compression12_transistor_db = {transistor_compression:.4f}")
    for state in ("tx", "rx"):
        print(f"{state.upper()} state, ANT to {state.upper()} at 28 GHz (model, then transistors):")
        print(f"il28_model_db = {model[state]:.4f}")
        print(f"il28_transistor_db = {transistor[state]:.4f}")
        print(f"il28_err_db = {abs(model[state] - transistor[state]):.4f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"wake_tx_ns = {wakes['tx']:.3f}")
    print(f"wake_rx_ns = {wakes['rx']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, network.NetworkError, ValueError, OSError, KeyError) as error:
        print(f"model failed: {error}")
        sys.exit(1)
