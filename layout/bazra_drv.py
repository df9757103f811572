import os
import pya

# sizes kept in step with ip/bazra_drv.sp
RBF = 1000.0
LBF = (RBF - 70) / 257
LBF8 = (8 * RBF - 70) / 257
WDEG = 11.0
OUTPUT = "build/gds/bazra_drv.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bazra_drv")

LAYERS = {"Activ": 1, "pSD": 14, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10,
          "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "NWell": 31,
          "ThickGateOx": 44}


def um(text):
    return float(text.rstrip("u"))


def snap(value):
    return round(value / 0.005) * 0.005


def place(name, params, x, y):
    x, y = snap(x), snap(y)
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layout.layer(LAYERS[layer], 0)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, x, y))


ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(bottom, upper, x, y, columns=1, rows=1, pad=(0.3, 0.5)):
    bottom, upper = sorted((bottom, upper), key=ORDER.index)
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns,
                        "vn_rows": rows, "vt1_columns": 1, "vt1_rows": 1,
                        "vt2_columns": 1, "vt2_rows": 1}, x, y)
    # a single cut leaves pads under the minimum metal area
    if columns * rows == 1:
        for layer in ORDER[max(1, ORDER.index(bottom)):min(5, ORDER.index(upper) + 1)]:
            box(layer, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def mos(kind, w, l, ng, x, y):
    # gate strapped on top, even strips on a Metal1 bar below, odd ones on a Metal2 bar
    place(kind, {"w": w, "l": l, "ng": ng}, x, y)
    finger = um(w) / ng
    pitch = um(l) + 0.38
    strips = [x + 0.07 + k * pitch for k in range(ng + 1)]
    gates = [x + 0.34 + k * pitch for k in range(ng)]

    box("GatPoly", gates[0], y + finger + 0.18, gates[-1] + um(l), y + finger + 0.68)
    for g in gates:
        c = g + um(l) / 2
        box("Cont", c - 0.08, y + finger + 0.35, c + 0.08, y + finger + 0.51)
    box("Metal1", gates[0] - 0.05, y + finger + 0.28, gates[-1] + um(l) + 0.05, y + finger + 0.6)

    for s in strips[0::2]:
        box("Metal1", s, y - 0.9, s + 0.16, y)
    box("Metal1", strips[0], y - 0.9, strips[-1] + 0.16, y - 0.5)

    rows = max(1, int((min(finger, 3.2) - 0.4) // 0.41))
    low = y + finger - 0.4 - rows * 0.41
    for d in strips[1::2]:
        stack("Metal1", "Metal2", d + 0.08, low + rows * 0.205, columns=1, rows=rows)
    box("Metal2", strips[1] - 0.03, low - 0.05, strips[-1 if ng % 2 else -2] + 0.19,
        low + rows * 0.41 + 0.05)
    return {"gate": (gates[0] + um(l) / 2, y + finger + 0.44),
            "drain": (strips[1] + 0.08, low + rows * 0.205),
            "source": (x + 0.15, y - 0.7),
            "left": x, "right": strips[-1] + 0.16, "bottom": y}


# channel tracks, one a net on Metal4; pins rise on Metal3 from the row below and
# drop on Metal5 from the core above
ROW_TOP = -70.0
CH_BOT = ROW_TOP + 3.0
NETS = ["gnd", "vdd", "pbias", "i_ce", "ref_ce", "leg", "line_ce", "base", "rep_b",
        "rep_e", "sense_ce", "tail_ce", "dce", "xce", "zce", "line_cas", "cb", "rep_cb",
        "rep_c", "sense_cas", "tail_cas", "dcas", "xcas", "zcas", "i_cas", "vbe"]
TRACK = {}
y = CH_BOT
for net in NETS:
    wide = net in ("gnd", "vdd")
    TRACK[net] = y + (0.75 if wide else 0.25)
    y += 2.1 if wide else 1.2
REACH = {net: [] for net in NETS}


def rise(net, x, y, layer="Metal1"):
    # a pin of the row up to its track
    if layer != "Metal3":
        stack(layer, "Metal3", x, y)
    box("Metal3", x - 0.15, y - 0.15, x + 0.15, TRACK[net] + 0.15)
    stack("Metal3", "Metal4", x, TRACK[net])
    REACH[net].append(x)


def drop(net, x, y, layer="Metal1"):
    # a pin of the core down to its track
    if layer != "Metal5":
        stack(layer, "Metal5", x, y)
    box("Metal5", x - 0.25, TRACK[net] - 0.15, x + 0.25, y + 0.15)
    stack("Metal4", "Metal5", x, TRACK[net])
    REACH[net].append(x)


# q1 row with its replica in the middle, q2 row above
NX = 4
MIDDLE = (NX - 1) * 1.85 / 2
SIDE = 8.575
Y2 = 8.5
YD = -5.0
for cx in (-SIDE, SIDE):
    place("npn13G2", {"Nx": NX}, cx - MIDDLE, 0.0)
    place("npn13G2", {"Nx": NX}, cx - MIDDLE, Y2)

    # c1: collector up to the cascode emitters
    stack("Metal1", "Metal2", cx, 1.24, columns=8, rows=1)
    box("Metal2", cx - 2.8, 1.1, cx + 2.8, Y2 - 0.5)
    stack("Metal2", "Metal3", cx, 4.0, columns=4, rows=2)

    # e1: emitter down to its half of the degeneration
    box("Metal2", cx - 2.5, -4.4, cx + 2.5, -0.5)
    place("rppd", {"w": "%gu" % (WDEG / 2), "l": "0.5u"}, cx - WDEG / 4, YD)
    stack("Metal1", "Metal2", cx, YD + 0.78, columns=8, rows=1)
    stack("Metal2", "Metal3", cx, -3.5, columns=4, rows=2)
    stack("Metal1", "Metal2", cx, YD - 0.28, columns=8, rows=1)

    # base and cascode base bars up to their bridges
    for side in (-1, 1):
        stack("Metal1", "Metal3", cx + side * 3.4, Y2 - 1.14, pad=(0.62, 0.24))
    stack("Metal1", "Metal3", cx, Y2 + 1.24, columns=8, rows=1)
place("npn13G2", {"Nx": 1}, 0.0, 0.0)
place("npn13G2", {"Nx": 1}, 0.0, Y2)

# bridges between the two sides
box("Metal3", -SIDE - 1.0, 3.6, SIDE + 1.0, 4.4)
box("Metal3", -SIDE - 1.0, -3.8, SIDE + 1.0, -3.2)
box("Metal3", -SIDE - 2.6, Y2 - 1.4, SIDE + 2.6, Y2 - 0.9)
box("Metal3", -SIDE - 2.6, Y2 + 1.0, SIDE + 2.6, Y2 + 1.5)
box("Metal2", -SIDE - 2.6, YD - 0.43, SIDE + 2.6, YD - 0.13)

# out, up from the cascode collectors
box("Metal3", SIDE - 1.0, Y2 + 1.0, SIDE + 1.0, Y2 + 8.0)

# base: both bars out to the sides and joined below on Metal4
for side in (-1, 1):
    end = side * (SIDE + 3.75)
    box("Metal1", end - side * 0.3, -1.26, end + side * 1.2, -1.02)
    box("Metal1", end + side * 0.2, -2.1, end + side * 1.2, -1.02)
    stack("Metal1", "Metal4", end + side * 0.7, -1.8)
    box("Metal4", end + side * 0.45, -8.3, end + side * 0.95, -1.8)
box("Metal4", -SIDE - 4.7, -8.3, SIDE + 4.7, -7.8)
stack("Metal4", "Metal5", -SIDE - 4.45, -8.05)
drop("base", -SIDE - 4.45, -8.05, "Metal5")

# replica: rep_c up to the cascode replica, rep_e down to its degeneration
# 0.24 um above the replica's emitter Metal2 (M2.e)
stack("Metal1", "Metal2", 0.0, 1.14, columns=4, rows=1)
box("Metal2", -0.8, 1.01, 0.8, Y2 - 0.5)
stack("Metal2", "Metal5", 0.0, 2.8)
box("Metal5", -3.25, 2.55, 0.15, 3.05)
drop("rep_c", -3.0, 2.8, "Metal5")

place("rppd", {"w": "%gu" % (WDEG / 8), "l": "0.5u"}, -0.69, YD)
box("Metal2", -0.5, -4.4, 0.5, -0.5)
stack("Metal1", "Metal2", 0.0, YD + 0.78, columns=3, rows=1)
stack("Metal2", "Metal5", 0.0, -2.3)
box("Metal5", -1.25, -2.55, 0.15, -2.05)
drop("rep_e", -1.0, -2.3, "Metal5")
box("Metal1", 0.2, -6.7, 0.6, YD - 0.2)
drop("gnd", 0.5, -6.55)

# rep_b from the replica base, rep_cb from the cascode replica base, vdd from its collector
box("Metal1", 0.6, -1.26, 2.5, -1.02)
box("Metal1", 2.0, -2.6, 2.5, -1.02)
drop("rep_b", 2.25, -2.4)
box("Metal1", 0.6, Y2 - 1.26, 4.3, Y2 - 1.02)
box("Metal1", 3.8, Y2 - 2.5, 4.3, Y2 - 1.02)
drop("rep_cb", 4.05, Y2 - 2.3)
stack("Metal1", "Metal2", 0.0, Y2 + 1.13, columns=4, rows=1)
box("Metal2", -0.5, Y2 + 1.0, 0.5, Y2 + 4.3)
stack("Metal2", "Metal5", 0.0, Y2 + 4.0)
box("Metal5", -5.25, Y2 + 3.75, 0.15, Y2 + 4.25)
drop("vdd", -5.0, Y2 + 4.0, "Metal5")

# ce reference string beside the degeneration, the same rppd at 0.69 um, a sixteenth of
# its width on the 5 nm grid
RREF_X = 14.5
RREF_PITCH = 1.65
for k in range(5):
    place("rppd", {"w": "0.69u", "l": "0.5u"}, RREF_X + RREF_PITCH * k, YD)
for k in (0, 2):
    box("Metal1", RREF_X + RREF_PITCH * k + 0.02, YD - 0.43, RREF_X + RREF_PITCH * (k + 1) + 0.53, YD - 0.13)
for k in (1, 3):
    box("Metal1", RREF_X + RREF_PITCH * k + 0.02, YD + 0.63, RREF_X + RREF_PITCH * (k + 1) + 0.53, YD + 0.93)
box("Metal1", RREF_X + 0.02, YD + 0.63, RREF_X + 0.53, -2.8)
drop("ref_ce", RREF_X + 0.275, -3.0)
box("Metal1", RREF_X + 4 * RREF_PITCH + 0.02, -6.7, RREF_X + 4 * RREF_PITCH + 0.53, YD - 0.13)
drop("gnd", RREF_X + 4 * RREF_PITCH + 0.275, -6.55)

# cascode base capacitor and its damping resistor, right of the cascode bases
CCB_X, CCB = 27.0, 36.0
CCB_Y = Y2 + 0.5 - CCB
box("Metal1", SIDE + 3.5, Y2 - 1.26, 24.0, Y2 - 1.02)
box("Metal1", 22.5, Y2 - 1.6, 24.0, Y2 - 0.7)
stack("Metal1", "TopMetal1", 23.25, Y2 - 1.15)
box("TopMetal1", 22.2, Y2 - 2.5, CCB_X + 3.0, Y2 + 0.2)
place("cmim", {"w": "%gu" % CCB, "l": "%gu" % CCB}, CCB_X, CCB_Y)
drop("cb", 23.25, Y2 - 1.15, "Metal5")
RDAMP_Y = CCB_Y - 5.0
place("rppd", {"w": "10u", "l": "0.5u"}, CCB_X, RDAMP_Y)
box("Metal5", CCB_X + 0.5, RDAMP_Y + 0.5, CCB_X + 9.5, CCB_Y + 1.0)
stack("Metal1", "Metal5", CCB_X + 5.0, RDAMP_Y + 0.78, columns=8, rows=1)

# termination: base through rterm to the 2.4 pf capacitor on term_ret
RT_Y = -1.6 - 0.785
box("Metal1", -20.0, -1.6, -SIDE - 3.5, -1.02)
place("rppd", {"w": "4u", "l": "0.655u"}, -20.0, RT_Y)
box("Metal1", -19.98, RT_Y - 1.4, -18.0, RT_Y - 0.13)
stack("Metal1", "TopMetal1", -19.0, RT_Y - 0.9)
CT_X, CT_Y, CT = -66.0, -20.0, 40.0
place("cmim", {"w": "%gu" % CT, "l": "%gu" % CT}, CT_X, CT_Y)
box("TopMetal1", CT_X + CT - 3.0, RT_Y - 2.2, -18.0, RT_Y + 0.4)

# input: blocking capacitor from rfin to match, shunt capacitor from match to gnd
CB_X, CB_Y, CBLK = -100.0, -5.0, 25.0
place("cmim", {"w": "%gu" % CBLK, "l": "%gu" % CBLK}, CB_X, CB_Y)
SH_X, SH_Y = CB_X + 5.0, CB_Y - 10.0
place("cmim", {"w": "3u", "l": "3u"}, SH_X, SH_Y)
box("Metal5", CB_X + 14.0, CB_Y - 7.0, CB_X + 16.0, CB_Y)
stack("Metal5", "TopMetal1", CB_X + 15.0, CB_Y - 6.0)
box("TopMetal1", SH_X - 0.04, SH_Y + 1.0, CB_X + 16.0, CB_Y - 5.0)
drop("gnd", SH_X + 1.5, SH_Y - 0.3, "Metal5")

# row below the channel, every device hanging from ROW_TOP
x = -110.0


def resistor(w, l, top_net, bottom_net):
    global x
    l = snap(l)
    y = ROW_TOP - 0.93 - l
    place("rppd", {"w": "%gu" % w, "l": "%gu" % l}, x, y)
    rise(top_net, x + w / 2, ROW_TOP - 0.65)
    box("Metal1", x + 0.02, y - 0.43, x + w + 0.85, y - 0.13)
    rise(bottom_net, x + w + 0.7, y - 0.28)
    x += w + 2.0


def capacitor(size, top_net, bottom_net):
    global x
    y = ROW_TOP - 3.0 - size
    place("cmim", {"w": "%gu" % size, "l": "%gu" % size}, x, y)
    box("TopMetal1", x + size - 3.0, y + size - 1.0, x + size - 1.0, ROW_TOP - 0.2)
    rise(top_net, x + size - 2.0, ROW_TOP - 1.2, "TopMetal1")
    box("Metal5", x + 1.0, y + size, x + 2.0, ROW_TOP - 0.2)
    rise(bottom_net, x + 1.5, ROW_TOP - 1.2, "Metal5")
    x += size + 4.0


def group(kind, w, l, ng, order, nets, tap, strap=True, after=3.0):
    # interdigitated units of one finger width; nets gives each letter's drain, gate, source
    global x
    finger = um(w) / ng
    y = ROW_TOP - finger - 1.2
    left = x
    gap = 0.8 if kind == "pmosHV" else 0.6
    units = []
    for letter in order:
        unit = mos(kind, w, l, ng, x, y)
        drain, gate, source = nets[letter]
        rise(drain, *unit["drain"], layer="Metal2")
        rise(gate, *unit["gate"])
        if strap:
            box("Metal1", x + 0.07, y - 3.4, x + 0.23, y - 0.5)
        else:
            rise(source, *unit["source"])
        units.append(unit)
        x = unit["right"] + 0.07 + gap
    right = x - gap

    # oxide over the row, the tap strip below it
    side = 0.62 if kind == "pmosHV" else 0.27
    box("ThickGateOx", left - side, y - side - 0.25, right + side, y + finger + side + 0.25)
    if kind == "pmosHV":
        # a second tie above the gates keeps every p+ within 20 um of one (LU.a)
        box("NWell", left - 2.5, y - 4.5, right + 2.0, y + finger + 2.5)
        box("pSD", left - 0.18, y - 0.4, right + 0.18, y + finger + 0.4)
        place("ntap1", {"w": "%gu" % round(right - left + 1.5, 2), "l": "1u"}, left - 1.5, y - 3.5)
        place("ntap1", {"w": "%gu" % round(right - left + 1.5, 2), "l": "1u"}, left - 1.5, y + finger + 1.2)
        box("Metal1", left - 1.45, y - 3.4, left - 1.05, y + finger + 2.05)
    else:
        place("ptap1", {"w": "%gu" % round(right - left + 1.5, 2), "l": "1u"}, left - 1.5, y - 3.5)
    rise(tap, left - 1.0, y - 3.0)
    x += after
    return units


capacitor(26.0, "xcas", "zcas")
capacitor(18.3, "xce", "zce")
for w, l, a, b in ((1, 3.62, "zcas", "line_cas"), (1, 3.62, "zce", "line_ce"),
                   (1, 55.68, "vbe", "i_cas"), (1, 32.57, "i_cas", "gnd"),
                   (1, 2.84, "leg", "gnd"), (1, 38.6, "rep_e", "sense_ce"),
                   (1, 38.6, "rep_c", "sense_cas"), (0.5, 97.0, "rep_c", "gnd"),
                   (1, LBF8, "line_ce", "rep_b"), (1, LBF, "line_ce", "base"),
                   (1, 5.95, "line_cas", "rep_cb"), (2, 1.28, "line_cas", "cb")):
    resistor(w, l, a, b)

# junction of the cascode target, base and collector together
QY = ROW_TOP - 3.0
place("npn13G2", {"Nx": 1}, x + 3.5, QY)
box("Metal1", x + 1.9, QY - 1.26, x + 2.6, QY + 1.25)
box("Metal1", x + 1.9, QY - 1.26, x + 3.0, QY - 1.02)
box("Metal1", x + 1.9, QY + 1.01, x + 3.0, QY + 1.25)
box("Metal1", x + 2.85, QY + 1.01, x + 3.15, QY + 2.2)
rise("vbe", x + 3.0, QY + 1.9)
rise("gnd", x + 4.1, QY - 0.2, "Metal2")
x += 11.0

# reference and leg, the pair mirrors, the output sinks
group("nmosHV", "20u", "2u", 2, "AABAA", {"A": ("i_ce", "i_ce", "ref_ce"), "B": ("pbias", "i_ce", "leg")},
      "gnd", strap=False)
group("nmosHV", "20u", "4u", 2, "ABBA", {"A": ("dce", "dce", "gnd"), "B": ("xce", "dce", "gnd")}, "gnd")
group("nmosHV", "180u", "1u", 18, "A", {"A": ("line_ce", "xce", "gnd")}, "gnd")
group("nmosHV", "10u", "2u", 1, "ABBA", {"A": ("dcas", "dcas", "gnd"), "B": ("xcas", "dcas", "gnd")}, "gnd")
group("nmosHV", "100u", "1u", 10, "A", {"A": ("line_cas", "xcas", "gnd")}, "gnd", after=6.0)

# input pair of the ce amplifier and the pbias units, in one well on vdd
group("pmosHV", "10u", "4u", 1, "ABBA", {"A": ("dce", "sense_ce", "tail_ce"), "B": ("xce", "ref_ce", "tail_ce")},
      "vdd", strap=False)
for w, ng, drain in (("20u", 1, "pbias"), ("20u", 1, "tail_ce"), ("200u", 10, "line_ce"),
                     ("60u", 3, "vbe"), ("20u", 1, "tail_cas"), ("120u", 6, "line_cas")):
    group("pmosHV", w, "2u", ng, "A", {"A": (drain, "pbias", "vdd")}, "vdd")

# input pair of the cascode amplifier, bulk on its own tail in a well of its own
x += 4.0
group("pmosHV", "10u", "2u", 1, "ABBA", {"A": ("dcas", "sense_cas", "tail_cas"), "B": ("xcas", "i_cas", "tail_cas")},
      "tail_cas")

# tracks
for net, reach in REACH.items():
    half = 0.75 if net in ("gnd", "vdd") else 0.25
    box("Metal4", min(reach) - 0.4, TRACK[net] - half, max(reach) + 0.4, TRACK[net] + half)

# ports
label("rfin", "TopMetal1", CB_X + CBLK / 2, CB_Y + CBLK / 2)
label("match", "Metal5", CB_X + 15.0, CB_Y - 3.0)
label("base", "Metal1", -SIDE - 3.0, -1.14)
label("out", "Metal3", SIDE, Y2 + 7.0)
label("emit_ret", "Metal2", 0.0, YD - 0.28)
label("term_ret", "Metal5", CT_X - 0.3, CT_Y + CT / 2)
label("cas_ret", "Metal1", CCB_X + 5.0, RDAMP_Y - 0.28)
for net in ("gnd", "vdd", "i_ce", "i_cas"):
    label(net, "Metal4", min(REACH[net]), TRACK[net])

# inner nets that the benches probe
label("c1", "Metal2", -SIDE, 2.5)
label("e1", "Metal2", -SIDE, -2.5)
label("cb", "Metal1", 18.0, Y2 - 1.14)
for net in ("sense_ce", "sense_cas", "rep_e", "rep_c"):
    label(net, "Metal4", min(REACH[net]), TRACK[net])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
