"""Draw rfsw_core (spice/rfsw_core.spice, spice/rfsw_arm.spice) with the kit's PCells and plain rectangles.

Run under $PYTHON_EXE (it has the klayout module):  $PYTHON_EXE layout/rfsw_core.py [-o build/layout/rfsw_core.gds]

Cells, all in um:
  rfsw_dev   one arm transistor, 20 fingers of 5 um in one row, in its own isolbox; the drain bus (Metal2-Metal4)
             over the fingers' upper ends, the source bus over their lower ends, 2 um apart; gate bar on top, body
             tap to the left.
  rfsw_col   a rfsw_dev with its four resistors (R_G and R_B above, R_BD and R_NW below) and their stubs
             (Metal2) to the control rails (Metal3) of the arm.
  rfsw_arm   C_BA, three columns in series, C_BB, the rails and the RF wiring; x = 0 is the ANT junction. The RF
             nets rise to TopMetal only at small via pads and leave on 3 um TopMetal2 leads; the vdd and vss
             rails stop short of C_BA's plate and meet the other arm's along the lower edge.
  rfsw_core  the arm twice, TX as drawn and RX mirrored about x = 0; the port labels.
"""

import argparse
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "M1": (8, 0), "V1": (19, 0),
          "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0),
          "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# via below each metal: (name, size, space, enclosure by the metal below, by the metal above)
VIAS = {"M2": ("V1", 0.19, 0.29, 0.05, 0.05), "M3": ("V2", 0.19, 0.29, 0.05, 0.05),
        "M4": ("V3", 0.19, 0.29, 0.05, 0.05), "M5": ("V4", 0.19, 0.29, 0.05, 0.05),
        "TM1": ("TV1", 0.42, 0.42, 0.10, 0.42), "TM2": ("TV2", 0.90, 1.06, 0.50, 0.50)}

# the devices, as in spice/rfsw_arm.spice
NMOS = dict(model="sg13_lv_nmos", w="100u", l="0.13u", ng="20")
FINGERS, PITCH, ACT_W, ACT_H = 20, 0.51, 10.5, 5.0   # what the nmos PCell draws for NMOS
BODY_TAP = (-0.53, 0.0, -0.23, 5.0)                 # P+ strip left of the fingers: Act.b and pSD.d from them
# the isolated p-well: every Activ in it 0.59 um inside its edge (nmosi.b: 1.24 um inside the nBuLay, which the
# PCell draws 0.65 um beyond the p-well's edge; nmosi.c asks only 0.39 um of the NWell)
ISO_IN = (BODY_TAP[0] - 0.59, -0.59, ACT_W + 0.59, ACT_H + 0.59)
ISO_L = round(ISO_IN[2] - ISO_IN[0] + 2.1, 3)        # the PCell's l (x) and w (y) include its 1.05 um NWell ring
ISO_W = round(ISO_IN[3] - ISO_IN[1] + 2.1, 3)
R_G = dict(w="0.5u", l="10u")                        # rhigh, gate
R_B = dict(w="0.5u", l="13u")                        # rppd, channel bias
R_BD = dict(w="0.5u", l="14u")                       # rhigh, body to vss
R_NW = dict(w="0.5u", l="14u")                       # rhigh, deep n-well to vdd
CAP_SIDE = 20.0                                      # cap_cmim, 0.6 pF
CAP = dict(w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")

# arm floorplan (x from the ANT junction, y as the device's fingers)
DEV_X = [31.0, 48.0, 65.0]                           # each device's active origin: isolboxes 2.6 um apart (NBL.d)
CAP_A_X, CAP_B_X, CAP_Y = 1.5, 79.3, 15.5 - CAP_SIDE          # MIM lower-left corners
TM1_MIM = 1.24                                       # TopMetal1 beside a MIM: 1.64 um from the plate's TopMetal1
D_BUS, S_BUS = (3.50, 4.80), (0.20, 1.50)            # drain bus over the fingers' upper ends, source bus the lower
BUS_METALS = ("M2", "M4")                            # no Metal5: it sits 2 um apart from the other bus only
LINK_W = 1.3                                         # n1, n2 link between the isolboxes
D_PAD, PAD_D_Y = (0.03, 4.0), (2.60, 4.80)           # d's via pad up to TopMetal2 (x from the device, y)
S_PAD, PAD_S_Y = 6.5, (0.20, 2.40)                  # s's, over the last source bus's right end (x from the device)
LEAD_W = 3.0                                         # dt, st leads on TopMetal2 (15 dBm is 25 mA rms)
ANT_W, ANT_L = 6.5, 12.0                             # ant strip on TopMetal2 along C_BA's upper edge
TX_Y = (0.0, 5.0)                                    # tx lead at the right edge
SLOT_A, SLOT_B, SLOT_C = 7.50, 8.90, 10.30           # resistor centre lines above the device
SLOT_BD, SLOT_NW = -2.93, -4.33                      # and below
RAIL_C, RAIL_G = (11.30, 11.90), (12.40, 13.00)      # Metal3 rails above
RAIL_VDD, RAIL_VSS = (-5.80, -5.20), (-6.90, -6.30)  # and below
RAIL_X = (29.0, 81.0)                                # not under C_BA's plate
JOIN_Y = (-12.30, -11.70)                            # vss (Metal3) and vdd (Metal4) across x = 0, below C_BA
EDGE = (JOIN_Y[0], 16.1)                             # the caps' Metal5 and that join set the core's height
ARM_END = 109.5

ly = db.Layout()
ly.dbu = 0.001
_layer = {name: ly.layer(*ln) for name, ln in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(_layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, name, x1, y1, x2, y2, size, space):
    """An array of square cuts centred in the box (none if it is too small)."""
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        return
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    ox = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    oy = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            box(cell, name, round(x, 3), round(y, 3), round(x + size, 3), round(y + size, 3))


def stack(cell, x1, y1, x2, y2, low, high, draw_metal=True, cut=None):
    """Metals low..high over one box, with via arrays between them (within cut, if given: (x1, y1, x2, y2))."""
    a, b = METALS.index(low), METALS.index(high)
    c1, d1, c2, d2 = cut or (x1, y1, x2, y2)
    for k in range(a, b + 1):
        if draw_metal:
            box(cell, METALS[k], x1, y1, x2, y2)
        if k > a:
            via, size, space, lo, hi = VIAS[METALS[k]]
            e = max(lo, hi)
            vias(cell, via, c1 + e, d1 + e, c2 - e, d2 - e, size, space)


def via_at(cell, x, y, low, high):
    """One via per level at (x, y) from metal low up to metal high. Metal1 gets only the via's own 0.01 um; the
    shape under it (a resistor's head, the gate bar, a tie) gives the rest. Metal2 and up get 0.4 um pads (M2.d)."""
    a, b = METALS.index(low), METALS.index(high)
    for k in range(a, b + 1):
        h = 0.105 if METALS[k] == "M1" else 0.20
        box(cell, METALS[k], x - h, y - h, x + h, y + h)
        if k > a:
            via, size = VIAS[METALS[k]][:2]
            box(cell, via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"the kit's PCell library has no {name}")
    return cell


def place(parent, child, x, y, rot=0, mirror=False):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rot, mirror, x, y)))


def resistor(parent, kind, size, x0, yc):
    """A resistor PCell laid along x: body from x0 to x0 + l, centred on yc. Returns its heads' centres."""
    cell = pcell(kind, **size)
    length = float(size["l"].rstrip("u"))
    # R270 takes the PCell's (x, y) to (y, -x): its body along y becomes a body along x
    place(parent, cell, x0, yc + 0.25, rot=3)
    return (x0 - 0.28, yc), (x0 + length + 0.28, yc)


def stub(cell, x, y_from, y_to, low_end="M1", high_end="M1", w=0.30):
    """A vertical Metal2 stub from y_from to y_to, with a via down to Metal1 or up to Metal3 at each end (or none)."""
    box(cell, "M2", x - w / 2, min(y_from, y_to) - 0.2, x + w / 2, max(y_from, y_to) + 0.2)
    for y, end in ((y_from, low_end), (y_to, high_end)):
        if end == "M1":
            via_at(cell, x, y, "M1", "M2")
        elif end == "M3":
            via_at(cell, x, y, "M2", "M3")


def tie(cell, x, y):
    """A substrate tie (P+ in the substrate) under a Metal3 rail, up to the rail. Drawn rather than the ptap1
    PCell: the kit's deck makes a ptap1 a device between the rail and a substrate net of its own."""
    box(cell, "Activ", x - 0.5, y - 0.25, x + 0.5, y + 0.25)
    box(cell, "pSD", x - 0.53, y - 0.28, x + 0.53, y + 0.28)
    vias(cell, "Cont", x - 0.43, y - 0.18, x + 0.43, y + 0.18, 0.16, 0.20)
    box(cell, "M1", x - 0.48, y - 0.15, x + 0.48, y + 0.15)
    via_at(cell, x, y, "M1", "M3")


# ---------------------------------------------------------------- one device in its isolbox
def make_dev():
    dev = ly.create_cell("rfsw_dev")
    place(dev, pcell("nmos", **NMOS), 0, 0)
    iso = pcell("isolbox", l=f"{ISO_L}u", w=f"{ISO_W}u", cont_ring="O")
    place(dev, iso, ISO_IN[0], ISO_IN[1])
    # gate bar: poly across the finger ends, contacts, Metal1
    first, last = 0.34, 0.34 + (FINGERS - 1) * PITCH + 0.13
    box(dev, "GatPoly", first, 5.17, last, 5.47)
    vias(dev, "Cont", first + 0.07, 5.24, last - 0.07, 5.40, 0.16, 0.20)
    box(dev, "M1", first, 5.19, last, 5.45)
    # body tap: a P+ strip beside the first finger, inside the isolated p-well
    x1, y1, x2, y2 = BODY_TAP
    box(dev, "Activ", x1, y1, x2, y2)
    box(dev, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    vias(dev, "Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, 0.16, 0.20)
    box(dev, "M1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    # source/drain strips: even strips drain (upper bus), odd strips source (lower bus)
    for k in range(FINGERS + 1):
        xc = 0.15 + k * PITCH
        lo, hi = D_BUS if k % 2 == 0 else S_BUS
        box(dev, "M1", xc - 0.115, lo, xc + 0.115, hi)
        vias(dev, "V1", xc - 0.095, lo + 0.05, xc + 0.095, hi - 0.05, 0.19, 0.29)
    for lo, hi in (D_BUS, S_BUS):
        stack(dev, 0.03, lo, ACT_W - 0.03, hi, *BUS_METALS)
    return dev


# ---------------------------------------------------------------- a device with its resistors
def make_col(dev):
    col = ly.create_cell("rfsw_col")
    place(col, dev, 0, 0)
    # R_G: left head down to the gate bar, right head up to the g rail
    (gx, gy), (hx, hy) = resistor(col, "rhigh", R_G, 1.0, SLOT_A)
    stub(col, gx, gy, 5.32)
    stub(col, hx, hy, sum(RAIL_G) / 2, high_end="M3")
    # R_B: left head down into the drain bus, right head up to the c rail
    (bx, by), (cx, cy) = resistor(col, "rppd", R_B, 0.3, SLOT_B)
    stub(col, bx, by, D_BUS[1] - 0.2, high_end=None)
    stub(col, cx, cy, sum(RAIL_C) / 2, high_end="M3")
    # R_BD: left head up to the body tap, right head down to the vss rail
    (px, py), (vx, vy) = resistor(col, "rhigh", R_BD, sum(BODY_TAP[::2]) / 2 + 0.28, SLOT_BD)
    stub(col, px, py, 0.45)
    stub(col, vx, vy, sum(RAIL_VSS) / 2, high_end="M3")
    # R_NW: left head up to the isolbox's contact ring, right head down to the vdd rail
    (wx, wy), (ux, uy) = resistor(col, "rhigh", R_NW, 1.2, SLOT_NW)
    stub(col, wx, wy, ISO_IN[1] - 0.54)
    stub(col, ux, uy, sum(RAIL_VDD) / 2, high_end="M3")
    return col


# ---------------------------------------------------------------- one arm
def make_arm(col):
    arm = ly.create_cell("rfsw_arm")
    for x in DEV_X:
        place(arm, col, x, 0)
    cap = pcell("cmim", **CAP)
    place(arm, cap, CAP_A_X, CAP_Y)
    place(arm, cap, CAP_B_X, CAP_Y)
    x1, x3 = DEV_X[0], DEV_X[2]
    # rails (Metal3) from the first isolbox on; vdd and vss meet the mirrored arm's along the lower edge
    box(arm, "M3", RAIL_X[0], RAIL_VDD[0], RAIL_X[1], RAIL_VDD[1])
    box(arm, "M3", RAIL_X[0], RAIL_VSS[0], RAIL_X[1], RAIL_VSS[1])
    box(arm, "M3", x1 - 1.0, RAIL_C[0], x3 + 14.0, RAIL_C[1])
    box(arm, "M3", x1 - 1.0, RAIL_G[0], x3 + 14.0, RAIL_G[1])
    # substrate ties to vss under the vss rail, away from the plates
    for x in [d + 7.0 for d in DEV_X]:
        tie(arm, x, sum(RAIL_VSS) / 2)
    # series connections n1, n2: source bus of one device to the drain bus of the next, on the busses' metals
    for xa, xb in zip(DEV_X, DEV_X[1:]):
        z1, z2 = xa + 13.0, xa + 13.0 + LINK_W
        stack(arm, xa + ACT_W - 0.03, S_BUS[0], z2, S_BUS[1], *BUS_METALS, cut=(0, 0, 0, 0))
        stack(arm, z1, S_BUS[0], z2, D_BUS[1], *BUS_METALS)
        stack(arm, z1, D_BUS[0], xb + 0.03, D_BUS[1], *BUS_METALS, cut=(0, 0, 0, 0))
    # d: C_BA's bottom plate (Metal5) along the drain bus to a pad over its left end, up to TopMetal2 there
    box(arm, "M5", CAP_A_X + CAP_SIDE, D_BUS[0], x1 + D_PAD[1], D_BUS[1])
    vias(arm, "V4", x1 + 0.08, D_BUS[0] + 0.05, x1 + D_PAD[1] - 0.05, D_BUS[1] - 0.05, 0.19, 0.29)
    stack(arm, x1 + D_PAD[0], PAD_D_Y[0], x1 + D_PAD[1], PAD_D_Y[1], "M5", "TM2")
    # dt: a TopMetal2 lead from the pad down to the core's lower edge
    dt = (x1 + D_PAD[0] + 0.5, x1 + D_PAD[0] + 0.5 + LEAD_W)
    box(arm, "TM2", dt[0], EDGE[0], dt[1], PAD_D_Y[1])
    # s: last source bus out past the isolbox for R_B4, a pad over its right end, TopMetal2 to C_BB's top plate
    (cx, cy), (sx, sy) = resistor(arm, "rppd", R_B, x3 - 0.5, SLOT_C)   # R_B4, channel bias of s
    stub(arm, cx, cy, sum(RAIL_C) / 2, high_end="M3")
    stack(arm, x3 + ACT_W - 0.03, S_BUS[0], sx + 0.25, S_BUS[1], *BUS_METALS,
          cut=(x3 + ACT_W + 0.3, S_BUS[0], sx + 0.25, S_BUS[1]))
    stub(arm, sx, sy, S_BUS[1] - 0.2, high_end=None)
    vias(arm, "V4", x3 + S_PAD + 0.05, S_BUS[0] + 0.05, x3 + ACT_W - 0.08, S_BUS[1] - 0.05, 0.19, 0.29)
    stack(arm, x3 + S_PAD, PAD_S_Y[0], x3 + ACT_W - 0.03, PAD_S_Y[1], "M5", "TM2")
    plate_b = (CAP_B_X + 0.9, CAP_Y + 0.9, CAP_B_X + CAP_SIDE - 0.9, CAP_Y + CAP_SIDE - 0.9)  # inside the cap's TopMetal1
    st = (CAP_B_X + 2.0, CAP_B_X + 2.0 + LEAD_W)                           # st lead, over C_BB's top plate
    box(arm, "TM2", x3 + S_PAD, PAD_S_Y[0], st[1], PAD_S_Y[1])
    box(arm, "TM2", st[0], EDGE[0], st[1], PAD_S_Y[1])
    vias(arm, "TV2", st[0] + 0.5, plate_b[1], st[1] - 0.5, PAD_S_Y[1] - 0.5, 0.90, 1.06)
    # b (tx): C_BB's bottom plate out to the right edge, up to TopMetal2 there
    box(arm, "M5", CAP_B_X + CAP_SIDE, TX_Y[0], ARM_END, TX_Y[1])
    stack(arm, CAP_B_X + CAP_SIDE + TM1_MIM, TX_Y[0], ARM_END, TX_Y[1], "M5", "TM2")
    # a (ant): a TopMetal2 strip along C_BA's top plate's upper edge, out to x = 0 and the upper edge
    plate_a = (CAP_A_X + 0.9, CAP_Y + 0.9, CAP_A_X + CAP_SIDE - 0.9, CAP_Y + CAP_SIDE - 0.9)
    box(arm, "TM2", 0.0, EDGE[1] - ANT_W, plate_a[0] + ANT_L, EDGE[1])
    vias(arm, "TV2", plate_a[0], EDGE[1] - ANT_W + 0.5, plate_a[0] + ANT_L - 0.5, plate_a[3], 0.90, 1.06)
    # control and supply straps to the edges: g on Metal3 and c on Metal4 up, vss on Metal3 and vdd on Metal4 down
    xs = {"g": x1 + 19.0, "c": x1 + 25.0, "vss": x1 + 19.0, "vdd": x1 + 25.0}
    box(arm, "M3", xs["g"] - 0.4, RAIL_G[0], xs["g"] + 0.4, EDGE[1])
    box(arm, "M4", xs["c"] - 0.4, RAIL_C[0], xs["c"] + 0.4, EDGE[1])
    vias(arm, "V3", xs["c"] - 0.35, RAIL_C[0] + 0.05, xs["c"] + 0.35, RAIL_C[1] - 0.05, 0.19, 0.29)
    box(arm, "M3", xs["vss"] - 0.4, EDGE[0], xs["vss"] + 0.4, RAIL_VSS[1])
    box(arm, "M4", xs["vdd"] - 0.4, EDGE[0], xs["vdd"] + 0.4, RAIL_VDD[1])
    vias(arm, "V3", xs["vdd"] - 0.35, RAIL_VDD[0] + 0.05, xs["vdd"] + 0.35, RAIL_VDD[1] - 0.05, 0.19, 0.29)
    box(arm, "M3", 0.0, JOIN_Y[0], xs["vss"] + 0.4, JOIN_Y[1])
    box(arm, "M4", 0.0, JOIN_Y[0], xs["vdd"] + 0.4, JOIN_Y[1])
    pins = {"a": ("TM2", 0.5, EDGE[1] - 0.5), "b": ("TM2", ARM_END - 0.5, sum(TX_Y) / 2),
            "d": ("TM2", sum(dt) / 2, EDGE[0] + 0.5), "s": ("TM2", sum(st) / 2, EDGE[0] + 0.5),
            "g": ("M3", xs["g"], EDGE[1] - 0.3), "c": ("M4", xs["c"], EDGE[1] - 0.3),
            "vss": ("M3", xs["vss"], EDGE[0] + 0.3), "vdd": ("M4", xs["vdd"], EDGE[0] + 0.3)}
    return arm, pins


def label(cell, metal, text, x, y):
    num, _ = LAYERS[metal]
    cell.shapes(ly.layer(num, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default="build/layout/rfsw_core.gds")
    out = parser.parse_args().output
    dev = make_dev()
    col = make_col(dev)
    arm, pins = make_arm(col)
    top = ly.create_cell("rfsw_core")
    place(top, arm, 0, 0)
    place(top, arm, 0, 0, rot=2, mirror=True)  # M90: x -> -x
    names = {"TX": {"a": "ant", "b": "tx", "d": "dt", "s": "st", "g": "gt", "c": "ct", "vdd": "vdd", "vss": "vss"},
             "RX": {"b": "rx", "d": "dr", "s": "sr", "g": "gr", "c": "cr"}}
    for side, sign in (("TX", 1), ("RX", -1)):
        for key, text in names[side].items():
            metal, x, y = pins[key]
            label(top, metal, text, sign * x, y)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print(f"{out}: rfsw_core {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2")


if __name__ == "__main__":
    main()
