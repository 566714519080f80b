# Oscillator core layout
from pathlib import Path

import gdstk

import kit
from kit import snap

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/core.gds"

# device sizes in um: kind, W, L, fingers, devices in series
SIZES = {
    "mp1s": ("pmos", 4, 1, 2, 1),
    "mn1": ("nmos", 1, 10, 1, 1),
    "mn1c": ("nmos", 0.3, 0.5, 1, 1),
    "mn1s": ("nmos", 4, 10, 1, 4),
    "mp2s": ("pmos", 4, 1, 2, 1),
    "mn2": ("nmos", 0.15, 3, 1, 1),
    "mp3": ("pmos", 2, 0.5, 1, 1),
    "mn3": ("nmos", 0.3, 0.5, 1, 1),
    "mp4": ("pmos", 8, 0.5, 1, 1),
    "mn4": ("nmos", 0.5, 0.5, 1, 1),
    "mp5": ("pmos", 4, 0.5, 1, 1),
    "mn5": ("nmos", 1, 0.5, 1, 1),
    "mp6": ("pmos", 4, 0.5, 1, 1),
    "mn6": ("nmos", 1, 0.5, 1, 1),
    "mpa": ("pmos", 40, 10, 8, 1),
    "mpadum": ("pmos", 15, 10, 3, 1),
    "mpsw": ("pmos", 30, 0.5, 6, 1),
    "mpdw": ("pmos", 30, 0.5, 6, 1),
    "mnsw": ("nmos", 0.3, 1, 1, 2),
    "mndw": ("nmos", 0.3, 1, 1, 2),
    "mnb": ("nmos", 3, 10, 1, 12),
}

# capacitor array: sides in um and units of C1, C2 and C3
UNIT = 4.7
C3_SIDE = 3.5
C1_UNITS = 8
C2_UNITS = 8
C3_UNITS = 1

# bias decoupling sides in um
DECAP_VBP = 14
DECAP_VBN = 10

# nets: gate, even strips (or the first end of a series stack), odd strips (or its last end)
NETS = {
    "mp1s": ("vbp", "vdda", "n1"),
    "mn1": ("p", "m1", "s1n"),
    "mn1c": ("vdda", "n1", "m1"),
    "mn1s": ("vbn", "s1n", "vss"),
    "mp2s": ("vbp", "vdda", "n2"),
    "mn2": ("n1", "n2", "vss"),
    "mp3": ("n2", "n3", "vdda"),
    "mn3": ("n2", "n3", "vss"),
    "mp4": ("n3", "k", "vdda"),
    "mn4": ("n3", "k", "vss"),
    "mp5": ("k", "yb", "vdda"),
    "mn5": ("k", "yb", "vss"),
    "mp6": ("yb", "y", "vdda"),
    "mn6": ("yb", "y", "vss"),
    "mpa": ("vbp", "as", "p"),
    "mpadum": ("vbp", "asb", "asb"),
    "mpsw": ("y", "as", "vdda"),
    "mpdw": ("yb", "asb", "vdda"),
    "mnsw": ("y", "as", "vss"),
    "mndw": ("yb", "asb", "vss"),
    "mnb": ("vbn", "p", "vss"),
}

# placement, left to right: pMOS row above nMOS row; a pair shares one gate line
SLOTS = [
    ("mp1s", None), ("mp2s", None), (None, "mn2"), (None, "mn1c"), (None, "mn1"),
    ("mp3", "mn3"), ("mp4", "mn4"), ("mp5", "mn5"), ("mp6", "mn6"), ("mpsw", "mnsw"), ("mpdw", "mndw"),
    ("mpadum", None), ("mpa", None), (None, "mnb"),
]
PAIRS = [("mp3", "mn3"), ("mp4", "mn4"), ("mp5", "mn5"), ("mp6", "mn6"), ("mpsw", "mnsw"), ("mpdw", "mndw")]
ROW_STACK = ["mn1s"]

# Metal2 tracks of each channel, top first; "" keeps a track free beside p
# INV1's inner nets take the tracks nearest the rows, because a few fF on them, at 2 IREF, add microseconds to INV1.
# A free track keeps k off s1n and m1: k's full swing coupled 2.3 fF into the trip device's source, which
# fought every falling edge of P and doubled INV1's fall delay at slow. n1 and n2 move in opposite
# directions, so no track puts them side by side.
TRACKS = {
    "stack_sd": ["s1n"],
    "stack_gate": ["vbn"],
    "n_sd": ["n1", "n3", "n2", "", "s1n", "m1", "", "k", "yb", "y", "asb", "as", "", "p"],
    "gate": ["vbp", "n2", "n3", "k", "yb", "y", "", "n1", "vdda", "p", "vbn"],
    "p_sd": ["p", "", "as", "asb", "y", "yb", "k", "n3", "n1", "n2"],
}
PORTS = ["p", "y", "yb", "vbp", "vbn", "vdda", "vss"]

DEVICE_GAP = 2.0
COLUMN_PITCH = 1.0
COLUMN_WIDTH = 0.4
UNIT_GAP = 0.6
UNIT_CHANNEL = 4.2
ARRAY_LINES = ["vdda", "p", "vss", "k"]

top = gdstk.Cell("core")


def rect(layer, x0, y0, x1, y1):
    kit.rect(top, layer, x0, y0, x1, y1)


def square(layer, x, y, side):
    kit.square(top, layer, x, y, side)


def via(x, y, lower, upper):
    kit.via(top, x, y, lower, upper)


# Kit cells

wanted = dict(kit.mos_pcell(kind, width, length, fingers) for kind, width, length, fingers, _ in SIZES.values())
for side in {UNIT, C3_SIDE, DECAP_VBP, DECAP_VBN}:
    wanted[f"cmim_{side:g}".replace(".", "p")] = ("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
CELLS = kit.pcells(wanted, "core.py")


# Devices

def device(name):
    """One of the core's devices, or a series stack of one-finger copies, as the shared layout unit."""
    kind, width, length, fingers, series = SIZES[name]
    gate, even, odd = NETS[name]
    sizes = {"w": width, "l": length, "ng": fingers}
    unit = kit.Unit([name] * series, even, odd, {name: (f"sg13_lv_{kind}", [even, gate, odd, None], sizes)})
    unit.bind(CELLS, None, ())
    return unit


# Oscillator

print("core.py: placing the oscillator")
devices = {name: device(name) for name in SIZES}

# place the rows left to right
origin = 10.0
cursor = {"p": origin, "n": origin, "stack": origin}


def gate_centre(device):
    return sum(device.gates()[0][:2]) / 2 - device.x


for upper, lower in SLOTS:
    if upper and lower:
        one, other = devices[upper], devices[lower]
        if (upper, lower) in PAIRS:
            centre = max(cursor["p"] + gate_centre(one), cursor["n"] + gate_centre(other))
            one.x, other.x = centre - gate_centre(one), centre - gate_centre(other)
        else:
            one.x = other.x = max(cursor["p"], cursor["n"])
        cursor["p"] = one.x + one.extent + DEVICE_GAP
        cursor["n"] = other.x + other.extent + DEVICE_GAP
    else:
        row, device = ("p", devices[upper]) if upper else ("n", devices[lower])
        device.x = cursor[row]
        cursor[row] += device.extent + DEVICE_GAP
for name in ROW_STACK:
    devices[name].x = cursor["stack"]
    cursor["stack"] += devices[name].extent + DEVICE_GAP
width = max(cursor.values())

# channels and rails, from the bottom up
channels = {name: kit.Channel(top, name, nets) for name, nets in TRACKS.items()}
rails = {"stack": kit.Rail(top, "vss", False), "n": kit.Rail(top, "vss", False), "p": kit.Rail(top, "vdda", True)}
rows = {"stack": [devices[n] for n in ROW_STACK], "n": [devices[n] for _, n in SLOTS if n], "p": [devices[n] for n, _ in SLOTS if n]}

rails["stack"].y = 0.0
channels["stack_sd"].bottom = 0.4
y = channels["stack_sd"].bottom + channels["stack_sd"].height + 0.4
top_edge = y + max(d.active_high - d.active_low for d in rows["stack"])
for device in rows["stack"]:
    device.place(top, device.x, top_edge - device.active_high)
channels["stack_gate"].bottom = top_edge + 0.7
rails["n"].y = snap(channels["stack_gate"].bottom + channels["stack_gate"].height + 0.7)
channels["n_sd"].bottom = rails["n"].y + 0.4
y = channels["n_sd"].bottom + channels["n_sd"].height + 0.4
top_edge = y + max(d.active_high - d.active_low for d in rows["n"])
for device in rows["n"]:
    device.place(top, device.x, top_edge - device.active_high)
channels["gate"].bottom = top_edge + 0.7
bottom_edge = channels["gate"].bottom + channels["gate"].height + 0.7
for device in rows["p"]:
    device.place(top, device.x, bottom_edge - device.active_low)
channels["p_sd"].bottom = bottom_edge + max(d.active_high - d.active_low for d in rows["p"]) + 0.4
rails["p"].y = snap(channels["p_sd"].bottom + channels["p_sd"].height + 0.5)

# gates and strips
for device in rows["stack"]:
    kit.gate_line(top, device, channels["stack_gate"], True)
    kit.strip_lines(top, device, channels["stack_sd"], rails["stack"], False)
for device in rows["n"]:
    kit.gate_line(top, device, channels["gate"], True)
    kit.strip_lines(top, device, channels["n_sd"], rails["n"], False)
for device in rows["p"]:
    kit.gate_line(top, device, channels["gate"], False)
    kit.strip_lines(top, device, channels["p_sd"], rails["p"], True)

# wells and taps
right = width + 1.0
for rail in rails.values():
    rail.draw(1.0, right)
rect("nwell", 0.5, bottom_edge - 1.0, right + 0.5, rails["p"].y + 0.8)


# Capacitor array

def centroid_plan(first, second, third):
    """Rows of names ('c1', 'c2', 'c3', 'dummy') in a common-centroid grid with a ring of dummies."""
    total = first + second + third
    shapes = [(height * width, width - height, height, width) for height in range(1, total + 1) for width in range(height, height + 3)
              if height * width >= total and (third % 2 == 0 or height % 2 and width % 2)]
    _, _, height, width = min(shapes)
    places = [(r, c) for r in range(height) for c in range(width)]

    def distance(place):
        dr, dc = place[0] - (height - 1) / 2, place[1] - (width - 1) / 2
        return (round(dr * dr + dc * dc, 6), place)

    pairs, seen = [], set()
    for place in sorted(places, key=distance):
        mirror = (height - 1 - place[0], width - 1 - place[1])
        if place not in seen:
            seen |= {place, mirror}
            pairs.append([place] if mirror == place else [place, mirror])
    plan = {}
    centre = [pair for pair in pairs if len(pair) == 1]
    pairs = [pair for pair in pairs if len(pair) == 2]
    if third % 2:
        plan[centre.pop()[0]] = "c3"
    for _ in range(third // 2):
        for place in pairs.pop(0):
            plan[place] = "c3"
    # alternate C1 and C2 pairs as A B B A outward
    counts, turn = {"c1": first // 2, "c2": second // 2}, 0
    while counts["c1"] or counts["c2"]:
        name = ["c1", "c2", "c2", "c1"][turn % 4]
        turn += 1
        if counts[name]:
            counts[name] -= 1
            for place in pairs.pop(0):
                plan[place] = name
    if first % 2 or second % 2:
        pair = pairs.pop(0)
        plan[pair[0]], plan[pair[1]] = "c1", "c2"
    grid = [["dummy"] * (width + 2) for _ in range(height + 2)]
    for (r, c), name in plan.items():
        grid[r + 1][c + 1] = name
    return grid


PLATES = {"c1": ("vdda", "p"), "c2": ("p", "vss"), "c3": ("k", "p"), "dummy": ("vss", "vss")}


def mim_unit(cell, x, y, side, top_x, top_y, bottom_x, bottom_low):
    """A cap_cmim with its Metal5 plate's lower left at (x, y); its top plate drops through TopVia1 at (top_x, top_y)."""
    top.add(gdstk.Reference(cell, (snap(x + 0.6), snap(y + 0.6))))
    rect("topmetal1", top_x - 0.82, top_y - 0.63, top_x + 0.82, y + 0.6 + side / 2)
    via(top_x, top_y, 5, 6)
    rect("metal5", bottom_x - 0.5, bottom_low, bottom_x + 0.5, y)


print("core.py: placing the capacitor array")
plan = centroid_plan(C1_UNITS, C2_UNITS, C3_UNITS)
sides = {name: C3_SIDE if name == "c3" else UNIT for name in PLATES}
plate = max(sides.values()) + 1.2
pitch_x, pitch_y = plate + UNIT_GAP, plate + UNIT_CHANNEL
spine = {net: snap(2.0 + 1.5 * index) for index, net in enumerate(["k", "vss", "p", "vdda"])}
array_x = origin
array_y = snap(rails["p"].y + 3.0)
lines = []
for r, names in enumerate(plan):
    y0 = array_y + r * pitch_y
    plate_y = y0 + UNIT_CHANNEL
    line_y = {net: snap(plate_y - 0.7 - 1.0 * index) for index, net in enumerate(ARRAY_LINES)}

    # run each line only as far as the last unit that needs it
    reach = {}
    for c, name in enumerate(names):
        for net in PLATES[name]:
            reach[net] = array_x + c * pitch_x + 2.5
    for net, end in reach.items():
        rect("metal4", spine[net] - 0.3, line_y[net] - 0.15, end, line_y[net] + 0.15)
        lines.append((net, line_y[net]))

    # each plate drops straight onto its own line
    for c, name in enumerate(names):
        offset = snap((plate - 1.2 - sides[name]) / 2)
        x0, y0 = array_x + c * pitch_x + offset, plate_y + offset
        top_net, bottom_net = PLATES[name]
        top_x, top_y = x0 + 1.88, y0 - 0.52
        cell = CELLS[f"cmim_{sides[name]:g}".replace(".", "p")]
        mim_unit(cell, x0, y0, sides[name], top_x, top_y, x0 + 0.5, line_y[bottom_net] - 0.25)
        rect("metal5", top_x - 0.31, line_y[top_net] - 0.25, top_x + 0.31, top_y)
        via(top_x, line_y[top_net], 4, 5)
        via(x0 + 0.5, line_y[bottom_net], 4, 5)
array_top = array_y + len(plan) * pitch_y
array_right = array_x + len(plan[0]) * pitch_x


# Decoupling capacitors

def decap(side, x, y, top_net, bottom_net):
    """A decap whose plates drop onto Metal3 columns below its lower edge."""
    cell = CELLS[f"cmim_{side:g}".replace(".", "p")]
    plate_side = side + 1.2
    top_x, top_y = x + 1.88, y - 0.52
    mim_unit(cell, x, y, side, top_x, top_y, x + plate_side - 1.0, y - 1.6)
    via(top_x, top_y, 3, 5)
    via(x + plate_side - 1.0, y - 1.2, 3, 5)
    return {top_net: (top_x, top_y), bottom_net: (x + plate_side - 1.0, y - 1.2)}


print("core.py: placing the decaps")
decap_y = snap(rails["p"].y + 4.5)
ends = {}
decap_x = snap(array_right + 3.0)
for net, (x, yy) in decap(DECAP_VBP, decap_x, decap_y, "vbp", "vdda").items():
    ends.setdefault(net, []).append((x, yy))
decap_x = snap(decap_x + DECAP_VBP + 1.2 + 3.0)
for net, (x, yy) in decap(DECAP_VBN, decap_x, decap_y, "vbn", "vss").items():
    ends.setdefault(net, []).append((x, yy))


# Metal3 columns

print("core.py: wiring the columns")
levels = {}
for channel in channels.values():
    for net, points in channel.points.items():
        if points:
            levels.setdefault(net, []).append(("track", channel, channel.track(net)))
for rail in rails.values():
    levels.setdefault(rail.net, []).append(("rail", rail, rail.y))

columns = []
for net, found in levels.items():
    wanted = len(found) > 1 or net in spine or net in ends or net in PORTS
    if not wanted:
        continue
    if net in spine:
        columns.append((net, spine[net], array_top))
    users = [x for kind, where, _ in found for x in (where.points if kind == "rail" else where.points[net])]
    for x, yy in ends.get(net, []):
        columns.append((net, x, yy))
    if net not in spine and net not in ends:
        columns.append((net, snap(sum(users) / len(users)), None))

# move the free columns apart, keeping each near its users
fixed = [x for net, x, end in columns if end is not None]
free = sorted((x, net) for net, x, end in columns if end is None)
taken = list(fixed)
placed = []
for x, net in free:
    while any(abs(x - other) < COLUMN_PITCH for other in taken):
        x = snap(x + COLUMN_PITCH / 2)
    taken.append(x)
    placed.append((net, x, None))
columns = [c for c in columns if c[2] is not None] + placed
labelled = set()

for net, x, end in columns:
    found = levels[net]
    ys = [yy for _, _, yy in found] + ([end] if end is not None else [])
    rect("metal3", x - COLUMN_WIDTH / 2, min(ys) - 0.2, x + COLUMN_WIDTH / 2, max(ys) + 0.2)
    for kind, where, yy in found:
        if kind == "rail":
            via(x, yy, 1, 3)
        else:
            where.points[net].append(x)
            via(x, yy, 2, 3)
    if x == spine.get(net):
        for line_net, yy in lines:
            if line_net == net:
                via(x, yy, 3, 4)
    if net in PORTS and net not in labelled:
        labelled.add(net)
        yy = (min(ys) + max(ys)) / 2
        kit.pin(top, net, "metal3", x - COLUMN_WIDTH / 2, yy - 0.5, x + COLUMN_WIDTH / 2, yy + 0.5)

for channel in channels.values():
    channel.draw()

missing = set(PORTS) - {label.text for label in top.labels}
if missing:
    raise SystemExit(f"core.py: no label for {sorted(missing)}")

kit.write(top, OUTPUT)
