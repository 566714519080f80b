# Bias mirror layout
from pathlib import Path

import gdstk

import kit
from kit import boxes, snap

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/biasmirror.gds"
DEVICES = kit.subckt(ROOT / "ip/biasmirror.spice", "biasmirror")

# diode (A) and vbn copy (B) fingers, left to right, common centroid
PATTERN = "BABBABBABBAB"
LEGS = {"A": ("xmp0", "sp0", "iref"), "B": ("xmp1", "sp1", "vbn")}

DEVICE_GAP = 0.5
TRACK_PITCH = 0.65
TRACK_WIDTH = 0.4
COLUMN_WIDTH = 0.5
PIN_LENGTH = 2.5
STRAP_WIDTH = 2.0
STACK_X = 5.0

top = gdstk.Cell("biasmirror")
wiring = kit.Wiring(top)
rect, via = wiring.rect, wiring.via


def line(layer, x, y0, y1, width, net):
    rect(layer, x - width / 2, y0, x + width / 2, y1, net)


def hline(layer, y, x0, x1, width, net):
    rect(layer, x0, y - width / 2, x1, y + width / 2, net)


# Kit cells

def kind(name):
    return DEVICES[name][0].split("_")[-1]


def size(name):
    return DEVICES[name][2]


unit = size("xmp0")["w"] / size("xmp0")["ng"]
assert unit == size("xmp1")["w"] / size("xmp1")["ng"]
assert PATTERN.count("A") == size("xmp0")["ng"] and PATTERN.count("B") == size("xmp1")["ng"]
switch_unit = size("xmp0s")["w"] / size("xmp0s")["ng"]
stack_a = sorted((n for n in DEVICES if n.startswith("xmn0a")), key=lambda n: int(n[5:]))
stack_b = sorted((n for n in DEVICES if n.startswith("xmn0b")), key=lambda n: int(n[5:]))
tie = ["xmvbptie", "xmvbptie2"]

variants = {
    "finger": ("pmos", unit, size("xmp0")["l"], 1),
    "xmp0s": ("pmos", size("xmp0s")["w"], size("xmp0s")["l"], size("xmp0s")["ng"]),
    "xmp1s": ("pmos", size("xmp1s")["w"], size("xmp1s")["l"], round(size("xmp1s")["w"] / switch_unit)),
    "stack": ("nmos", size(stack_a[0])["w"], size(stack_a[0])["l"], 1),
    "tie": ("nmos", size(tie[0])["w"], size(tie[0])["l"], 1),
}
for name in ["xmkc", "xmksp", "xmktp", "xmksn", "xmktn", "xmk", "xmkarm"]:
    variants[name] = (kind(name), size(name)["w"], size(name)["l"], 1)
wanted = {kit.mos_name(*value): kit.mos_pcell(*value)[1] for value in variants.values()}
cap_side = size("xcx")["w"]
wanted["cap"] = ("cmim", {"w": f"{cap_side:g}u", "l": f"{size('xcx')['l']:g}u"})
wanted["resistor"] = ("rhigh", {"w": f"{size('xr0')['w']:g}u", "l": f"{size('xr0')['l']:g}u", "b": 0})
CELLS = kit.pcells(wanted, "biasmirror.py")


class Device:
    """A PCell, or copies of it sharing end diffusions, placed with its activ's lower left at (x, y)."""

    def __init__(self, variant, series=1):
        self.cell = CELLS[kit.mos_name(*variants[variant])]
        self.series = series
        strips = [((box[0] + box[2]) / 2, box[1], box[3]) for box in boxes(self.cell, "metal1")]
        self.step = strips[-1][0] - strips[0][0]
        self.local_strips = strips
        active = boxes(self.cell, "activ")
        self.width = max(box[2] for box in active) + self.step * (series - 1)
        self.height = max(box[3] for box in active)
        poly = boxes(self.cell, "poly")
        self.gate_low, self.gate_high = min(b[1] for b in poly), max(b[3] for b in poly)
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        for copy in range(self.series):
            top.add(gdstk.Reference(self.cell, (self.x + copy * self.step, self.y)))
        return self

    def strips(self):
        """(x, bottom, top) of every strip, left to right."""
        found = [(x + copy * self.step, low, high) for copy in range(self.series) for x, low, high in self.local_strips]
        found = sorted({round(x, 3): (x, low, high) for x, low, high in found}.values())
        return [(self.x + x, self.y + low, self.y + high) for x, low, high in found]

    def gates(self):
        fingers = boxes(self.cell, "poly")
        return [(self.x + b[0] + copy * self.step, self.x + b[2] + copy * self.step) for copy in range(self.series) for b in fingers]

    def bar(self, upward, reach=()):
        """Poly across every gate end on one side, widened to the x positions in reach; returns its centre y."""
        gates = self.gates()
        left = min([g[0] for g in gates] + [x - 0.2 for x in reach])
        right = max([g[1] for g in gates] + [x + 0.2 for x in reach])
        if upward:
            low = self.y + self.gate_high
            rect("poly", left, low, right, low + 0.4)
            return snap(low + 0.2)
        high = self.y + self.gate_low
        rect("poly", left, high - 0.4, right, high)
        return snap(high - 0.2)

    def gate_centre(self):
        gate = self.gates()[0]
        return snap((gate[0] + gate[1]) / 2)


class Channel:
    """Horizontal Metal2 tracks, packed into rows by extent, reached by Metal1 from above and below."""

    def __init__(self, order):
        self.order = order
        self.points = {net: [] for net in order}
        self.stubs = []
        self.rows = {}
        self.bottom = 0.0

    def add(self, net, x, start, width=0.16):
        """A stub from start to the track; start may be set later, before draw."""
        self.points[net].append(x)
        stub = [net, x, start, width]
        self.stubs.append(stub)
        return stub

    def pack(self):
        rows = []
        for net in self.order:
            low, high = min(self.points[net]) - 0.5, max(self.points[net]) + 0.5
            for index, taken in enumerate(rows):
                if all(high + 1.0 < a or b + 1.0 < low for a, b in taken):
                    taken.append((low, high))
                    self.rows[net] = index
                    break
            else:
                rows.append([(low, high)])
                self.rows[net] = len(rows) - 1
        self.count = len(rows)

    @property
    def height(self):
        return TRACK_PITCH * (self.count + 1)

    def track(self, net):
        return snap(self.bottom + TRACK_PITCH * (self.count - self.rows[net]))

    def draw(self):
        for net, x, start, width in self.stubs:
            end = self.track(net)
            line("metal1", x, min(start, end), max(start, end), width, net)
            via(x, end, 1, 2, net)
        for net, points in self.points.items():
            hline("metal2", self.track(net), min(points) - 0.3, max(points) + 0.3, TRACK_WIDTH, net)


class Rail:
    """A tap strip under Metal1."""

    def __init__(self, net, well, y):
        self.net, self.well, self.y = net, well, y

    def draw(self, left, right):
        rect("activ", left, self.y - 0.25, right, self.y + 0.25)
        if not self.well:
            rect("psd", left - 0.18, self.y - 0.43, right + 0.18, self.y + 0.43)
        for index in range(int((right - left - 0.4) / 0.5) + 1):
            kit.square(top, "cont", left + 0.2 + 0.5 * index, self.y, 0.16)
        rect("metal1", left, self.y - 0.2, right, self.y + 0.2, self.net)


print("biasmirror.py: placing the devices")
channel = Channel(["sp0", "sp1", "iref", "vbn", "vss", "x", "s", "t", "vdda"])

# vbn stacks, mirrored about the group centre
stack_y = 2.2
lower = Device("stack", len(stack_b)).place(STACK_X, stack_y)
upper_y = stack_y + lower.gate_high + 0.4 - lower.gate_low
upper = Device("stack", len(stack_a)).place(STACK_X, upper_y)
stack_right = STACK_X + upper.width

# kick's nMOS row
kick_y = 3.0
xmk = Device("xmk")
tie_stack = Device("tie", len(tie))
arm = Device("xmkarm")
xmktn = Device("xmktn")
xmksn = Device("xmksn")

# pMOS row: dummies around the legs, then the switches and the kick's pMOS
row = []
cursor = 1.0
for label in "D" + PATTERN + "D":
    row.append((label, Device("finger")))
for name in ["xmp0s", "xmp1s", "xmkc", "xmksp", "xmktp"]:
    row.append((name, Device(name)))
positions = []
for label, device in row:
    gap = DEVICE_GAP if label in "ABD" else 0.6
    positions.append(cursor)
    cursor += device.width + gap
vss_column = snap(cursor + 0.6)
width = snap(vss_column + 0.6)

# centre the joint of xmk and the tie under xmkc's gate, where the kick's vbp column comes down
xmkc = row[-3][1]
xmkc.x = positions[-3]
xmkc_gate = junction = xmkc.gate_centre()
xmk_x = snap(junction - (xmk.local_strips[-1][0] + xmk.width + DEVICE_GAP + tie_stack.local_strips[0][0]) / 2)
xmk.place(xmk_x, kick_y)
tie_stack.place(xmk_x + xmk.width + DEVICE_GAP, kick_y)
arm.place(tie_stack.x + tie_stack.width + 1.0, kick_y)
xmktn.place(xmk_x - 0.6 - xmktn.width, kick_y)
xmksn.place(xmktn.x - 0.6 - xmksn.width, kick_y)

# MIM of the kick, left of its nMOS row
cap_x = snap(xmksn.x - 2.0 - cap_side - 1.2)
cap_y = 0.3

print("biasmirror.py: wiring the stacks")
bar_y = lower.bar(True, [lower.strips()[0][0], lower.strips()[-1][0]])
left_end, right_end = upper.strips()[0][0], upper.strips()[-1][0]
for x in (left_end, right_end):
    via(x, bar_y, 0, 1, "vbn")
# upper strip: vbn at the left, vss at the right; lower strip the other way round
line("metal1", left_end, bar_y, upper.y + 0.5, 0.16, "vbn")
channel.add("vbn", left_end, upper.y + upper.height)
line("metal1", right_end, lower.y + lower.height - 0.5, bar_y, 0.16, "vbn")
line("metal1", left_end, 1.0, lower.y + 0.5, 0.16, "vss")
vss_jog = snap(stack_right + 1.2)
via(right_end, upper.y + upper.height / 2, 1, 2, "vss")
hline("metal2", upper.y + upper.height / 2, right_end, vss_jog + 0.2, 0.4, "vss")
line("metal2", vss_jog, 1.0, upper.y + upper.height / 2 + 0.2, 0.4, "vss")
via(vss_jog, 1.0, 1, 2, "vss")

print("biasmirror.py: wiring the kick")
# small nMOS: (device, left strip, right strip, gate), "down" is the vss rail
for device, left, right, gate in [(xmksn, "vss", "s", "x"), (xmktn, "vss", "t", "s"), (xmk, "t", None, "s")]:
    strips = device.strips()
    for (x, low, high), net in zip([strips[0], strips[-1]], [left, right]):
        if net == "vss":
            line("metal1", x, 1.0, low + 0.1, 0.16, "vss")
        elif net:
            channel.add(net, x, high)
    centre = device.gate_centre()
    y = device.bar(True)
    via(centre, y, 0, 1, gate)
    channel.add(gate, centre, y, 0.26)

# vbp joint of xmk and the tie
tie_strips = tie_stack.strips()
rect("metal1", xmk.strips()[-1][0] - 0.08, kick_y - 0.005, tie_strips[0][0] + 0.08, kick_y + 0.305, "vbp")
via(junction, kick_y + 0.15, 1, 3, "vbp")
line("metal1", tie_strips[-1][0], 1.0, kick_y + 0.1, 0.16, "vss")
line("metal1", tie_strips[1][0], kick_y - 0.45, kick_y + 0.1, 0.16, "vbp_tie")

# enb on one poly bar over the tie and the arm
arm_strips = arm.strips()
enb_x = snap((tie_strips[-1][0] + arm_strips[0][0]) / 2)
gates = tie_stack.gates() + arm.gates()
enb_y = snap(kick_y + tie_stack.gate_high + 0.2)
rect("poly", min(g[0] for g in gates), enb_y - 0.2, max(g[1] for g in gates), enb_y + 0.2)
via(enb_x, enb_y, 0, 3, "enb")
channel.add("x", arm_strips[0][0], arm_strips[0][2])
channel.add("vdda", arm_strips[-1][0], arm_strips[-1][2])

print("biasmirror.py: wiring the pMOS row")
# the row sits above the channel, so its stubs start once the tracks are packed
row_stubs = []
for (label, device), x in zip(row, positions):
    device.x = snap(x)
    strips = device.strips()
    if label in "AB":
        _, source, drain = LEGS[label]
        row_stubs += [channel.add(source, strips[0][0], None), channel.add(drain, strips[-1][0], None)]
    elif label in ("xmp0s", "xmp1s"):
        drain = "sp0" if label == "xmp0s" else "sp1"
        row_stubs += [channel.add(drain, strip[0], None) for strip in strips[1::2]]
        row_stubs.append(channel.add("vss", snap(strips[0][0] - 0.45), None))
    elif label == "xmkc":
        row_stubs.append(channel.add("x", strips[-1][0], None))
    elif label == "xmksp":
        row_stubs += [channel.add("s", strips[-1][0], None), channel.add("x", device.gate_centre(), None, 0.26)]
    elif label == "xmktp":
        row_stubs += [channel.add("t", strips[-1][0], None), channel.add("s", device.gate_centre(), None, 0.26),
                      channel.add("vdda", strips[0][0], None)]

# columns that land on tracks
iref_column = 3.4
vbn_column = snap(positions[len(PATTERN) // 2 + 1] - DEVICE_GAP / 2)
cap_drop = snap(cap_x + 1.88)
channel.points["iref"].append(iref_column)
channel.points["vbn"].append(vbn_column)
channel.points["vss"].append(vss_column)
channel.points["x"].append(cap_drop)
channel.pack()

channel.bottom = snap(upper.y + upper.height + 0.5)
row_y = snap(channel.bottom + channel.height + 0.5)
pending = [(label, device.place(x, row_y), x) for (label, device), x in zip(row, positions)]
row_top = row_y + row[1][1].height
for stub in row_stubs:
    stub[2] = row_y if stub[0] != "vss" and stub[3] < 0.2 else row_y - 0.38

# gate bars under the switches and the kick's inverters
# The switches take their contact beside the left strip, because one in the middle would crowd the drain's via.
for label, device, x in pending:
    if label in ("xmp0s", "xmp1s"):
        contact = snap(device.strips()[0][0] - 0.45)
        via(contact, device.bar(False, [contact]), 0, 1, "vss")
    elif label in ("xmksp", "xmktp"):
        via(device.gate_centre(), device.bar(False), 0, 1, "x" if label == "xmksp" else "s")

# one pSD over the row, because the kit cells' own are too close together
rect("psd", positions[0] - 0.18, row_y - 0.3, positions[-1] + row[-1][1].width + 0.18, row_top + 0.3)

# vdda rail and what goes up to it
rail = Rail("vdda", True, snap(row_top + 1.4))
height = snap(rail.y + 1.0)
for label, device, x in pending:
    strips = device.strips()
    if label == "D":
        for sx, low, high in strips:
            line("metal1", sx, high - 0.1, rail.y, 0.16, "vdda")
        y = device.bar(True)
        via(device.gate_centre(), y, 0, 1, "vdda")
        line("metal1", device.gate_centre(), y, rail.y, 0.26, "vdda")
    elif label in ("xmp0s", "xmp1s"):
        for index, (sx, low, high) in enumerate(strips):
            if index % 2 == 0:
                line("metal1", sx, high - 0.1, rail.y, 0.16, "vdda")
    elif label in ("xmkc", "xmksp", "xmktp"):
        line("metal1", strips[0][0], strips[0][2] - 0.1, rail.y, 0.16, "vdda")

# vbp bar over the legs, with Metal1 along it
fingers = [device for label, device, _ in pending if label in "AB"]
gates = [g for device in fingers for g in device.gates()]
vbp_left, vbp_right = min(g[0] for g in gates), max(g[1] for g in gates)
vbp_y = snap(row_top + fingers[0].gate_high - fingers[0].height + 0.2)
rect("poly", vbp_left, vbp_y - 0.25, vbp_right, vbp_y + 0.25)
rect("metal1", vbp_left, vbp_y - 0.15, vbp_right, vbp_y + 0.15, "vbp")
count = int((vbp_right - vbp_left - 0.4) / 2.0) + 1
for index in range(count):
    kit.square(top, "cont", vbp_left + 0.2 + (vbp_right - vbp_left - 0.4) * index / max(count - 1, 1), vbp_y, 0.16)

# vbp to the left column and to xmkc's gate
vbp_column = 0.9
via(vbp_left + 0.2, vbp_y, 1, 2, "vbp")
hline("metal2", vbp_y, vbp_column, vbp_left + 0.2, 0.4, "vbp")
via(vbp_column, vbp_y, 2, 3, "vbp")
via(vbp_right - 0.2, vbp_y, 1, 2, "vbp")
hline("metal2", vbp_y, vbp_right - 0.2, xmkc_gate + 0.2, 0.4, "vbp")
xmkc_y = xmkc.bar(True)
via(xmkc_gate, xmkc_y, 0, 3, "vbp")
line("metal2", xmkc_gate, xmkc_y, vbp_y + 0.2, 0.4, "vbp")
line("metal3", junction, kick_y + 0.15, xmkc_y, COLUMN_WIDTH, "vbp")

print("biasmirror.py: the isolation resistor")
resistor = CELLS["resistor"]
resistor_x, resistor_y = 1.6, 3.0
top.add(gdstk.Reference(resistor, (resistor_x, resistor_y)))
heads = sorted(boxes(resistor, "metal1"), key=lambda b: b[1])
low_head, high_head = heads[0], heads[-1]
head_y = snap(resistor_y + (low_head[1] + low_head[3]) / 2)
rect("metal1", resistor_x + low_head[0], resistor_y + low_head[1], iref_column, resistor_y + low_head[3], "iref")
via(iref_column, head_y, 1, 3, "iref")
head_y = snap(resistor_y + (high_head[1] + high_head[3]) / 2)
rect("metal1", vbp_column, resistor_y + high_head[1], resistor_x + high_head[2], resistor_y + high_head[3], "vbp")
via(vbp_column, head_y, 1, 3, "vbp")
line("metal3", vbp_column, head_y, height, COLUMN_WIDTH, "vbp")

print("biasmirror.py: the kick capacitor")
cap_cell = CELLS["cap"]
plate = cap_side + 1.2
top.add(gdstk.Reference(cap_cell, (cap_x + 0.6, cap_y + 0.6)))
pad_y = snap(cap_y + plate + 0.52)
rect("topmetal1", cap_drop - 0.82, cap_y + 0.6 + cap_side / 2, cap_drop + 0.82, pad_y + 0.63)
kit.via(top, cap_drop, pad_y, 5, 6)
via(cap_drop, pad_y, 3, 5, "x")
rect("metal5", cap_x - 1.2, 0.7, cap_x, 1.3)
via(cap_x - 0.7, 1.0, 3, 5, "vss")

print("biasmirror.py: tracks, columns and straps")
channel.draw()
line("metal3", iref_column, 0.0, channel.track("iref"), COLUMN_WIDTH, "iref")
via(iref_column, channel.track("iref"), 2, 3, "iref")
line("metal3", vbn_column, channel.track("vbn"), height, COLUMN_WIDTH, "vbn")
via(vbn_column, channel.track("vbn"), 2, 3, "vbn")
line("metal3", vss_column, 0.0, channel.track("vss"), COLUMN_WIDTH, "vss")
via(vss_column, channel.track("vss"), 2, 3, "vss")
line("metal3", cap_drop, channel.track("x"), pad_y, COLUMN_WIDTH, "x")
via(cap_drop, channel.track("x"), 2, 3, "x")
line("metal3", enb_x, enb_y, height, COLUMN_WIDTH, "enb")

# taps and wells
ground = Rail("vss", False, 1.0)
ground.draw(0.6, width - 0.6)
rail.draw(0.8, width - 1.4)
rect("nwell", 0.4, row_y - 0.8, width - 1.0, rail.y + 0.7)

# supply straps, broken where a pin reaches the edge
gaps = {"vdda": [vbp_column, vbn_column, enb_x], "vss": [iref_column]}
for net, y0, y1, rail_y, left, right in [("vdda", height - STRAP_WIDTH, height, rail.y, 0.8, width - 1.4),
                                          ("vss", 0.0, STRAP_WIDTH, ground.y, 0.6, width - 0.6)]:
    edges = [left] + [e for x in sorted(gaps[net]) for e in (x - 1.0, x + 1.0)] + [right]
    for start, end in zip(edges[::2], edges[1::2]):
        if end - start < 2.0:
            continue
        rect("metal3", start, y0, end, y1, net)
        kit.pin(top, net, "metal3", start, y0, end, y1)
        for index in range(int((end - start - 0.6) / 3.0) + 1):
            x = snap(start + 0.3 + 3.0 * index)
            if all(abs(x - other) > 0.8 for other in (vss_jog, cap_x - 0.7)):
                via(x, rail_y, 1, 3, net)

# signal pins
for net, x, y0, y1 in [("vbp", vbp_column, height - PIN_LENGTH, height), ("vbn", vbn_column, height - PIN_LENGTH, height),
                       ("enb", enb_x, height - PIN_LENGTH, height), ("iref", iref_column, 0.0, PIN_LENGTH)]:
    kit.pin(top, net, "metal3", x - COLUMN_WIDTH / 2, y0, x + COLUMN_WIDTH / 2, y1)
rect("prboundary", 0.0, 0.0, width, height)


# Checks

wiring.check()
missing = {"iref", "vbp", "vbn", "enb", "vdda", "vss"} - {label.text for label in top.labels}
if missing:
    raise SystemExit(f"biasmirror.py: no label for {sorted(missing)}")

kit.write(top, OUTPUT)
