# writes build/lef/CELL.lef, an abstract of build/gds/CELL.gds: its size, each port of
# ip/CELL.sp on the metal under its label, and every other metal as an obstruction
# klayout -zz -r layout/write_lef.py -rd cell=CELL
import os

import pya

METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
POWER = {"vdd": "POWER", "gnd": "GROUND"}
LABEL = 25

layout = pya.Layout()
layout.read(f"build/gds/{cell}.gds")
top = layout.cell(cell)
if top is None:
    raise SystemExit(f"build/gds/{cell}.gds has no cell {cell}")
scale = layout.dbu
frame = top.bbox()


def number(value):
    return f"{value * scale:.3f}".rstrip("0").rstrip(".")


def geometry(region, indent):
    lines = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;")
        else:
            points = " ".join(f"{number(p.x)} {number(p.y)}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


# ports from the schematic's subcircuit line; labels of inner nets are no pins
ports = None
with open(f"ip/{cell}.sp") as schematic:
    for line in schematic:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
if not ports:
    raise SystemExit(f"ip/{cell}.sp has no subcircuit {cell}")

# pins, each the metal polygons that its labels sit on
metal = {name: pya.Region(top.begin_shapes_rec(layout.layer(number_, 0))).merged()
         for name, number_ in METALS}
pins = {}
for name, number_ in METALS:
    for shape in top.shapes(layout.layer(number_, LABEL)).each():
        if not shape.is_text() or shape.text.string not in ports:
            continue
        point = shape.text.trans.disp
        spot = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        under = metal[name].interacting(spot)
        if under.is_empty():
            raise SystemExit(f"label {shape.text.string} on {name} has no metal under it")
        pins.setdefault(shape.text.string, {}).setdefault(name, pya.Region())
        pins[shape.text.string][name] += under
missing = [port for port in ports if port not in pins]
if missing:
    raise SystemExit(f"{cell} has no label for {' '.join(missing)}")

lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
         f"MACRO {cell}", "  CLASS BLOCK ;",
         f"  ORIGIN {number(-frame.left)} {number(-frame.bottom)} ;", f"  FOREIGN {cell} 0 0 ;",
         f"  SIZE {number(frame.width())} BY {number(frame.height())} ;"]
for pin in sorted(pins):
    lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {POWER.get(pin, 'SIGNAL')} ;", "    PORT"]
    for name, region in pins[pin].items():
        lines.append(f"      LAYER {name} ;")
        lines += geometry(region.merged(), "        ")
    lines += ["    END", f"  END {pin}"]

# obstructions, all metal that no pin covers
lines.append("  OBS")
for name, _ in METALS:
    covered = pya.Region()
    for layers in pins.values():
        covered += layers.get(name, pya.Region())
    rest = metal[name] - covered
    if not rest.is_empty():
        lines.append(f"    LAYER {name} ;")
        lines += geometry(rest, "      ")
lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]

output = f"build/lef/{cell}.lef"
os.makedirs("build/lef", exist_ok=True)
with open(output, "w") as handle:
    handle.write("\n".join(lines))
print(f"wrote {output}: {len(pins)} pins")
