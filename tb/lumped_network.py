"""The switch's lumped network at the tone: ABCD cascades, the core's Y matrix turned into named
elements, and the transmissions that model/rfsw_model.sv computes with the same equations."""
import math

import numpy as np

FREQUENCY = 28e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0
PORTS = ("ant", "tx", "rx", "dt", "st", "dr", "sr")
ARMS = {"tx": ("ant", "dt", "st", "tx"), "rx": ("ant", "dr", "sr", "rx")}
OTHER = {"tx": "rx", "rx": "tx"}
SWING_ITERATIONS = 8
SWING_TOLERANCE = 1e-12


class NetworkError(ValueError):
    """An input that the network arithmetic can't use."""


# two-ports
def series(z):
    return np.array([[1, z], [0, 1]], complex)


def shunt(y):
    return np.array([[1, 0], [y, 1]], complex)


def cascade(*matrices):
    result = np.eye(2, dtype=complex)
    for matrix in matrices:
        result = result @ matrix
    return result


def input_impedance(matrix, load):
    (a, b), (c, d) = matrix
    return (a * load + b) / (c * load + d)


def s21(matrix, z0=Z0):
    """Forward transmission between equal reference impedances."""
    (a, b), (c, d) = matrix
    return 2 / (a + b / z0 + c * z0 + d)


# named elements from admittances
def series_rc(y):
    """Series R and C (ohm, F) of a branch admittance."""
    z = 1 / y
    if not z.imag < 0:
        raise NetworkError(f"branch {y:.4g} S is not capacitive")
    return z.real, -1 / (OMEGA * z.imag)


def parallel_rc(y):
    """Parallel R and C (ohm, F) of a branch admittance."""
    if not y.real > 0:
        raise NetworkError(f"branch {y:.4g} S has no positive conductance")
    return 1 / y.real, y.imag / OMEGA


def shunt_gc(y):
    """Shunt conductance and capacitance (S, F) of an admittance to ground."""
    return y.real, y.imag / OMEGA


def arm_branches(y, arm):
    """Branches of one arm from the core's Y matrix (PORTS order): each branch is -Y[i, j], each
    shunt the row sum (the admittance to ground). Couplings between the arms are left out."""
    y = np.asarray(y, complex)
    if y.shape != (len(PORTS), len(PORTS)) or not np.all(np.isfinite(y)):
        raise NetworkError(f"Y matrix must be a finite {len(PORTS)} x {len(PORTS)} array")
    index = {port: k for k, port in enumerate(PORTS)}
    a, d, s, b = (index[port] for port in ARMS[arm])
    ground = y.sum(axis=1)
    return {"ba": -y[a, d], "d": ground[d], "stack": -y[d, s], "s": ground[s], "bb": -y[s, b],
            "port": ground[b], "junction": ground[a]}


def arm_parameters(y_state_tx, y_state_rx):
    """Named elements of both arms from the core's Y matrix in the TX and in the RX state."""
    parameters = {}
    junction = []
    for arm in ARMS:
        on = arm_branches(y_state_tx if arm == "tx" else y_state_rx, arm)
        off = arm_branches(y_state_rx if arm == "tx" else y_state_tx, arm)
        suffix = arm.upper()
        r, c = series_rc((on["ba"] + off["ba"]) / 2)
        parameters[f"R_BA_{suffix}"], parameters[f"C_BA_{suffix}"] = r, c
        r, c = series_rc((on["bb"] + off["bb"]) / 2)
        parameters[f"R_BB_{suffix}"], parameters[f"C_BB_{suffix}"] = r, c
        parameters[f"R_ON_{suffix}"], parameters[f"C_ON_{suffix}"] = parallel_rc(on["stack"])
        parameters[f"G_P_{suffix}"], parameters[f"C_EQ_{suffix}"] = shunt_gc(off["stack"])
        for state, branches in (("ON", on), ("OFF", off)):
            for node in ("d", "s", "port"):
                g, c = shunt_gc(branches[node])
                parameters[f"G_{node.upper()}_{state}_{suffix}"] = g
                parameters[f"C_{node.upper()}_{state}_{suffix}"] = c
        junction.append(on["junction"])
    parameters["G_J"], parameters["C_J"] = shunt_gc(sum(junction) / len(junction))
    return parameters


def threshold(conductance_high, gate_high, conductance_low, gate_low):
    """Gate-channel voltage (V) at which the on stack's conductance, straight through two points, is zero."""
    if not conductance_high > conductance_low > 0 or not gate_high > gate_low:
        raise NetworkError("the stack's conductance must rise with its gate voltage")
    return (conductance_low * gate_high - conductance_high * gate_low) / (conductance_low - conductance_high)


# the model's network
def coil(parameters, name):
    return parameters[f"R_{name}"] + 1j * OMEGA * parameters[name]


def on_fraction(parameters, overdrive):
    """Share of the on stack's conductance at a gate-minus-channel voltage: the conductance follows
    the overdrive above V_T and is that of the off stack below it."""
    vdd, vt = parameters["VDD"], parameters["V_T"]
    return min(max((overdrive - vt) / (vdd - vt), 0.0), 1.0)


def arm_elements(parameters, arm, fraction, swing_squared):
    """Series impedances and shunt admittances of one arm, ANT side first."""
    p = parameters
    suffix = arm.upper()
    ends = ARMS[arm]

    def blend(on, off):
        return fraction * on + (1 - fraction) * off

    def shunt_of(node):
        on = p[f"G_{node}_ON_{suffix}"] + 1j * OMEGA * p[f"C_{node}_ON_{suffix}"]
        off = p[f"G_{node}_OFF_{suffix}"] + 1j * OMEGA * p[f"C_{node}_OFF_{suffix}"]
        return blend(on, off)

    stack_on = 1 / p[f"R_ON_{suffix}"] + 1j * OMEGA * p[f"C_ON_{suffix}"] \
        + (p["Y_SWING_ON_RE"] + 1j * p["Y_SWING_ON_IM"]) * swing_squared
    stack_off = p[f"G_P_{suffix}"] + 1j * OMEGA * p[f"C_EQ_{suffix}"] \
        + (p["Y_SWING_OFF_RE"] + 1j * p["Y_SWING_OFF_IM"]) * swing_squared
    y_stack = blend(stack_on, stack_off) + 1 / coil(p, f"L_IE_{suffix}")
    return [
        series(p[f"R_BA_{suffix}"] + 1 / (1j * OMEGA * p[f"C_BA_{suffix}"])),
        shunt(shunt_of("D") + 1j * OMEGA * p[f"C_LEAD_{ends[1].upper()}"]),
        series(1 / y_stack),
        shunt(shunt_of("S") + 1j * OMEGA * p[f"C_LEAD_{ends[2].upper()}"]),
        series(p[f"R_BB_{suffix}"] + 1 / (1j * OMEGA * p[f"C_BB_{suffix}"])),
        shunt(shunt_of("PORT") + 1j * OMEGA * p[f"C_LEAD_{ends[3].upper()}"]),
        series(coil(p, f"L_{suffix}")),
    ]


def path(parameters, arm, fractions, swing_squared):
    """ABCD matrix from ANT to the arm's port, and the junction's voltage per volt delivered at the port."""
    p = parameters
    other = OTHER[arm]
    branch = cascade(*arm_elements(p, other, fractions[other], swing_squared))
    y_branch = 1 / input_impedance(branch, Z0)
    y_junction = p["G_J"] + 1j * OMEGA * (p["C_J"] + p["C_LEAD_ANT"]) + y_branch
    down = cascade(shunt(y_junction), *arm_elements(p, arm, fractions[arm], swing_squared))
    junction_per_port = down[0, 0] + down[0, 1] / Z0
    return cascade(series(coil(p, "L_ANT")), down), junction_per_port


def transmissions(parameters, overdrives, ant):
    """Peak voltages delivered into 50 ohm at TX and RX for an incident wave of ant volts peak at
    ANT, and the junction's peak swing. The stacks' swing terms are iterated to the junction's
    swing until its square changes by no more than SWING_TOLERANCE, as the SystemVerilog model does."""
    if ant == 0:
        return 0.0, 0.0, 0.0
    fractions = {arm: on_fraction(parameters, overdrives[arm]) for arm in ARMS}
    swing_squared = 0.0
    for iteration in range(1, SWING_ITERATIONS + 1):
        matrix, junction_per_port = path(parameters, "tx", fractions, swing_squared)
        forward = s21(matrix)
        swing_next = abs(junction_per_port * forward * ant) ** 2
        if abs(swing_next - swing_squared) <= SWING_TOLERANCE * swing_next or iteration == SWING_ITERATIONS:
            rx = abs(s21(path(parameters, "rx", fractions, swing_squared)[0])) * ant
            return abs(forward) * ant, rx, math.sqrt(swing_squared)
        swing_squared = swing_next
