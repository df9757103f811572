import os
import pya

OUTPUT = "build/gds/bazra_bias.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bazra_bias")

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30,
          "Metal4": 50, "NWell": 31, "ThickGateOx": 44, "pSD": 14}


def um(text):
    return float(text.rstrip("u"))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(LAYERS[layer], 0)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, x, y))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]


def stack(bottom, upper, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns,
                        "vn_rows": rows}, x, y)
    # the stack's own landing on a metal that it only passes is under the minimum area
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mos(kind, w, l, ng, x, y):
    # gate strapped on top, even strips on a Metal1 bar below, odd ones up on Metal2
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

    # drain strips
    rows = max(1, int((min(finger, 3.2) - 0.4) // 0.41))
    low = y + finger - 0.4 - rows * 0.41 if finger > 3 else y + 0.2
    for d in strips[1::2]:
        stack("Metal1", "Metal2", d + 0.08, low + rows * 0.205, rows=rows)
    return {"gate": y + finger + 0.44, "drain": low + rows * 0.205, "left": x,
            "right": strips[-1] + 0.16, "strip": strips[1] + 0.08}


def riser(x, bottom, top_y, layer="Metal3"):
    # Metal2 up from a pad to its bus, a via where the bus is
    box("Metal2", x - 0.11, bottom, x + 0.11, top_y)
    if layer == "Metal1":
        stack("Metal1", "Metal2", x, top_y)
    else:
        stack("Metal2", layer, x, top_y)


def bus(layer, y, x1, x2):
    box(layer, x1, y - 0.25, x2, y + 0.25)


# four rows of eight long NMOS units, ref (A) and the ce, cas and cb sinks (B C D); every
# row and column is symmetric, so all four centroids fall on the array's centre
NMOS_ORDER = ["ABCDDCBA", "CDABBADC", "CDABBADC", "ABCDDCBA"]
NMOS_PITCH = 17.6
NMOS_ROW = 19.0
SINK_BUS = {"B": 11.4, "C": 12.3, "D": 13.2}
ARRAY_R = 8 * NMOS_PITCH - 0.54
X_IPTAT, X_CE, X_CAS, X_CB, X_GND = -3.0, -4.5, -6.0, -7.5, -10.0

for row, order in enumerate(NMOS_ORDER):
    y = row * NMOS_ROW
    units = [mos("nmosHV", "20u", "8u", 2, k * NMOS_PITCH, y) for k in range(len(order))]
    gate = units[0]["gate"]
    for unit, letter in zip(units, order):
        if letter == "A":
            riser(unit["strip"], unit["drain"], gate, "Metal1")
        else:
            riser(unit["strip"], unit["drain"], y + SINK_BUS[letter])
    for letter, x in (("B", X_CE), ("C", X_CAS), ("D", X_CB)):
        bus("Metal3", y + SINK_BUS[letter], x - 0.4, ARRAY_R)
        stack("Metal3", "Metal4", x, y + SINK_BUS[letter])

    # gate and source bars, thick oxide, substrate tie
    box("Metal1", X_IPTAT - 0.4, gate - 0.16, ARRAY_R, gate + 0.16)
    stack("Metal1", "Metal4", X_IPTAT, gate)
    box("Metal1", 0.07, y - 0.9, ARRAY_R, y - 0.5)
    box("ThickGateOx", -0.27, y - 0.52, ARRAY_R + 0.27, y + 10.52)
    place("ptap1", {"w": "%gu" % (ARRAY_R - X_GND), "l": "1u"}, X_GND, y - 3.6)
    for x in (1.0, 45.0, 90.0, 135.0):
        box("Metal1", x, y - 2.7, x + 1.0, y - 0.5)

# range pull-down and the inverter's NMOS, right of the top row
SMALL_X = ARRAY_R + 4.0
SMALL_Y = 3 * NMOS_ROW
pull = mos("nmosHV", "0.5u", "20u", 1, SMALL_X, SMALL_Y)
inverter_n = mos("nmosHV", "1u", "0.5u", 1, SMALL_X + 24.0, SMALL_Y)
place("ptap1", {"w": "28u", "l": "1u"}, SMALL_X, SMALL_Y - 3.6)
box("Metal1", ARRAY_R - 2.0, SMALL_Y - 3.57, SMALL_X + 0.5, SMALL_Y - 2.63)
for device in (pull, inverter_n):
    box("Metal1", device["left"] + 0.07, SMALL_Y - 2.7, device["left"] + 0.5, SMALL_Y - 0.5)

# PMOS rows: every unit is its series switch beside its mirror device, joined on Metal2
# (F fixed, D diode, R range); the letters of each row share one centroid
UNIT = 7.94
PMOS_Y = [80.0, 102.0, 124.0]
ROWS = [
    ("ce", "8u", "16u", "FRDFFDRDFDFFDFR"),
    ("cas", "10u", "20u", "DFFDDFFD"),
    ("cb", "10u", "20u", "DFRRFDDFRRFD"),
]
MIDDLE = {"D": "diode", "F": "fixed", "R": "range"}
right_end = max(len(order) for *_, order in ROWS) * UNIT + 6.0
X_LOW, X_RANGE, X_VDD = right_end + 2.0, right_end + 3.5, right_end + 5.0
levels = {}

for (name, switch_w, mirror_w, order), y in zip(ROWS, PMOS_Y):
    finger = um(mirror_w) / 2
    buses = {"gnd": 1.0, "low_range": 1.9, "diode": 2.8, "fixed": 3.7, "range": 4.6,
             "out": 5.5, "gate": 6.4, "range_in": 7.3}
    level = levels[name] = {key: y + finger + value for key, value in buses.items()}
    used = set()
    for k, letter in enumerate(order):
        x = k * UNIT
        switch = mos("pmosHV", switch_w, "1u", 1, x, y)
        mirror = mos("pmosHV", mirror_w, "2u", 2, x + 2.28, y)

        # switch drain over to the mirror's source strip, then up to its group's bus
        box("Metal2", switch["strip"] - 0.11, switch["drain"] - 0.3, x + 2.5, switch["drain"] + 0.3)
        stack("Metal1", "Metal2", x + 2.43, switch["drain"])
        riser(switch["strip"], switch["drain"], level[MIDDLE[letter]])
        used.add(MIDDLE[letter])

        # switch gate on gnd, or on low_range for the range units
        enable = "low_range" if letter == "R" else "gnd"
        stack("Metal1", "Metal2", x + 0.7, switch["gate"])
        riser(x + 0.7, switch["gate"], level[enable])
        used.add(enable)

        # mirror gate, and its drain on the gate (diode) or the output
        stack("Metal1", "Metal2", x + 3.5, mirror["gate"])
        riser(x + 3.5, mirror["gate"], level["gate"])
        if letter == "D":
            riser(mirror["strip"], mirror["drain"], mirror["gate"], "Metal1")
        else:
            riser(mirror["strip"], mirror["drain"], level["out"])
            used.add("out")

        # switch source to the well tie
        box("Metal1", x + 0.07, y - 2.7, x + 1.0, y - 0.5)

    row_right = len(order) * UNIT
    if name == "ce":
        # the inverter's PMOS closes the ce row
        inverter_p = mos("pmosHV", "2u", "0.5u", 1, row_right, y)
        box("Metal1", row_right + 0.07, y - 2.7, row_right + 0.5, y - 0.5)
        riser(inverter_p["strip"], inverter_p["drain"], level["low_range"])
        stack("Metal1", "Metal2", row_right + 0.4, inverter_p["gate"])
        riser(row_right + 0.4, inverter_p["gate"], level["range_in"])
        used.update(("low_range", "range_in"))
        bus("Metal3", level["range_in"], row_right, X_RANGE + 0.4)
        stack("Metal3", "Metal4", X_RANGE, level["range_in"])
        row_right += 2.0
    for key in used - {"range_in"}:
        left = X_GND - 0.4 if key == "gnd" else -0.5
        bus("Metal3", level[key], left, X_LOW + 0.4 if key == "low_range" else row_right)
    stack("Metal1", "Metal3", X_GND, level["gnd"])
    if "low_range" in used:
        stack("Metal3", "Metal4", X_LOW, level["low_range"])

    # mirror gate out to its sinks' column
    column = {"ce": X_CE, "cas": X_CAS, "cb": X_CB}[name]
    bus("Metal3", level["gate"], column - 0.4, row_right)
    stack("Metal3", "Metal4", column, level["gate"])
    box("Metal4", column - 0.25, SINK_BUS["B"], column + 0.25, level["gate"])
    label("i_" + name, "Metal3", row_right - 1.0, level["out"])

    # well, its tie on vdd, thick oxide and one pSD over the close units
    box("ThickGateOx", -0.62, y - 0.62, row_right + 0.62, y + finger + 0.62)
    box("pSD", -0.18, y - 0.4, row_right - 0.1, y + finger + 0.4)
    place("ntap1", {"w": "%gu" % (X_VDD + 0.5), "l": "1u"}, 0.0, y - 3.5)
box("NWell", -1.0, PMOS_Y[0] - 4.5, X_VDD + 1.5, PMOS_Y[-1] + 11.4)

# columns: iptat and the sinks on the left, gnd spine, range and vdd on the right
box("Metal4", X_IPTAT - 0.25, 10.44, X_IPTAT + 0.25, 3 * NMOS_ROW + 10.44)
box("Metal1", X_GND - 0.5, -3.6, X_GND + 0.5, PMOS_Y[-1] + 11.0)
box("Metal1", X_VDD - 0.5, PMOS_Y[0] - 3.5, X_VDD + 0.5, PMOS_Y[-1] - 2.5)
stack("Metal1", "Metal4", X_VDD, PMOS_Y[0] - 3.0)
box("Metal4", X_VDD - 0.25, pull["gate"], X_VDD + 0.25, PMOS_Y[0] - 3.0)

# the right column's feeds from the small NMOS, on Metal3 under the columns
LOW_Y, RANGE_Y = SMALL_Y + 8.0, SMALL_Y + 10.0
stack("Metal1", "Metal3", SMALL_X + 10.0, pull["gate"])
bus("Metal3", pull["gate"], X_VDD - 0.4, SMALL_X + 10.0)
stack("Metal3", "Metal4", X_VDD, pull["gate"])
riser(inverter_n["strip"], inverter_n["drain"], LOW_Y)
bus("Metal3", LOW_Y, X_LOW - 0.4, inverter_n["strip"] + 0.2)
stack("Metal3", "Metal4", X_LOW, LOW_Y)
box("Metal4", X_LOW - 0.25, LOW_Y, X_LOW + 0.25, levels["cb"]["low_range"])
riser(pull["strip"], pull["drain"], RANGE_Y)
stack("Metal1", "Metal2", SMALL_X + 24.4, inverter_n["gate"])
riser(SMALL_X + 24.4, inverter_n["gate"], RANGE_Y)
bus("Metal3", RANGE_Y, X_RANGE - 0.4, SMALL_X + 24.6)
stack("Metal3", "Metal4", X_RANGE, RANGE_Y)
box("Metal4", X_RANGE - 0.25, RANGE_Y, X_RANGE + 0.25, levels["ce"]["range_in"])

# ports
label("iptat", "Metal4", X_IPTAT, 30.0)
label("gnd", "Metal1", X_GND, 40.0)
label("vdd", "Metal4", X_VDD, PMOS_Y[0] - 8.0)
label("range", "Metal4", X_RANGE, PMOS_Y[0])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
