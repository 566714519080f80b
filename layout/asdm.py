# Modulator macro layout
from pathlib import Path

import gdstk

import kit
from kit import snap

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/layout"
OUTPUT = BUILD / "asdm.gds"
ABSTRACT = BUILD / "asdm.lef"

MARGIN = 2.0
CORRIDOR = 4.0
SIGNAL = 0.4
SPACE = 0.5
ROUTING = ["metal4", "metal5"]
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
              "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}
DIRECTIONS = {"inp": "INPUT", "inn": "INPUT", "iref": "INPUT", "en": "INPUT", "dout": "OUTPUT",
              "vdda": "INOUT", "vddd": "INOUT", "vss": "INOUT"}
USES = {"vdda": "POWER", "vddd": "POWER", "vss": "GROUND"}

top = gdstk.Cell("asdm")
wires = []


class Block:
    """A drawn block placed by its lower left corner, with its pins in macro coordinates."""

    def __init__(self, name, x, y):
        self.cell = next(cell for cell in gdstk.read_gds(str(BUILD / f"{name}.gds")).cells if cell.name == name)
        (left, bottom), (right, upper) = self.cell.bounding_box()
        self.dx, self.dy = snap(x - left), snap(y - bottom)
        self.x0, self.y0, self.x1, self.y1 = x, y, x + right - left, y + upper - bottom
        top.add(gdstk.Reference(self.cell, (self.dx, self.dy)))
        number, datatype = kit.LAYERS["metal3_pin"]
        shapes = [polygon.bounding_box() for polygon in self.cell.polygons
                  if polygon.layer == number and polygon.datatype == datatype]
        self.pins = {}
        for label in self.cell.labels:
            lx, ly = label.origin
            for (a, b), (c, d) in shapes:
                if a <= lx <= c and b <= ly <= d:
                    self.pins.setdefault(label.text, []).append((a + self.dx, b + self.dy, c + self.dx, d + self.dy))
        print(f"asdm.py: {name} at ({self.x0:.2f}, {self.y0:.2f}), {self.x1 - self.x0:.1f} x {self.y1 - self.y0:.1f} um")

    def pin(self, net, index=0):
        """Centre of one of the block's pin shapes of a net, lowest first."""
        a, b, c, d = sorted(self.pins[net], key=lambda box: (box[1], box[0]))[index]
        return snap((a + c) / 2), snap((b + d) / 2)

    def metal(self, layer):
        number, datatype = kit.LAYERS[layer]
        return [(a + self.dx, b + self.dy, c + self.dx, d + self.dy)
                for (a, b), (c, d) in (p.bounding_box() for p in self.cell.get_polygons(layer=number, datatype=datatype))]


def wire(net, layer, x0, y0, x1, y1, width=SIGNAL):
    """A straight run on one layer, centred on the line between its ends."""
    half = width / 2
    box = (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    kit.rect(top, layer, *box)
    wires.append((net, layer, box))


def drop(net, x, y, lower, upper):
    """A via stack between two metals (3 is Metal3), recorded with its pads for the clash check."""
    kit.via(top, x, y, lower, upper)
    for level in range(max(lower, 4), upper + 1):
        wires.append((net, f"metal{level}", (x - 0.2, y - 0.2, x + 0.2, y + 0.2)))


def path(net, points, width=SIGNAL):
    """Horizontal runs on Metal4 and vertical runs on Metal5, with a via at every bend."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        wire(net, "metal4" if y0 == y1 else "metal5", x0, y0, x1, y1, width)
    for (xa, ya), (xb, yb), (xc, yc) in zip(points, points[1:], points[2:]):
        if (ya == yb) != (yb == yc):
            drop(net, xb, yb, 4, 5)


def label(net, x, y, layer="metal4"):
    number, datatype = kit.LAYERS[f"{layer}_text"]
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=datatype))


# Blocks

print("asdm.py: placing the blocks")
ota = Block("ota", MARGIN, MARGIN)
core_x = ota.x1 + CORRIDOR
bias = Block("biasmirror", core_x, MARGIN)
# The gap keeps the capacitor array's Metal4 lines off the row of the OTA's output, where P leaves it.
core = Block("core", core_x, bias.y1 + 6.75)
enable = Block("enable", bias.x1 + 6.0, MARGIN)
# The level shifter sits inside the core's outline, right of its capacitor array and above its rows, where the
# core draws nothing; the route check below sees only Metal4 and Metal5, and the macro's DRC and LVS the rest.
shifter = Block("levelshifter", core.x1 - 37.0, 95.0)
width = snap(enable.x1 + MARGIN)
height = snap(ota.y1 + MARGIN)
kit.rect(top, "prboundary", 0, 0, width, height)

# corridor tracks between the OTA and the core, and the one past the core's right edge
supply_track = snap(ota.x1 + 1.2)
enable_track = snap(ota.x1 + 2.5)
p_track = snap(core.x0 + 0.6)
right_track = snap((core.x1 + enable.x0) / 2)

# core columns: Metal4 and Metal5 stay below the capacitor array
array_floor = min(b for _, b, _, _ in core.metal("metal4") + core.metal("metal5")) - 1.0
core_column = {net: core.pin(net)[0] for net in ("p", "vdda", "vss", "vbp", "vbn", "y", "yb")}


# Node P
print("asdm.py: routing P and the bias lines")
out = ota.pin("out")
drop("p", *out, 3, 4)
p_low = snap(array_floor - 0.5)
path("p", [out, (p_track, out[1]), (p_track, p_low), (core_column["p"], p_low)])
drop("p", core_column["p"], p_low, 3, 4)
label("p", p_track, p_low + 2.0, "metal5")

# vbp: OTA tail, bias mirror diode, core
vbp_track = snap(bias.y1 + 3.25)
ota_vbp, bias_vbp = ota.pin("vbp"), bias.pin("vbp")
drop("vbp", *ota_vbp, 3, 4)
wire("vbp", "metal4", ota_vbp[0], ota_vbp[1], bias_vbp[0], ota_vbp[1])
wire("vbp", "metal4", bias_vbp[0], ota_vbp[1], bias_vbp[0], bias_vbp[1])
drop("vbp", *bias_vbp, 3, 5)
core_vbp = (core_column["vbp"], snap(core.pin("vbp")[1] - 8.0))
path("vbp", [bias_vbp, (bias_vbp[0], vbp_track), (core_vbp[0], vbp_track), core_vbp])
drop("vbp", *core_vbp, 3, 5)
label("vbp", (bias_vbp[0] + core_vbp[0]) / 2, vbp_track)

# vbn: bias mirror to the core below its column, then on to the level shifter
bias_vbn = bias.pin("vbn")
core_vbn_low = (core_column["vbn"], snap(core.y0 + 9.0))
drop("vbn", *bias_vbn, 3, 5)
wire("vbn", "metal5", bias_vbn[0], bias_vbn[1], bias_vbn[0], core_vbn_low[1])
drop("vbn", bias_vbn[0], core_vbn_low[1], 4, 5)
wire("vbn", "metal4", bias_vbn[0], core_vbn_low[1], *core_vbn_low)
drop("vbn", *core_vbn_low, 3, 4)
shifter_vbn = shifter.pin("vbn")
vbn_turn = snap(shifter.x0 - 24.0)
core_vbn_high = (core_column["vbn"], snap(array_floor - 10.0))
drop("vbn", *core_vbn_high, 3, 4)
path("vbn", [core_vbn_high, (vbn_turn, core_vbn_high[1]), (vbn_turn, shifter_vbn[1]), shifter_vbn])
drop("vbn", *shifter_vbn, 3, 4)
label("vbn", vbn_turn, core_vbn_high[1])


# Loop outputs to the level shifter
# y and yb leave the core over its nMOS drain channel, between the vbn gates of the stack and sink rows,
# where only vbn's column lies in their way; along the sink's gates they coupled 1.9 fF into vbn. The net
# whose shifter pin is higher turns first and runs higher, so the two never cross.
print("asdm.py: routing y and yb")
channel_y = core.y0 + 13.8
for net, rise, inset in (("y", 1.5, 6.0), ("yb", 0.0, 4.8)):
    start = (core_column[net], snap(channel_y + rise))
    turn = snap(shifter.x0 - inset)
    end = shifter.pin(net)
    drop(net, *start, 3, 4)
    path(net, [start, (turn, start[1]), (turn, end[1]), end])
    drop(net, *end, 3, 4)
    label(net, turn, (start[1] + end[1]) / 2, "metal5")


# Power-down lines
print("asdm.py: routing the power-down lines")
enable_enb = enable.pin("enb")
enb_high = snap(core.y1 + 48.0)
ota_enb = ota.pin("enb")
drop("enb", *enable_enb, 3, 4)
path("enb", [enable_enb, (right_track, enable_enb[1]), (right_track, enb_high), (enable_track, enb_high),
             (enable_track, ota_enb[1]), ota_enb])
drop("enb", *ota_enb, 3, 4)
bias_enb = bias.pin("enb")
drop("enb", *bias_enb, 3, 4)
wire("enb", "metal4", *bias_enb, right_track, bias_enb[1])
drop("enb", right_track, bias_enb[1], 4, 5)
shifter_enb = shifter.pin("enb")
drop("enb", *shifter_enb, 3, 4)
wire("enb", "metal4", *shifter_enb, right_track, shifter_enb[1])
drop("enb", right_track, shifter_enb[1], 4, 5)
label("enb", (enable_track + right_track) / 2, enb_high)

# iref_on runs over the bias mirror to its pin at the lower left
enable_iref_on, bias_iref = enable.pin("iref_on"), bias.pin("iref")
drop("iref_on", *enable_iref_on, 3, 4)
wire("iref_on", "metal4", *enable_iref_on, bias_iref[0], enable_iref_on[1])
wire("iref_on", "metal4", bias_iref[0], enable_iref_on[1], *bias_iref)
drop("iref_on", *bias_iref, 3, 4)
label("iref_on", (enable_iref_on[0] + bias_iref[0]) / 2, enable_iref_on[1])


# Supplies
print("asdm.py: drawing the supply straps")

# vdda_on: the header's output to every analog block
enable_on = enable.pin("vdda_on")
drop("vdda_on", *enable_on, 3, 4)
wire("vdda_on", "metal4", *enable_on, supply_track, enable_on[1], 0.8)
drop("vdda_on", supply_track, enable_on[1], 4, 5)
ota_top = snap((ota.pins["vdda"][0][1] + ota.pins["vdda"][0][3]) / 2)
wire("vdda_on", "metal5", supply_track, enable_on[1], supply_track, ota_top, 0.8)
drop("vdda_on", supply_track, ota_top, 4, 5)
wire("vdda_on", "metal4", supply_track, ota_top, ota.x1 - 1.0, ota_top, 0.8)
drop("vdda_on", ota.x1 - 1.0, ota_top, 3, 4)
bias_top = snap((bias.pins["vdda"][0][1] + bias.pins["vdda"][0][3]) / 2)
for a, _, c, _ in bias.pins["vdda"]:
    x = snap((a + c) / 2)
    if abs(x - bias.pin("enb")[0]) < 6.0:
        continue
    drop("vdda_on", x, bias_top, 3, 4)
    wire("vdda_on", "metal4", x, bias_top, x, enable_on[1])
core_vdda = (core_column["vdda"], snap(array_floor - 12.0))
drop("vdda_on", core_column["vdda"], enable_on[1], 4, 5)
wire("vdda_on", "metal5", core_column["vdda"], enable_on[1], *core_vdda)
drop("vdda_on", *core_vdda, 3, 5)
label("vdda_on", (supply_track + enable_on[0]) / 2, enable_on[1])

# vss: one strap along the bottom over every block's own, open where the iref pins come through
strap_y = snap(MARGIN + 1.0)
openings = sorted(x for x, _ in (bias.pin("iref"), enable.pin("iref")))
edges = [0.0] + [v for x in openings for v in (x - 1.0, x + 1.0)] + [width]
vss_pieces = list(zip(edges[::2], edges[1::2]))
for left, right in vss_pieces:
    box = (left, strap_y - 0.8, right, strap_y + 0.8)
    kit.rect(top, "metal4", *box)
    wires.append(("vss", "metal4", box))

# bridge each opening on Metal5, because pieces joined only through the substrate are an open
for x in openings:
    drop("vss", x - 1.6, strap_y, 4, 5)
    drop("vss", x + 1.6, strap_y, 4, 5)
    wire("vss", "metal5", x - 1.6, strap_y, x + 1.6, strap_y, 0.6)
for block in (ota, bias, enable):
    for a, b, c, d in block.pins["vss"]:
        if b > MARGIN + 1.0:
            continue
        x = a + 1.0
        while x < c - 0.5:
            if all(abs(x - opening) > 1.5 for opening in openings):
                drop("vss", snap(x), strap_y, 3, 4)
            x += 5.0
core_vss = (core_column["vss"], snap(core.y0 + 1.0))
vss_rise = snap(core_column["vss"] + 8.0)
drop("vss", vss_rise, strap_y, 4, 5)
path("vss", [(vss_rise, strap_y), (vss_rise, core_vss[1]), core_vss])
drop("vss", *core_vss, 3, 4)

# level shifter vss straight down to the strap, clear of the bias mirror's capacitor
shifter_vss = (snap(shifter.pins["vss"][0][0] + 15.6), shifter.pin("vss")[1])
drop("vss", *shifter_vss, 3, 5)
wire("vss", "metal5", *shifter_vss, shifter_vss[0], strap_y)
drop("vss", shifter_vss[0], strap_y, 4, 5)


# Ports at the edges
print("asdm.py: drawing the ports")
ports = {}


def port(net, x0, y0, x1, y1):
    """A pin on Metal4 from a via stack out to the macro's edge."""
    kit.rect(top, "metal4", x0, y0, x1, y1)
    kit.pin(top, net, "metal4", x0, y0, x1, y1)
    wires.append((net, "metal4", (x0, y0, x1, y1)))
    ports.setdefault(net, []).append(("metal4", (x0, y0, x1, y1)))


for net in ("inp", "inn"):
    x, y = ota.pin(net)
    drop(net, x, y, 3, 4)
    port(net, 0.0, y - 0.4, x + 0.4, y + 0.4)

x, y = enable.pin("iref")
drop("iref", x, y, 3, 4)
port("iref", x - 0.4, 0.0, x + 0.4, y + 0.4)

for net, block in (("en", enable), ("dout", shifter)):
    x, y = block.pin(net)
    drop(net, x, y, 3, 4)
    port(net, x - 0.4, y - 0.4, width, y + 0.4)

vdda_pin = max(enable.pins["vdda"])
x, y = snap(vdda_pin[0] + 2.0), snap((vdda_pin[1] + vdda_pin[3]) / 2)
drop("vdda", x, y, 3, 4)
port("vdda", x - 0.4, y - 0.4, width, y + 0.4)

# vddd from the enable switch's strap up the right edge to the level shifter
enable_vddd, shifter_vddd = enable.pin("vddd"), shifter.pin("vddd")
vddd_track = snap(enable_vddd[0])
drop("vddd", vddd_track, enable_vddd[1], 3, 5)
path("vddd", [(vddd_track, enable_vddd[1]), (vddd_track, shifter_vddd[1]), shifter_vddd])
drop("vddd", *shifter_vddd, 3, 4)
vddd_pin_y = snap(enable.y1 + 6.0)
drop("vddd", vddd_track, vddd_pin_y, 4, 5)
port("vddd", vddd_track - 0.4, vddd_pin_y - 0.4, width, vddd_pin_y + 0.4)

kit.pin(top, "vss", "metal4", 0.0, strap_y - 0.8, vss_pieces[0][1], strap_y + 0.8)
ports["vss"] = [("metal4", (0.0, strap_y - 0.8, vss_pieces[0][1], strap_y + 0.8))]


# Clash check
# Every run and pad drawn here against the others of another net, and against the blocks' own Metal4 and Metal5.
print("asdm.py: checking the routes")
# The bias mirror's capacitor reaches vss through a stack on the block's own vss strap, which the strap here
# may overlap.
vss_under = [box for box in bias.pins["vss"] if box[1] < strap_y]
blocked = {layer: [(a, b, c, d) for block in (ota, bias, core, enable, shifter) for a, b, c, d in block.metal(layer)
                   if not any(e <= a and c <= g and f <= b and d <= h for e, f, g, h in vss_under)]
           for layer in ROUTING}
for index, (net, layer, (a, b, c, d)) in enumerate(wires):
    for other, other_layer, (e, f, g, h) in wires[index + 1:]:
        if other != net and other_layer == layer and a < g + SPACE and e < c + SPACE and b < h + SPACE and f < d + SPACE:
            raise SystemExit(f"asdm.py: {net} and {other} come closer than {SPACE} um on {layer} near ({a:.2f}, {b:.2f})")
    for e, f, g, h in blocked[layer]:
        if a < g + SPACE and e < c + SPACE and b < h + SPACE and f < d + SPACE:
            raise SystemExit(f"asdm.py: {net} runs into a block's {layer} near ({e:.2f}, {f:.2f})")

kit.write(top, OUTPUT)
print(f"asdm.py: area {width * height:.0f} um2")


# Abstract
# The obstructions cover the whole macro on every layer through TopMetal2, so no route of the SoC crosses P,
# the OTA or the bias lines; each pin reaches the edge on Metal4.
lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO asdm", "  CLASS BLOCK ;",
         "  ORIGIN 0 0 ;", "  FOREIGN asdm 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
for net, shapes in ports.items():
    lines += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS[net]} ;", f"    USE {USES.get(net, 'SIGNAL')} ;", "    PORT"]
    for layer, (a, b, c, d) in shapes:
        lines += [f"      LAYER {LEF_LAYERS[layer]} ;", f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;"]
    lines += ["    END", f"  END {net}"]
lines += ["  OBS"]
for layer in LEF_LAYERS.values():
    lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
lines += ["  END", "END asdm", "", "END LIBRARY", ""]
ABSTRACT.write_text("\n".join(lines))
print(f"asdm.py: wrote {ABSTRACT.relative_to(ROOT)}")
