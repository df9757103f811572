import os
import pya

# pair device and emitter ballast, kept in step with ip/bazra_cbcore.sp
NX = 4
BALLAST_W = 9.76
BALLAST_L = 6.31
REPLICA_BALLAST_W = 2.44

STRIPE_PITCH = 1.85
# neighbouring devices share one edge of their 0.5 um substrate rings, so no p+ lies
# inside a neighbour's TRANS marker. The deck takes pitches down to 10.45 um, where each
# ring sits inside the next device's TRANS, which the PCell alone never draws.
PITCH = 11.35
REPLICA_SLOT = 5.8
OUTPUT = "build/gds/bazra_cbcore.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bazra_cbcore")

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19,
          "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopVia2": 133,
          "TopMetal2": 134, "NWell": 31, "ThickGateOx": 44}


def um(text):
    return float(text.rstrip("u"))


def place(name, params, x, y, flip=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, flip, x, y)))
    return cell


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(LAYERS[layer], 0)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, x, y))


def stack(bottom, upper, x, y, columns=3, rows=3, top_columns=1, top_rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns,
                        "vn_rows": rows, "vt1_columns": top_columns, "vt1_rows": top_rows,
                        "vt2_columns": top_columns, "vt2_rows": top_rows}, x, y)


def topvia2(x1, y1, x2, y2):
    # 0.9 um cuts at 2 um pitch, 0.5 um inside the overlap of both top metals
    nx = max(1, int((abs(x2 - x1) - 1.9) // 2.0) + 1)
    ny = max(1, int((abs(y2 - y1) - 1.9) // 2.0) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * 1.0
    y0 = (y1 + y2) / 2 - (ny - 1) * 1.0
    for i in range(nx):
        for j in range(ny):
            box("TopVia2", x0 + i * 2.0 - 0.45, y0 + j * 2.0 - 0.45,
                x0 + i * 2.0 + 0.45, y0 + j * 2.0 + 0.45)


def mos(kind, w, l, ng, x, y):
    # gate strapped on top, even strips on a Metal1 bar below, odd ones on a Metal2 bar
    place(kind, {"w": w, "l": l, "ng": ng}, x, y)
    finger = um(w) / ng
    pitch = um(l) + 0.38
    strips = [x + 0.07 + k * pitch for k in range(ng + 1)]
    gates = [x + 0.34 + k * pitch for k in range(ng)]

    # gate strap
    box("GatPoly", gates[0], y + finger + 0.18, gates[-1] + um(l), y + finger + 0.68)
    for g in gates:
        c = g + um(l) / 2
        box("Cont", c - 0.08, y + finger + 0.35, c + 0.08, y + finger + 0.51)
    box("Metal1", gates[0] - 0.05, y + finger + 0.28, gates[-1] + um(l) + 0.05, y + finger + 0.6)

    # source bar
    for s in strips[0::2]:
        box("Metal1", s, y - 0.9, s + 0.16, y)
    box("Metal1", strips[0], y - 0.9, strips[-1] + 0.16, y - 0.5)

    # drain bar
    rows = max(1, int((min(finger, 3.2) - 0.4) // 0.41))
    low = y + finger - 0.4 - rows * 0.41 if finger > 3 else y + 0.2
    for d in strips[1::2]:
        stack("Metal1", "Metal2", d + 0.08, low + rows * 0.205, columns=1, rows=rows)
    box("Metal2", strips[1] - 0.03, low - 0.05, strips[-1 if ng % 2 else -2] + 0.19,
        low + rows * 0.41 + 0.05)
    return {"gate": y + finger + 0.44, "source": y - 0.7, "drain": low + rows * 0.205,
            "left": x, "right": strips[-1] + 0.16}


# device row: dummy, p n n p, replica, n p p n, dummy; the order is anti-symmetric
# under x -> -x, so the buses of the two sides are mirror images of each other
middle = (NX - 1) * STRIPE_PITCH / 2
slots = [REPLICA_SLOT / 2 + PITCH / 2 + k * PITCH for k in range(5)]
centres = [-s for s in reversed(slots)] + [0.0] + slots
sides = ["gnd", "p", "n", "n", "p", "rep", "n", "p", "p", "n", "gnd"]
slice_of = [None, 1, 1, 2, 2, None, 3, 3, 4, 4, None]
BALLAST_Y = -4.75 - BALLAST_L
E_INNER = (-17.0, -11.0)
E_OUTER = (-27.0, -21.0)
C_INNER = (-3.4, 0.9)
C_OUTER = (3.0, 8.0)
BOTTOM = -37.0
CAP_Y = 14.5
CAP = 31.5
CAP_GAP = 1.8     # Metal5 bottom plates 0.6 um apart (M5.f, plates over 10 um wide)
STRAP = 8.0
TOP = CAP_Y + CAP + 0.6 + STRAP

for cx, side in zip(centres, sides):
    if side == "rep":
        continue
    x0 = cx - middle
    place("npn13G2", {"Nx": NX}, x0, 0, flip=True)
    if side == "gnd":
        outer = -1 if cx < 0 else 1
        bar = cx + outer * 3.9
        box("Metal1", cx + outer * 3.6, -1.46, bar + outer * 0.8, -1.02)
        box("Metal1", cx + outer * 3.6, 1.02, bar + outer * 0.8, 1.26)
        box("Metal1", bar, -1.46, bar + outer * 0.8, 1.26)
        box("Metal2", cx + outer * 3.6, -0.5, bar + outer * 0.8, 0.5)
        stack("Metal1", "Metal2", bar + outer * 0.4, 0, columns=1, rows=2)
        box("Metal1", bar, -1.46, bar + outer * 0.8, BOTTOM + 3.0)
        place("ptap1", {"w": "1u", "l": "6u"}, cx + outer * 7.1 - 0.5, -3.0)
        box("Metal1", bar, -0.4, cx + outer * 7.1, 0.4)
        continue

    # collector: Metal1 apron below the flipped device, up to TopMetal1
    box("Metal1", cx - 3.7, -3.3, cx + 3.7, -1.02)
    for u in (-2.75, 2.75):
        stack("Metal1", "TopMetal1", cx + u, -2.3)
    # the left half's p devices and the right half's n devices take the inner tracks
    inner = (side == "p") == (cx < 0)
    box("TopMetal1", cx - 3.7, -3.4, cx + 3.7, -1.2)
    if inner:
        topvia2(cx - 3.7, -3.4, cx + 3.7, -1.2)
    else:
        box("TopMetal1", cx - 1.5, -3.4, cx + 1.5, C_OUTER[1])
        topvia2(cx - 1.5, C_OUTER[0], cx + 1.5, C_OUTER[1])

    # emitter down to its ballast, ballast down to its bus
    box("Metal2", cx - 1.9, -4.68, cx + 1.9, -0.77)
    stack("Metal1", "Metal2", cx, -4.55, columns=8, rows=1)
    place("rsil", {"w": "%gu" % BALLAST_W, "l": "%gu" % BALLAST_L}, cx - BALLAST_W / 2, BALLAST_Y)
    tap = BALLAST_Y - 1.3
    box("Metal1", cx - 1.8, tap, cx + 1.8, BALLAST_Y - 0.07)
    stack("Metal1", "TopMetal1", cx, tap, columns=6, rows=2, top_columns=3)
    track = E_INNER if inner else E_OUTER
    box("TopMetal1", cx - 1.5, track[0], cx + 1.5, max(tap + 0.8, track[1]))
    topvia2(cx - 1.5, track[0], cx + 1.5, track[1])

# slices: base bridge, base resistor under line_in, base stack up to the capacitor
LINE_IN = (17.4, 18.6)
RB_Y = LINE_IN[0] - 1.43
mids = [(centres[i] + centres[i + 1]) / 2 for i in (1, 3, 6, 8)]
cap_x = [(k - 1.5) * (CAP + CAP_GAP) - CAP / 2 for k in range(4)]
for mid, cx in zip(mids, cap_x):
    box("Metal1", mid - PITCH / 2 - 3.7, 1.02, mid + PITCH / 2 + 3.7, 1.26)
    box("Metal1", mid - 0.5, 1.02, mid + 0.5, RB_Y - 0.13)
    stack("Metal1", "TopMetal1", mid, 2.2)
    # the strip steps sideways below the capacitor where the slice's middle is not
    # inside its top plate
    land = min(max(mid, cx + 3.0), cx + CAP - 3.0)
    if land == mid:
        box("TopMetal1", mid - 1.5, 1.25, mid + 1.5, CAP_Y + 2.0)
    else:
        box("TopMetal1", mid - 1.5, 1.25, mid + 1.5, 12.5)
        box("TopMetal1", min(mid, land) - 1.5, 10.0, max(mid, land) + 1.5, 12.5)
        box("TopMetal1", land - 1.5, 10.0, land + 1.5, CAP_Y + 2.0)
    place("rppd", {"w": "4u", "l": "0.5u"}, mid - 2, RB_Y)
    box("Metal1", mid - 1.98, RB_Y + 0.63, mid + 1.98, LINE_IN[1])
    stack("Metal1", "Metal2", mid, LINE_IN[0] + 0.6, columns=6, rows=2)
    place("cmim", {"w": "%gu" % CAP, "l": "%gu" % CAP}, cx, CAP_Y)
box("Metal2", -75.0, LINE_IN[0], 72.0, LINE_IN[1])

# rfgnd strap on the bottom plates
box("Metal5", cap_x[0] - 0.6, CAP_Y + CAP, cap_x[3] + CAP + 0.6, TOP)

# collector buses: on the left half c_p takes the inner track and c_n the outer one, on
# the right half the reverse. At the centre c_p steps from the inner to the outer track on
# TopMetal2 and c_n from the outer to the inner one on TopMetal1 under it, in the same
# shape mirrored, and each feed leaves its outer track beside the centre for the top edge.
JOG_W = 3.0      # the step across the tracks at x = 0
JOG_GAP = 2.1    # TopMetal2 space (TM2.b 2.0) from the step to the other side's bars
FEED = 6.1       # c_p and e_p at x = +FEED, c_n and e_n at x = -FEED
FEED_W = 5.0
C_JOG = 6.5      # reach of c_n's TopMetal1 step; on the right it runs into xqn3's collector bar
E_JOG = 8.0      # reach of e_n's TopMetal1 step; on the right it runs into xqn3's emitter tap
ROW_L = centres[1] - 3.7
ROW_R = centres[-2] + 3.7


def buses(inner, outer, edge, reach, via_left):
    # TopMetal2 of the side that steps on TopMetal2 (p), whole
    box("TopMetal2", ROW_L, inner[0], JOG_W / 2, inner[1])
    box("TopMetal2", -JOG_W / 2, min(inner[0], outer[0]), JOG_W / 2, max(inner[1], outer[1]))
    box("TopMetal2", -JOG_W / 2, outer[0], ROW_R, outer[1])
    box("TopMetal2", FEED - FEED_W / 2, outer[0], FEED + FEED_W / 2, edge)
    # the other side (n): its bars on TopMetal2, its step on TopMetal1
    box("TopMetal2", ROW_L, outer[0], -JOG_W / 2 - JOG_GAP, outer[1])
    box("TopMetal2", JOG_W / 2 + JOG_GAP, inner[0], ROW_R, inner[1])
    box("TopMetal2", -FEED - FEED_W / 2, outer[0], -FEED + FEED_W / 2, edge)
    box("TopMetal1", -reach, outer[0], JOG_W / 2, outer[1])
    box("TopMetal1", -JOG_W / 2, min(inner[0], outer[0]), JOG_W / 2, max(inner[1], outer[1]))
    box("TopMetal1", -JOG_W / 2, inner[0], reach, inner[1])
    topvia2(-reach, outer[0], -JOG_W / 2 - JOG_GAP, outer[1])
    # the p side gets the mirror image of that TopMetal1 under its own bars, wherever it
    # is not the shared crossing, so that both sides carry the same TopMetal1
    box("TopMetal1", JOG_W / 2 + 1.7, outer[0], reach, outer[1])
    topvia2(JOG_W / 2 + JOG_GAP, outer[0], reach, outer[1])
    box("TopMetal1", -reach, inner[0], -JOG_W / 2 - 1.7, inner[1])
    topvia2(*via_left)


# the p side's TopVia2 under its inner bar stays clear of the cuts on xqp2's own bars
buses(C_INNER, C_OUTER, TOP, C_JOG, via_left=(-C_JOG, -1.0, -JOG_W / 2 - 1.7, C_INNER[1]))
buses(E_INNER, E_OUTER, BOTTOM, E_JOG, via_left=(-5.5, E_INNER[0], -JOG_W / 2 - 1.7, E_INNER[1]))

# replica: one stripe, eight base resistors above, its ballast below
place("npn13G2", {"Nx": 1}, 0, 0, flip=True)
box("Metal1", -0.9, 1.02, 0.9, 4.22)
for k in range(8):
    place("rppd", {"w": "4u", "l": "0.5u"}, -2, 4.35 + k * 1.66)
    if k:
        box("Metal1", -1.98, 4.35 + k * 1.66 - 1.03, 1.98, 4.35 + k * 1.66 - 0.13)
box("Metal1", -1.98, 4.35 + 7 * 1.66 + 0.63, 1.98, LINE_IN[1])
stack("Metal1", "Metal2", 0, LINE_IN[0] + 0.6, columns=6, rows=2)
box("Metal2", -0.6, -0.77, 0.6, -4.68)
stack("Metal1", "Metal2", 0, -4.55, columns=2, rows=1)
# one ballast at a quarter of the pair's width, joined on Metal1 to rep_e and the
# secondary-copy resistor further down
place("rsil", {"w": "%gu" % REPLICA_BALLAST_W, "l": "%gu" % BALLAST_L}, -REPLICA_BALLAST_W / 2, BALLAST_Y)
REP_E = -21.95  # rep_e and the sense tap stay where the end of the former four-ballast chain put them
box("Metal1", -0.6, REP_E - 0.5, 0.6, BALLAST_Y - 0.07)
place("rppd", {"w": "20u", "l": "0.565u"}, -10, REP_E - 2.2)
box("Metal1", -4.0, REP_E - 2.2 + 0.565 + 0.13, 4.0, REP_E - 0.07)
box("Metal1", -9.0, BOTTOM + 3.0, 9.0, REP_E - 2.2 - 0.13)

# replica collector to vdd on Metal3
# (kept inside the slot, clear of the neighbour's collector apron)
box("Metal1", -2.75, -1.46, -0.9, -1.02)
box("Metal1", -2.75, -2.75, -1.45, -1.02)
stack("Metal1", "Metal3", -2.1, -2.1, columns=2, rows=2)
box("Metal3", -2.6, -2.6, -1.6, 0.8)
box("Metal3", -83.9, -1.0, -2.95, 0.8)
box("Metal3", -2.95, -1.0, -1.6, 0.8)

# gnd rail and its substrate tie along the bottom edge
place("ptap1", {"w": "250u", "l": "1u"}, -168.0, BOTTOM + 1.5)
box("Metal1", -168.0, BOTTOM + 1.3, 82.0, BOTTOM + 3.0)

# shunt diode and its resistor beyond the right dummy
SX, SY = 76.0, -12.0
place("npn13G2", {"Nx": 4}, SX, SY)
box("Metal1", SX - 1.9, SY - 1.26, SX - 0.9, SY + 1.46)
box("Metal1", SX - 1.9, SY - 1.26, SX - 0.975, SY - 1.02)
box("Metal1", SX - 1.9, SY + 1.02, SX - 0.925, SY + 1.46)
stack("Metal1", "Metal2", SX - 1.4, SY + 2.4, columns=1, rows=2)
box("Metal1", SX - 1.9, SY + 1.01, SX - 0.9, SY + 2.9)
box("Metal2", SX - 1.5, SY + 1.9, 71.0, SY + 2.9)
box("Metal2", 70.0, SY + 1.9, 71.0, LINE_IN[1])
box("Metal2", 70.0, LINE_IN[0], 72.0, LINE_IN[1])
box("Metal2", SX - 0.5, SY - 6.6, SX + 0.925, SY + 0.5)
SHUNT_L = 0.5
SHUNT_Y = SY - 6.4 - SHUNT_L
place("rppd", {"w": "5u", "l": "%gu" % SHUNT_L}, SX - 2.5, SHUNT_Y)
box("Metal1", SX - 0.5, SHUNT_Y + SHUNT_L + 0.13, SX + 0.925, SY - 6.0)
stack("Metal1", "Metal2", SX + 0.2, SY - 6.1, columns=2, rows=1)
box("Metal1", SX - 2.48, BOTTOM + 3.0, SX + 2.48, SHUNT_Y - 0.13)

# reference, error amplifier and line driver, left of the row
X0 = -160.0
N1, N2, P1, P2, P3, P4 = -28.0, -12.0, 6.0, 22.0, 38.0, 54.0
X3, X4 = -182.0, -165.0
XL, XP = -178.0, -168.0
UNIT, UNIT_P = 5.6, 3.4
PAIR = "ABBAABBAABBAABBA"
FOLD_X, DRIVE_X = -87.3, -85.6


def interleave(kind, ng, order, x, y, pitch, length="2u"):
    units = []
    for k, letter in enumerate(order):
        unit = mos(kind, "%du" % (10 * ng), length, ng, x + k * pitch, y)
        unit["letter"] = letter
        unit["strip"] = unit["left"] + um(length) + 0.53
        units.append(unit)
    return units


def riser(unit, top):
    box("Metal2", unit["strip"] - 0.11, unit["drain"], unit["strip"] + 0.11, top)


def diode(unit):
    riser(unit, unit["gate"])
    stack("Metal1", "Metal2", unit["strip"], unit["gate"], columns=1, rows=1)


def drains(units, letter, y, layer="Metal2"):
    # riser from each unit of one device to its bus, a via where the bus is not on Metal2
    chosen = [u for u in units if u["letter"] == letter]
    for unit in chosen:
        riser(unit, y)
        if layer != "Metal2":
            stack("Metal2", layer, unit["strip"], y, columns=1, rows=1)
    return min(u["strip"] for u in chosen) - 0.2, max(u["strip"] for u in chosen) + 0.2


mn2 = mos("nmosHV", "400u", "0.5u", 40, X0, N1)
mc = mos("nmosHV", "2u", "0.5u", 1, -121.0, N1 + 8.0)
mirror = interleave("nmosHV", 2, "ABAABA", -117.0, N1, UNIT)
load = interleave("nmosHV", 2, PAIR, XL, N2, UNIT)
pair = interleave("pmosHV", 2, PAIR, XL, P1, UNIT)
source = interleave("pmosHV", 1, "CCBAABCC", XP, P2, UNIT_P)
mp3 = mos("pmosHV", "220u", "2u", 22, -137.0, P2)
mp3b = mos("pmosHV", "440u", "2u", 44, X3, P3)
mp3c = mos("pmosHV", "330u", "2u", 33, X4, P4)

# gate and source bars
box("Metal1", mc["right"] - 0.5, mn2["gate"] - 0.16, mirror[-1]["left"] + 4.5, mn2["gate"] + 0.16)
box("Metal1", mn2["left"], N1 - 0.9, mirror[-1]["right"], N1 - 0.5)
box("Metal1", XL + 0.3, load[0]["gate"] - 0.16, FOLD_X + 0.3, load[0]["gate"] + 0.16)
box("Metal1", -183.0, N2 - 0.9, load[-1]["right"], N2 - 0.5)
box("Metal1", XL, P1 - 0.9, pair[-1]["right"], P1 - 0.5)
box("Metal1", XP + 0.3, mp3["gate"] - 0.16, mp3["left"] + 0.5, mp3["gate"] + 0.16)
box("Metal1", XP, P2 - 0.9, -82.0, P2 - 0.5)
for a, b in zip(pair, pair[1:]):
    if a["letter"] == b["letter"]:
        box("Metal1", a["left"] + 4.5, a["gate"] - 0.16, b["left"] + 0.5, a["gate"] + 0.16)

# substrate ties, thick oxide and the PMOS well
for row, left, right, side, end in ((N1, X0, mirror[-1]["right"], 0.27, 0.52),
                                    (N2, XL, load[-1]["right"], 0.27, 0.52),
                                    (P1, XL, pair[-1]["right"], 0.62, 0.62),
                                    (P2, XP, mp3["right"], 0.62, 0.62)):
    box("ThickGateOx", left - side, row - end, right + side, row + 10.0 + end)
box("NWell", XL - 1.0, P1 - 1.4, -80.5, P2 + 11.4)
# one pSD box over the input pair, whose units sit closer than the pSD spacing
top.shapes(layout.layer(14, 0)).insert(pya.DBox(XL - 0.18, P1 - 0.4, pair[-1]["left"] + 5.24, P1 + 10.4))
place("ntap1", {"w": "94u", "l": "1u"}, XL + 1.0, P2 - 3.5)
for x in (-150.0, -120.0, -90.0):
    box("Metal1", x, P2 - 3.4, x + 1.0, P2 - 0.5)

# the pull-up's second and third rows, on well strips above the first
for row, device, left, tap in ((P3, mp3b, X3, 100), (P4, mp3c, X4, 70)):
    box("ThickGateOx", left - 0.62, row - 0.62, device["right"] + 0.62, row + 10.62)
    box("NWell", left - 1.0, row - 11.0, device["right"] + 2.0, row + 11.4)
    place("ntap1", {"w": "%du" % tap, "l": "1u"}, left + 1.0, row - 3.5)
    for x in (left + 12.0, left + 42.0, left + 82.0):
        if x + 1.0 < device["right"]:
            box("Metal1", x, row - 3.4, x + 1.0, row - 0.5)
place("ptap1", {"w": "90u", "l": "1u"}, XL, N2 - 3.6)
place("ptap1", {"w": "90u", "l": "1u"}, XL, 1.0)
for x in (-150.0, -120.0, -90.0):
    box("Metal1", x, N2 - 2.7, x + 1.0, N2 - 0.5)
for x in (-150.0, -125.0, -95.0):
    box("Metal1", x, BOTTOM + 3.0, x + 1.0, N1 - 0.5)

# gnd spine left of the rows, down to the rail
box("Metal1", -183.0, BOTTOM + 1.3, -168.0, BOTTOM + 3.0)
box("Metal1", -183.0, BOTTOM + 1.3, -181.8, 1.97)
box("Metal1", -183.0, N2 - 3.57, XL + 0.5, N2 - 2.63)
box("Metal1", -183.0, 1.03, XL + 0.5, 1.97)

# reference mirror, A B A A B A
for unit in mirror:
    if unit["letter"] == "A":
        diode(unit)
left, right = drains(mirror, "B", N1 + 11.2)
box("Metal2", -112.5, N1 + 10.9, right, N1 + 11.5)

# pbias up to the PMOS rows
stack("Metal2", "Metal3", -112.0, N1 + 11.2, columns=2, rows=1)
box("Metal3", -112.5, N1 + 11.2, -111.5, 3.0)
stack("Metal3", "Metal5", -112.0, 2.6)
box("Metal5", -112.5, 2.6, -111.5, mp3["gate"])
stack("Metal1", "Metal5", -112.0, mp3["gate"], rows=1)
box("Metal3", -112.5, mp3["gate"], -111.5, mp3c["gate"])
stack("Metal1", "Metal3", -112.0, mp3b["gate"], rows=1)
stack("Metal1", "Metal3", -112.0, mp3c["gate"], rows=1)

# pbias mirror, C C B A A B C C
for unit in source:
    if unit["letter"] == "A":
        diode(unit)
left, right = drains(source, "B", P2 + 11.2, "Metal3")
box("Metal3", left, P2 + 10.9, right, P2 + 11.5)
left, right = drains(source, "C", P2 + 12.1)
box("Metal2", left, P2 + 11.8, right, P2 + 12.4)

# vref, down to the input pair's gates and the resistor left of xmn2
RREF_Y = -27.0
stack("Metal3", "Metal4", -155.0, P2 + 11.2, columns=1, rows=1)
box("Metal4", -155.3, P1 + 12.9, -154.7, P2 + 11.2)
box("Metal4", -175.3, P1 + 12.6, pair[-1]["right"], P1 + 13.2)
place("rppd", {"w": "10u", "l": "7.215u"}, -176.0, RREF_Y)
stack("Metal1", "Metal4", -175.0, RREF_Y + 7.495, rows=1)
box("Metal4", -175.3, RREF_Y + 7.495, -174.7, P1 + 13.2)
box("Metal1", -181.8, RREF_Y - 0.43, -166.02, RREF_Y - 0.13)

# tail
stack("Metal1", "Metal5", -150.0, P1 - 0.7, rows=1)
box("Metal5", -150.5, P1 - 0.7, -149.5, P2 + 12.1)
stack("Metal2", "Metal5", -150.0, P2 + 12.1, rows=1)

# sense, through the 10 kohm resistor from the replica emitter
place("rppd", {"w": "0.5u", "l": "19.4u"}, -76.25, -6.0)
box("Metal1", pair[0]["left"] + 1.04, P1 + 11.0, -75.77, P1 + 11.5)
box("Metal1", -76.23, 13.53, -75.77, P1 + 11.5)
stack("Metal1", "Metal2", -76.0, -6.9, columns=1, rows=2)
box("Metal1", -76.23, -7.4, -75.77, -6.13)
box("Metal2", -76.5, REP_E - 0.8, -75.5, -6.9)
box("Metal2", -76.5, REP_E - 0.8, -3.0, REP_E + 0.2)
stack("Metal1", "Metal2", -3.0, REP_E - 0.3, columns=2, rows=2)
box("Metal1", -3.6, REP_E - 0.9, -2.4, REP_E - 0.07)

# input pair, gates on sense and vref
for k, unit in enumerate(pair):
    if k and pair[k - 1]["letter"] == unit["letter"]:
        continue
    x = unit["left"] + 1.34
    if unit["letter"] == "A":
        box("Metal1", x - 0.3, unit["gate"], x + 0.3, P1 + 11.5)
    else:
        stack("Metal1", "Metal4", x, unit["gate"], rows=1)
        box("Metal4", x - 0.3, unit["gate"], x + 0.3, P1 + 13.2)

# fold, from the input pair to the load's gates
left, right = drains(pair, "A", P1 + 11.2, "Metal3")
box("Metal3", left, P1 + 10.9, FOLD_X + 0.3, P1 + 11.5)
for unit in load:
    if unit["letter"] == "A":
        diode(unit)
box("Metal3", FOLD_X - 0.3, load[0]["gate"], FOLD_X + 0.3, P1 + 11.2)
stack("Metal1", "Metal3", FOLD_X, load[0]["gate"], rows=1)

# drive, left along Metal3 to the second stage
left, right = drains(pair, "B", P1 + 12.1)
box("Metal2", left, P1 + 11.8, DRIVE_X + 0.3, P1 + 12.4)
stack("Metal2", "Metal4", DRIVE_X, P1 + 12.1, rows=1)
box("Metal4", DRIVE_X - 0.3, N2 + 11.2, DRIVE_X + 0.3, P1 + 12.1)
stack("Metal2", "Metal4", DRIVE_X, N2 + 11.2, rows=1)
left, right = drains(load, "B", N2 + 11.2)
box("Metal2", left, N2 + 10.9, DRIVE_X + 0.3, N2 + 11.5)
stack("Metal2", "Metal3", -140.0, N2 + 11.2, columns=2, rows=1)
box("Metal3", -266.5, N2 + 10.9, -139.5, N2 + 11.5)

# gate of xmn2 and the clamp, out to the regulator on Metal5
stack("Metal1", "Metal4", -140.0, mn2["gate"], rows=1)
stack("Metal2", "Metal4", -119.97, mc["drain"], columns=1, rows=3)
box("Metal4", -140.0, mn2["gate"] - 0.5, -119.47, mn2["gate"] + 0.5)
box("Metal4", -120.47, mc["drain"], -119.47, mn2["gate"] + 0.5)
stack("Metal1", "Metal5", -159.2, mn2["gate"], rows=1)
box("Metal5", -186.0, mn2["gate"] - 0.5, -158.6, mn2["gate"] + 0.5)

# line_out
stack("Metal2", "Metal3", -128.0, mn2["drain"])
box("Metal3", -128.5, mn2["drain"] - 2.0, -127.5, 1.5)
stack("Metal3", "Metal5", -128.0, -15.0)
box("Metal5", -128.5, -15.0, -127.5, mp3c["drain"])
for device in (mp3, mp3b, mp3c):
    stack("Metal2", "Metal5", -128.0, device["drain"])
box("Metal1", mc["left"], N1 + 8.0 - 0.9, -118.5, N1 + 8.0 - 0.5)
stack("Metal1", "Metal4", -119.0, N1 + 8.0 - 1.2)
box("Metal4", -128.5, N1 + 6.3, -119.0, N1 + 7.3)
stack("Metal3", "Metal4", -128.0, N1 + 6.8)

# set point and fast regulator, left of the spine
FX = (-210.0, -198.0)   # xqfb on the set point, xqfa on the line
FY = 18.0
GATE_X = -214.5
SET_X = -240.0

# second stage under its Miller capacitor, gnd rail extended
mns = mos("nmosHV", "160u", "2u", 16, -262.0, N1)
box("ThickGateOx", -262.27, N1 - 0.52, mns["right"] + 0.27, N1 + 10.52)
place("ptap1", {"w": "96u", "l": "1u"}, -266.0, BOTTOM + 1.5)
box("Metal1", -268.0, BOTTOM + 1.3, -168.0, BOTTOM + 3.0)
for x in (-255.0, -240.0, -228.0):
    box("Metal1", x, BOTTOM + 3.0, x + 1.0, N1 - 0.5)
box("Metal1", -266.5, mns["gate"] - 0.16, -261.0, mns["gate"] + 0.16)
stack("Metal1", "Metal3", -266.0, mns["gate"], rows=1)
box("Metal3", -266.5, mns["gate"], -265.5, N2 + 11.5)
place("cmim", {"w": "25.8u", "l": "25.8u"}, -262.0, -27.0)
stack("Metal3", "TopMetal1", -266.0, -10.0)
box("TopMetal1", -267.0, -11.0, -261.0, -9.0)
stack("Metal2", "Metal5", -245.0, mns["drain"], rows=1)

# set point up to the fast pair and the one-unit load
stack("Metal4", "Metal5", SET_X, -3.0)
box("Metal4", SET_X - 0.5, -3.0, SET_X + 0.5, 46.6)
box("Metal4", SET_X - 0.5, FY - 2.05, FX[0] + 0.5, FY - 1.55)
mps = mos("pmosHV", "20u", "2u", 2, -192.0, P3)
stack("Metal2", "Metal4", mps["left"] + 2.53, mps["drain"], columns=1, rows=1)
box("Metal3", mps["left"] + 2.23, mps["drain"] - 0.3, mps["left"] + 2.83, mps["drain"] + 0.3)
box("Metal4", SET_X - 0.5, mps["drain"] - 0.25, mps["left"] + 2.83, mps["drain"] + 0.25)
box("Metal1", mps["right"] - 0.5, mps["gate"] - 0.16, X3 + 0.5, mps["gate"] + 0.16)

# fast mirror A B B A beside it, on the pull-up's well and source bar
fast = interleave("pmosHV", 2, "ABBA", -212.0, P3, 3.0, "0.5u")
box("ThickGateOx", -212.62, P3 - 0.62, X3, P3 + 10.62)
box("NWell", -214.0, P3 - 11.0, X3, P3 + 11.4)
top.shapes(layout.layer(14, 0)).insert(pya.DBox(-212.18, P3 - 0.4, fast[-1]["left"] + 2.17, P3 + 10.4))
place("ntap1", {"w": "28u", "l": "1u"}, -212.0, P3 - 3.5)
for x in (-210.0, -196.0, -188.0):
    box("Metal1", x, P3 - 3.4, x + 1.0, P3 - 0.5)
box("Metal1", -211.93, P3 - 0.9, X3 + 0.1, P3 - 0.5)
box("Metal1", -211.7, fast[0]["gate"] - 0.16, -198.0, fast[0]["gate"] + 0.16)
for unit in fast:
    if unit["letter"] == "A":
        diode(unit)
left, right = drains(fast, "B", P3 + 11.2)
box("Metal2", GATE_X - 0.5, P3 + 10.9, right, P3 + 11.5)

# fast pair, emitters on one tail resistor
for x in FX:
    place("npn13G2", {"Nx": 1}, x, FY)
    box("Metal1", x - 0.5, FY + 1.01, x + 0.5, FY + 2.6)
    box("Metal1", x - 0.5, FY - 2.0, x + 0.5, FY - 1.02)
    stack("Metal1", "Metal4", x, FY - 1.8, rows=1)
box("Metal2", FX[0], FY - 0.4, FX[1], FY + 0.4)
place("rppd", {"w": "2u", "l": "1.9u"}, -205.0, 11.0)
stack("Metal1", "Metal2", -204.0, 13.18, columns=2, rows=1)
box("Metal2", -204.5, 13.0, -203.5, FY)
box("Metal1", -204.5, BOTTOM + 3.0, -203.5, 10.87)

# gate: xqfb's collector and the B drains down to the capacitor's Metal5 plate
box("Metal1", GATE_X - 0.5, FY + 2.0, FX[0] + 0.5, FY + 2.6)
stack("Metal1", "Metal3", GATE_X, FY + 2.3, rows=1)
stack("Metal2", "Metal3", GATE_X, P3 + 11.2, rows=1)
box("Metal3", GATE_X - 0.5, 5.0, GATE_X + 0.5, P3 + 11.5)
stack("Metal3", "Metal5", GATE_X, 5.0)
place("cmim", {"w": "36u", "l": "36u"}, -222.0, -27.0)

# fast_d: xqfa's collector up to the mirror's gates
stack("Metal1", "Metal3", FX[1], FY + 2.3, rows=1)
box("Metal3", FX[1] - 0.5, FY + 2.3, FX[1] + 0.5, fast[0]["gate"])
stack("Metal1", "Metal3", FX[1] - 0.5, fast[0]["gate"], rows=1)

# line_in from the slices' bar, under the row and across to xqfa's base
stack("Metal2", "Metal4", -74.4, LINE_IN[0] + 0.6, rows=1)
box("Metal4", -74.9, -32.5, -73.9, LINE_IN[0] + 0.6)
box("Metal4", FX[1] - 0.5, -32.5, -73.9, -31.5)
box("Metal4", FX[1] - 0.5, -32.5, FX[1] + 0.5, FY - 1.8)

# lead resistor from the top plate to the spine
place("rppd", {"w": "2u", "l": "2u"}, -185.0, 6.0)
box("Metal1", -184.98, 1.5, -181.8, 5.87)
box("Metal1", -184.5, 8.0, -183.5, 10.4)
stack("Metal1", "TopMetal1", -184.0, 10.0)
box("TopMetal1", -190.0, 5.0, -183.2, 11.0)

# vdd from the replica collector to the PMOS sources
stack("Metal1", "Metal3", -83.0, P2 - 0.7, rows=1)
box("Metal3", -83.9, -1.0, -82.1, P4 - 0.7)
stack("Metal1", "Metal3", -83.0, P3 - 0.7, rows=1)
box("Metal1", mp3c["right"] - 0.5, P4 - 0.9, -82.0, P4 - 0.5)
stack("Metal1", "Metal3", -83.0, P4 - 0.7, rows=1)

# ports
label("e_p", "TopMetal2", FEED, BOTTOM + 1.0)
label("e_n", "TopMetal2", -FEED, BOTTOM + 1.0)
label("c_p", "TopMetal2", FEED, TOP - 1.0)
label("c_n", "TopMetal2", -FEED, TOP - 1.0)
label("rfgnd", "Metal5", 0.0, TOP - 4.0)
label("gnd", "Metal1", 0.0, BOTTOM + 2.0)
label("vdd", "Metal3", -40.0, 0.0)
label("i_cb", "Metal1", -100.0, mirror[0]["gate"])
label("line_out", "Metal3", -128.0, 0.0)
label("line_in", "Metal2", -40.0, 18.0)

# inner nets that the benches probe
names = ["", "ep1", "en1", "en2", "ep2", "rep_d", "en3", "ep3", "ep4", "en4", ""]
for cx, name in zip(centres, names):
    if name:
        label(name, "Metal2", cx, -3.5)
for k, mid in enumerate(mids):
    label("base%d" % (k + 1), "Metal1", mid, 8.0)
label("rep_b", "Metal1", 0.0, 3.0)
label("rep_e", "Metal2", -40.0, REP_E - 0.3)
label("shunt_e", "Metal2", SX + 0.2, SY - 4.0)
label("sense", "Metal1", -79.0, P1 + 11.25)
label("pbias", "Metal3", -112.0, 0.0)
label("vref", "Metal4", -165.0, P2 - 3.0)
label("tail", "Metal5", -150.0, 10.0)
label("fold", "Metal3", FOLD_X, 5.0)
label("drive", "Metal3", -160.0, N2 + 11.2)
label("setpoint", "Metal4", SET_X, 30.0)
label("gate", "Metal5", -170.0, mn2["gate"])
label("fast_d", "Metal3", FX[1], 30.0)
label("fast_t", "Metal2", -204.0, 15.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
