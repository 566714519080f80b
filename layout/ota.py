# OTA layout
from pathlib import Path

import gdstk

import kit
from kit import boxes, snap

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/ota.gds"
NETLIST = kit.subckt(ROOT / "ip/ota.spice", "ota")

SUPPLIES = ("vdda", "vss")
TRACK_PITCH = 0.65
TRACK_WIDTH = 0.4
COLUMN_PITCH = 1.0
COLUMN_WIDTH = 0.4
WELL_MARGIN = 1.0
ISLAND_GAP = 0.7
STRAP = 2.5
EDGE = 2.8

top = gdstk.Cell("ota")
wiring = kit.Wiring(top)
rect, via = wiring.rect, wiring.via


# Finger cells

def finger_size(name):
    model, _, parameters = NETLIST[name]
    kind = "pmos" if "pmos" in model else "nmos"
    return kind, round(parameters["w"] / parameters["ng"], 2), parameters["l"]


MOS = [name for name, (model, _, _) in NETLIST.items() if "mos" in model]
CAP = next(name for name, (model, _, _) in NETLIST.items() if model == "cap_cmim")
CAP_SIDE = NETLIST[CAP][2]["w"]
wanted = dict(kit.mos_pcell(*finger_size(name), 1) for name in MOS)
wanted["cmim"] = ("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{NETLIST[CAP][2]['l']:g}u"})
CELLS = kit.pcells(wanted, "ota.py")


class Finger:
    """One finger of an instance, or a dummy whose every terminal is one net."""

    def __init__(self, name, size_of=None, net=None):
        self.name = name
        self.size = finger_size(size_of or name)
        self.cell = CELLS[kit.mos_name(*self.size, 1)]
        if net:
            self.gate, self.ends, self.bulk = net, (net, net), net
        else:
            drain, gate, source, bulk = NETLIST[name][1]
            self.gate, self.ends, self.bulk = gate, (source, drain), bulk
        strips = boxes(self.cell, "metal1")
        self.step = strips[-1][0] - strips[0][0]
        self.strip_x = ((strips[0][0] + strips[0][2]) / 2, (strips[-1][0] + strips[-1][2]) / 2)
        self.strip_y = (strips[0][1], strips[0][3])
        active = boxes(self.cell, "activ")
        self.active = (min(b[0] for b in active), min(b[1] for b in active), max(b[2] for b in active), max(b[3] for b in active))
        self.poly = boxes(self.cell, "poly")[0]
        self.x = 0.0
        self.left = self.right = None


def dummy(size_of, net):
    return ("dummy", size_of, net)


def gap(width):
    return ("gap", width)


def stack(prefix, first, last):
    step = 1 if last >= first else -1
    return [f"{prefix}{index}" for index in range(first, last + step, step)]


# Rows

class Row:
    """Fingers in a line, abutted where neighbours share a strip net; strips reach the sd side, gates the gate side."""

    def __init__(self, items, sd="up", gate=None):
        self.sd = sd
        self.gate_side = gate or sd
        self.y = 0.0
        fingers = []
        for item in items:
            if isinstance(item, tuple) and item[0] == "gap":
                fingers.append(item)
            elif isinstance(item, tuple):
                fingers.append(Finger("dummy", item[1], item[2]))
            else:
                fingers.append(Finger(item))
        x, current, previous = 0.0, None, None
        self.islands, island = [], []
        for index, finger in enumerate(fingers):
            if isinstance(finger, tuple):
                if previous:
                    x = previous.x + previous.active[2] + finger[1]
                previous = current = None
                continue
            if previous is not None and previous.cell is finger.cell and current in finger.ends:
                finger.x = previous.x + previous.step
                finger.left = current
            else:
                if previous is not None:
                    x = previous.x + previous.active[2] + ISLAND_GAP
                finger.x = snap(x)
                following = fingers[index + 1] if index + 1 < len(fingers) else None
                source, drain = finger.ends
                finger.left = source
                if isinstance(following, Finger) and following.cell is finger.cell and source in following.ends and drain not in following.ends:
                    finger.left = drain
                if island:
                    self.islands.append(island)
                island = []
            finger.right = finger.ends[1] if finger.left == finger.ends[0] else finger.ends[0]
            current = finger.right
            island.append(finger)
            previous = finger
        self.islands.append(island)
        self.fingers = [f for f in fingers if isinstance(f, Finger)]
        self.x0 = min(f.x + f.active[0] for f in self.fingers)
        self.x1 = max(f.x + f.active[2] for f in self.fingers)
        self.poly_low = min(f.poly[1] for f in self.fingers)
        self.poly_high = max(f.poly[3] for f in self.fingers)

    def shift(self, dx):
        for finger in self.fingers:
            finger.x = snap(finger.x + dx)
        self.x0 += dx
        self.x1 += dx

    def low(self):
        """Lower face, relative to the row's origin."""
        return self.poly_low - (0.4 if self.gate_side == "down" else 0.0)

    def high(self):
        return self.poly_high + (0.4 if self.gate_side == "up" else 0.0)

    def terminals(self, side):
        """(x, offset from the row's origin, net, kind) of the strips and gate contacts that face one side."""
        found = []
        if self.sd == side:
            for island in self.islands:
                first = island[0]
                y = first.strip_y[1] if side == "up" else first.strip_y[0]
                found.append((first.x + first.strip_x[0], y, first.left, "sd"))
                found += [(f.x + f.strip_x[1], y, f.right, "sd") for f in island]
        if self.gate_side == side:
            for finger in self.fingers:
                x0, y0, x1, y1 = finger.poly
                y = y1 + 0.2 if side == "up" else y0 - 0.2
                found.append((snap(finger.x + (x0 + x1) / 2), y, finger.gate, "gate"))
        return found

    def draw(self):
        for finger in self.fingers:
            top.add(gdstk.Reference(finger.cell, (snap(finger.x), snap(self.y))))
            x0, y0, x1, y1 = finger.poly
            centre = snap(finger.x + (x0 + x1) / 2)
            half = max((x1 - x0) / 2, 0.15)
            if self.gate_side == "up":
                rect("poly", centre - half, self.y + y1, centre + half, self.y + y1 + 0.4)
                via(centre, self.y + y1 + 0.2, 0, 1, finger.gate)
            else:
                rect("poly", centre - half, self.y + y0 - 0.4, centre + half, self.y + y0)
                via(centre, self.y + y0 - 0.2, 0, 1, finger.gate)
        for island in self.islands:
            first = island[0]
            strips = [(first.x + first.strip_x[0], first.left)] + [(f.x + f.strip_x[1], f.right) for f in island]
            for x, net in strips:
                rect("metal1", x - 0.08, self.y + first.strip_y[0], x + 0.08, self.y + first.strip_y[1], net)


# Channels

class Channel:
    """Metal2 tracks for the row below and the row above, with a tap rail between them."""

    def __init__(self, rail=False):
        self.rail = rail
        self.segments = []
        self.rows = {"up": None, "down": None}
        self.tracks = {}
        self.rail_y = None

    def nets(self, side):
        rail_nets = {segment[2] for segment in self.segments}
        row = self.rows[side]
        found = [t[2] for t in row.terminals(side)] if row else []
        found = [n for n in found if n not in rail_nets and n in WIRED]
        if side == "down":
            found += [segment[2] for segment in self.segments if segment[2] not in SUPPLIES]
        return list(dict.fromkeys(found))

    def stack(self, bottom):
        """Give every track and the rail a height from bottom up; return the top."""
        low, high = self.nets("up"), self.nets("down")
        y = bottom + 0.5
        for net in low:
            self.tracks[("up", net)] = snap(y)
            y += TRACK_PITCH
        if self.segments:
            y += (0.75 - TRACK_PITCH) if low else 0.4
            self.rail_y = snap(y)
            y += 0.75 if high else 0.4
        elif low and high:
            y += 0.2
        for net in high:
            self.tracks[("down", net)] = snap(y)
            y += TRACK_PITCH
        if high or (low and not self.segments):
            y += 0.5 - TRACK_PITCH
        self.bottom, self.top = bottom, snap(max(y, bottom + 0.6))
        return self.top

    def draw(self):
        for x0, x1, net, kind in self.segments:
            y = self.rail_y
            rect("activ", x0, y - 0.25, x1, y + 0.25)
            if kind == "p":
                rect("psd", x0 - 0.18, y - 0.43, x1 + 0.18, y + 0.43)
            for index in range(int((x1 - x0 - 0.4) / 0.5) + 1):
                kit.square(top, "cont", x0 + 0.2 + 0.5 * index, y, 0.16)
            rect("metal1", x0, y - 0.2, x1, y + 0.2, net)
        for side in ("up", "down"):
            row = self.rows[side]
            if not row:
                continue
            for x, offset, net, kind in row.terminals(side):
                start = row.y + offset
                width = 0.16 if kind == "sd" else 0.26
                segment = next((s for s in self.segments if s[2] == net and s[0] <= x <= s[1]), None)
                if segment:
                    end = self.rail_y
                elif (side, net) in self.tracks:
                    end = self.tracks[(side, net)]
                    via(x, end, 1, 2, net)
                    TRACK_POINTS.setdefault((id(self), side, net), []).append(x)
                else:
                    continue
                rect("metal1", x - width / 2, min(start, end), x + width / 2, max(start, end), net)

        # well taps on a signal net reach a track above the rail
        taken = [t[0] for t in self.rows["down"].terminals("down")] if self.rows["down"] else []
        for x0, x1, net, _ in self.segments:
            if net in SUPPLIES:
                continue
            x = next(snap(x0 + 0.5 + 0.25 * k) for k in range(int((x1 - x0) / 0.25))
                     if all(abs(x0 + 0.5 + 0.25 * k - other) > 0.7 for other in taken))
            end = self.tracks[("down", net)]
            rect("metal1", x - 0.13, self.rail_y, x + 0.13, end, net)
            via(x, end, 1, 2, net)
            TRACK_POINTS.setdefault((id(self), "down", net), []).append(x)


# Groups

class Group:
    """Rows and channels listed from the bottom up."""

    def __init__(self, name, items):
        self.name = name
        self.items = items
        self.rows = [item for item in items if isinstance(item, Row)]
        self.channels = [item for item in items if isinstance(item, Channel)]
        self.width = max(row.x1 for row in self.rows) - min(row.x0 for row in self.rows)
        for row in self.rows:
            row.shift((self.width - (row.x1 - row.x0)) / 2 - row.x0)
        for index, item in enumerate(items):
            if isinstance(item, Channel):
                if index > 0 and isinstance(items[index - 1], Row):
                    item.rows["up"] = items[index - 1]
                if index + 1 < len(items) and isinstance(items[index + 1], Row):
                    item.rows["down"] = items[index + 1]
        self.pmos = self.rows[0].fingers[0].size[0] == "pmos"

    def wells(self):
        """(x0, x1, net) of each run of one bulk net, merged over the rows."""
        spans = {}
        for row in self.rows:
            for finger in row.fingers:
                spans.setdefault(finger.bulk, []).append((finger.x + finger.active[0], finger.x + finger.active[2]))
        merged = []
        for net, found in spans.items():
            found.sort()
            start, end = found[0]
            for low, high in found[1:]:
                if low <= end + 3.0:
                    end = max(end, high)
                else:
                    merged.append((start, end, net))
                    start, end = low, high
            merged.append((start, end, net))
        return sorted(merged)

    def place(self, x, y):
        for row in self.rows:
            row.shift(x)
        self.x0, self.x1 = x, x + self.width
        for channel in self.channels:
            if channel.rail:
                if self.pmos:
                    channel.segments = [(low + 0.1, high - 0.1, net, "n") for low, high, net in self.wells()]
                else:
                    channel.segments = [(self.x0 + 0.1, self.x1 - 0.1, "vss", "p")]
        cursor = y
        previous = None
        for item in self.items:
            if isinstance(item, Channel):
                cursor = item.stack(cursor)
            else:
                if isinstance(previous, Row):
                    cursor += 0.7
                item.y = snap(cursor - item.low())
                cursor = item.y + item.high()
            previous = item
        self.y0, self.y1 = y, snap(cursor)
        return self

    def draw(self):
        for row in self.rows:
            row.draw()
        for channel in self.channels:
            channel.draw()
        if self.pmos:
            ends = [row.y + row.fingers[0].active[1] for row in self.rows] + [row.y + max(f.active[3] for f in row.fingers) for row in self.rows]
            ends += [c.rail_y + sign * 0.25 for c in self.channels if c.segments for sign in (-1, 1)]
            low, high = min(ends) - WELL_MARGIN, max(ends) + WELL_MARGIN
            for x0, x1, net in self.wells():
                rect("nwell", x0 - WELL_MARGIN, low, x1 + WELL_MARGIN, high)


# Devices, grouped for matching

def units(pattern, names):
    """Two fingers a letter, so that each pair shares its drain strip."""
    return [names[letter] for letter in pattern for _ in range(2)]


print("ota.py: building the rows")
PAIR = {"A": "xpairp", "B": "xpairn"}
WELL_GAP = 4.0


def pair_row(order, sd):
    edge = [dummy("xpairp", "vdda"), gap(WELL_GAP)]
    middle = [PAIR[order[0]]] * 5 + [gap(WELL_GAP)] + [PAIR[order[1]]] * 5
    return Row(edge + middle + edge[::-1], sd)


pair_low = Group("pair_low", [pair_row("AB", "up"), Channel(rail=True), pair_row("AB", "down")])
pair_high = Group("pair_high", [pair_row("BA", "up"), Channel(rail=True), pair_row("BA", "down")])

replica_dummy = dummy("xreplica", "tail")
replica = Group("replica", [Row([replica_dummy] + ["xreplica"] * 4 + [replica_dummy], "up"), Channel(rail=True)])

tail_dummy = dummy("xtail", "vdda")
tail = Group("tail", [
    Row([tail_dummy] + ["xtail"] * 9 + [tail_dummy], "up"),
    Channel(rail=True),
    Row([tail_dummy] + ["xtail"] * 5 + ["xpgsource"] + ["xtail"] * 5 + [tail_dummy], "down"),
])

MIRROR_P = {"A": "xdiodep", "B": "xreturn"}
mirror_dummy = dummy("xdiodep", "vdda")
mirror_p = Group("mirror_p", [
    Row([mirror_dummy] + units("ABBABABABBA", MIRROR_P) + [mirror_dummy], "up"),
    Channel(rail=True),
    Row([mirror_dummy] + units("BAABABABAAB", MIRROR_P) + [mirror_dummy], "down"),
])

MIRROR_N = {"N": "xdioden", "S": "xsource", "M": "xbalancemirror"}
source_dummy = dummy("xsource", "vdda")
mirror_n = Group("mirror_n", [
    Channel(rail=True),
    Row([source_dummy] + units("NMSNMNSMN", MIRROR_N) + [source_dummy], "down"),
    Row([source_dummy] + units("NMMN", MIRROR_N) + [gap(ISLAND_GAP)] + ["xsource"] * 3 + [gap(ISLAND_GAP)]
        + units("MMMN", MIRROR_N) + [source_dummy], "up"),
    Channel(rail=True),
    Row([source_dummy] + units("NMSNMNSMN", MIRROR_N) + [source_dummy], "down"),
])

loads = Group("loads", [
    Channel(rail=True),
    Row(stack("xloadp", 1, 12) + stack("xfeedn", 12, 1), "down"),
    Row(["xbalanceload"] * 24, "up"),
    Channel(rail=True),
    Row(stack("xloadn", 1, 12) + stack("xfeedp", 12, 1), "down"),
])

sink_dummy = dummy("xsink1", "vss")
sink = Group("sink", [
    Channel(rail=True),
    Row([sink_dummy] + stack("xsink", 14, 1) + [sink_dummy], "down"),
    Row([sink_dummy] + stack("xsinkdiode", 14, 1) + [sink_dummy], "up"),
    Channel(rail=True),
    Row([sink_dummy] + stack("xsink", 28, 15) + [sink_dummy], "down"),
])

pg_dummy = dummy("xpgref1", "vss")
pg = Group("pg", [
    Row([pg_dummy] + stack("xpgref", 1, 12) + [pg_dummy], "up"),
    Channel(rail=True),
    Row([pg_dummy] + stack("xpgsink", 1, 12) + [pg_dummy], "down"),
])

kick_n = Group("kick_n", [Channel(rail=True), Row(["xkicksn", "xkicktn", "xkickp", "xkickn", "xkicksg", "xkickarm"], "down", "up"), Channel()])
kick_p = Group("kick_p", [Channel(), Row(["xkickc", "xkicksp", "xkicktp"], "up", "down"), Channel(rail=True)])

GROUPS = [pair_low, pair_high, replica, tail, mirror_p, mirror_n, loads, sink, pg, kick_n, kick_p]

# every finger of every instance is drawn once
counts = {}
for group in GROUPS:
    for row in group.rows:
        for finger in row.fingers:
            if finger.name in NETLIST:
                counts[finger.name] = counts.get(finger.name, 0) + 1
for name in MOS:
    if counts.get(name, 0) != NETLIST[name][2]["ng"]:
        raise SystemExit(f"ota.py: {name} has {counts.get(name, 0)} fingers drawn, the netlist gives {NETLIST[name][2]['ng']}")

# nets that need wiring: more than one strip or gate, or a port
uses = {}
for group in GROUPS:
    for row in group.rows:
        for side in ("up", "down"):
            for x, _, net, _ in row.terminals(side):
                uses.setdefault(net, set()).add((id(row), round(x, 3)))
PORTS = {"inp": "left", "inn": "left", "out": "right", "vbp": "right", "enb": "right"}
WIRED = {net for net, found in uses.items() if len(found) > 1} | set(PORTS) | set(SUPPLIES)


# Floorplan

print("ota.py: placing the groups")
WIDTH = 213.0
GAP = 2.5
WELL_SPACE = 3.6
TRACK_POINTS = {}

y = STRAP + 1.5
tail.place(WIDTH - tail.width - 1.5, y)
replica.place(1.5, y)
y = max(tail.y1, replica.y1) + GAP
loads.place((WIDTH - loads.width) / 2, y)
y = loads.y1 + GAP
sink.place(WIDTH - sink.width - 1.5, y)
y = sink.y1 + GAP
pg.place(1.5, y)
y = pg.y1 + GAP
mirror_n.place(WIDTH - mirror_n.width - 1.5, y)
y = mirror_n.y1 + GAP
mirror_p.place((WIDTH - mirror_p.width) / 2, y)
y = mirror_p.y1 + WELL_SPACE
pair_low.place(1.5, y)
pair_high.place(1.5, pair_low.y1 + WELL_SPACE)
kick_n.place(pair_low.x1 + 8.0, y + 6.0)
kick_p.place(pair_low.x1 + 8.0, kick_n.y1 + GAP)
HEIGHT = snap(pair_high.y1 + GAP + STRAP)

for group in GROUPS:
    group.draw()

# kick capacitor beside the kick rows, its plates dropped to Metal3
cap_x = snap(max(kick_n.x1, kick_p.x1) + 8.0)
cap_y = snap(kick_n.y0 + 4.0)
plate = CAP_SIDE + 1.2
top.add(gdstk.Reference(CELLS["cmim"], (snap(cap_x + 0.6), snap(cap_y + 0.6))))
cap_top = (snap(cap_x + 1.88), snap(cap_y - 0.52))
cap_bottom = (snap(cap_x + plate - 1.0), snap(cap_y - 1.2))
rect("topmetal1", cap_top[0] - 0.82, cap_top[1] - 0.63, cap_top[0] + 0.82, cap_y + 0.6 + CAP_SIDE / 2)
via(cap_top[0], cap_top[1], 5, 6)
rect("metal5", cap_bottom[0] - 0.5, cap_y - 1.6, cap_bottom[0] + 0.5, cap_y)
via(cap_top[0], cap_top[1], 3, 5, "x")
via(cap_bottom[0], cap_bottom[1], 3, 5, "vss")


# Columns

print("ota.py: wiring the columns")
CHANNELS = {id(c): c for group in GROUPS for c in group.channels}
columns = []


def free(x, low, high, net):
    if not EDGE <= x <= WIDTH - EDGE:
        return False
    return all(abs(x - c["x"]) >= COLUMN_PITCH or c["high"] < low - 0.6 or c["low"] > high + 0.6 or c["net"] == net for c in columns)


def nearest_free(x, low, high, net, limits=None):
    for k in range(400):
        for candidate in (x + 0.5 * k, x - 0.5 * k):
            candidate = snap(candidate)
            if limits and not limits[0] <= candidate <= limits[1]:
                continue
            if free(candidate, low, high, net):
                return candidate
    raise SystemExit(f"ota.py: no free column for {net} near x = {x:.1f}")


def tracks_of(net):
    return [(key, CHANNELS[key[0]].tracks[(key[1], key[2])], points) for key, points in TRACK_POINTS.items() if key[2] == net]


# supply columns: every rail and supply track is crossed by one, from its strap
targets = {"vdda": [], "vss": []}
for channel in CHANNELS.values():
    for x0, x1, net, _ in channel.segments:
        if net in SUPPLIES:
            targets[net].append((x0 + 0.4, x1 - 0.4, channel.rail_y))
for key, y_track, points in tracks_of("vdda") + tracks_of("vss"):
    targets[key[2]].append((min(points) - 6.0, max(points) + 6.0, y_track))
columns.append({"net": "vss", "x": cap_bottom[0], "low": STRAP / 2, "high": cap_bottom[1]})
SUPPLY_PITCH = 24.0
for net in SUPPLIES:
    strap_y = HEIGHT - STRAP / 2 if net == "vdda" else STRAP / 2
    for x0, x1, y_target in sorted(targets[net], key=lambda t: abs(t[2] - strap_y)):
        if any(c["net"] == net and x0 <= c["x"] <= x1 and min(c["low"], c["high"]) <= y_target <= max(c["low"], c["high"]) for c in columns):
            continue
        grid = [snap(EDGE + 2.0 + SUPPLY_PITCH * k) for k in range(10) if x0 <= EDGE + 2.0 + SUPPLY_PITCH * k <= x1]
        low, high = sorted((strap_y, y_target))
        chosen = next((g for g in grid if free(g, low, high, net)), None)
        if chosen is None:
            chosen = nearest_free((x0 + x1) / 2, low, high, net, (x0, x1))
        existing = next((c for c in columns if c["net"] == net and c["x"] == chosen), None)
        if existing:
            existing["low"], existing["high"] = min(existing["low"], low), max(existing["high"], high)
        else:
            columns.append({"net": net, "x": chosen, "low": low, "high": high})
for column in columns:
    column["fixed"] = True

# signal columns, one a net where it leaves its channel
JUMPERS = {"inp": (pair_low.rows[0], "left"), "inn": (pair_high.rows[1], "left"), "out": (mirror_n.rows[0], "right"),
           "vbp": (tail.rows[1], "right"), "enb": (None, "right")}
ANCHORS = {"x": cap_top}
PREFERRED = {"enb": snap(max(kick_n.x1, kick_p.x1) + 3.0), "out": WIDTH - EDGE}


def jumper_y(net):
    row, _ = JUMPERS[net]
    if row is None:
        return snap(kick_p.y1 + 4.0)
    heights = [row.y + f.active[1] for f in row.fingers] + [row.y + f.active[3] for f in row.fingers]
    share = {"inp": 0.5, "inn": 0.5, "out": 0.5, "vbp": 0.35, "enb": 0.65}[net]
    return snap(min(heights) + (max(heights) - min(heights)) * share)


signal_nets = sorted({key[2] for key in TRACK_POINTS if key[2] not in SUPPLIES} | set(PORTS))
for net in sorted(signal_nets, key=lambda n: (n not in ANCHORS, n)):
    found = tracks_of(net)
    ys = [y_track for _, y_track, _ in found]
    xs = [x for _, _, points in found for x in points]
    if net in JUMPERS:
        ys.append(jumper_y(net))
    if net in ANCHORS:
        ys.append(ANCHORS[net][1])
    if len(found) < 2 and net not in JUMPERS and net not in ANCHORS:
        continue
    low, high = min(ys), max(ys)
    if net in ANCHORS:
        x = ANCHORS[net][0]
        if not free(x, low, high, net):
            raise SystemExit(f"ota.py: the column of {net} is blocked")
    else:
        side = JUMPERS[net][1] if net in JUMPERS else "left"
        x = nearest_free(PREFERRED.get(net, sum(xs) / len(xs) if xs else (EDGE if side == "left" else WIDTH - EDGE)), low, high, net)
    columns.append({"net": net, "x": x, "low": low, "high": high})

# supply tracks reach their nearest column
column_of = {}
for column in columns:
    column_of.setdefault(column["net"], []).append(column)

for key, points in TRACK_POINTS.items():
    channel = CHANNELS[key[0]]
    net = key[2]
    y_track = channel.tracks[(key[1], net)]
    reach = list(points)
    for column in column_of.get(net, []):
        spans = column["low"] - 0.01 <= y_track <= column["high"] + 0.01
        if net in SUPPLIES:
            if spans and min(points) - 6.5 <= column["x"] <= max(points) + 6.5:
                reach.append(column["x"])
                via(column["x"], y_track, 2, 3, net)
                break
        elif spans:
            reach.append(column["x"])
            via(column["x"], y_track, 2, 3, net)
    if net in SUPPLIES and len(reach) == len(points):
        raise SystemExit(f"ota.py: the {net} track at y = {y_track} reaches no column")
    rect("metal2", min(reach) - 0.3, y_track - TRACK_WIDTH / 2, max(reach) + 0.3, y_track + TRACK_WIDTH / 2, net)

# rails meet the supply columns that cross them
for channel in CHANNELS.values():
    for x0, x1, net, _ in channel.segments:
        if net not in SUPPLIES:
            continue
        crossing = [c for c in column_of[net] if x0 + 0.3 <= c["x"] <= x1 - 0.3 and c["low"] - 0.01 <= channel.rail_y <= c["high"] + 0.01]
        if not crossing:
            raise SystemExit(f"ota.py: the {net} rail at y = {channel.rail_y} meets no column")
        for column in crossing:
            via(column["x"], channel.rail_y, 1, 3, net)

for column in columns:
    half = COLUMN_WIDTH / 2
    rect("metal3", column["x"] - half, column["low"] - 0.2, column["x"] + half, column["high"] + 0.2, column["net"])


# Straps and pins

rect("metal3", 0, 0, WIDTH, STRAP, "vss")
rect("metal3", 0, HEIGHT - STRAP, WIDTH, HEIGHT, "vdda")
kit.pin(top, "vss", "metal3", 0, 0, WIDTH, STRAP)
kit.pin(top, "vdda", "metal3", 0, HEIGHT - STRAP, WIDTH, HEIGHT)
for net, (row, side) in JUMPERS.items():
    y_jump = jumper_y(net)
    column = column_of[net][0]
    edge_x = 1.0 if side == "left" else WIDTH - 1.0
    rect("metal2", min(edge_x, column["x"]) - 0.3, y_jump - 0.2, max(edge_x, column["x"]) + 0.3, y_jump + 0.2, net)
    via(column["x"], y_jump, 2, 3, net)
    via(edge_x, y_jump, 2, 3, net)
    x0, x1 = (0.0, 2.0) if side == "left" else (WIDTH - 2.0, WIDTH)
    rect("metal3", x0, y_jump - 1.0, x1, y_jump + 1.0, net)
    kit.pin(top, net, "metal3", x0, y_jump - 1.0, x1, y_jump + 1.0)


# Spacing between nets, before the kit's deck
wiring.check()

# Matching and well figures

def device(name):
    """A stack's devices count as one."""
    return name.rstrip("0123456789") if name.rstrip("0123456789") + "1" in NETLIST and NETLIST[name][2]["ng"] == 1 else name


places = {}
for group in GROUPS:
    for row in group.rows:
        for finger in row.fingers:
            if finger.name in NETLIST:
                x0, y0, x1, y1 = finger.poly
                places.setdefault(device(finger.name), []).append((finger.x + (x0 + x1) / 2, row.y + (y0 + y1) / 2))
MATCHED = [["xpairp", "xpairn"], ["xtail", "xpgsource"], ["xdiodep", "xreturn"], ["xdioden", "xsource", "xbalancemirror"],
           ["xloadp", "xfeedp", "xloadn", "xfeedn", "xbalanceload"], ["xsinkdiode", "xsink"], ["xpgref", "xpgsink"]]
for names in MATCHED:
    centres = {name: (sum(p[0] for p in places[name]) / len(places[name]), sum(p[1] for p in places[name]) / len(places[name]))
               for name in names}
    reference = centres[names[0]]
    offsets = ", ".join(f"{name} {x - reference[0]:+.2f} {y - reference[1]:+.2f}" for name, (x, y) in centres.items())
    print(f"ota.py: centroids from {names[0]}'s, um: {offsets}")

for net in ("inp", "inn"):
    wells = [(x0 - WELL_MARGIN, x1 + WELL_MARGIN, group) for group in (pair_low, pair_high) for x0, x1, name in group.wells() if name == net]
    area = perimeter = 0.0
    for x0, x1, group in wells:
        ends = [row.y + row.fingers[0].active[1] for row in group.rows] + [row.y + max(f.active[3] for f in row.fingers) for row in group.rows]
        height = max(ends) - min(ends) + 2 * WELL_MARGIN
        area += (x1 - x0) * height
        perimeter += 2 * (x1 - x0 + height)
    print(f"ota.py: {net} is {len(wells)} n-wells, {area:.0f} um2 and {perimeter:.0f} um of edge")

kit.write(top, OUTPUT)
