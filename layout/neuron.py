import math
import os

import klayout.db as db

import sky130 as kit

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# SIZES (w, l)
DPI = (1, 2)
LEAK = (8, 8)
LEAK_FINGERS = 2
CASCODE = (4, 0.5)
SENSE = (1, 8)
SENSE_MIRROR = (1, 1)     # XMsensep and XMfb
FEEDBACK_GATE = (0.42, 1)
FIRST_P = (0.42, 1)
FIRST_N = (0.42, 1)
SECOND_P = (1, 0.15)
SECOND_N = (0.42, 0.15)
REFRACTORY_ON = (0.42, 8)
REFRACTORY_OFF = (2, 2)
RESET = (0.42, 2)

# MIM SIZES (w, l)
MEMBRANE = (31.5, 31.5)
REFRACTORY = (15, 15)
KICK = (7, 7)
THRESHOLD = (28, 28)
REFR = (23, 23)

ROW_GAP = 1.0
COLUMN_GAP = 1.0
GROUP_GAP = 1.2
SPAN = 5.0         # least track length, room for four met3 drops
PITCH = 1.0        # met3 drops
LANE_PITCH = 0.9   # met2 lanes under the transistors
MIM_GAP = 1.6
MIM_CLEAR = 2.0    # lowest lane to capm

layout, cell = kit.start("neuron")


def depth(fingers):
    gates = len(dict.fromkeys(gate for _, gate, _ in fingers))
    return 1.3 + (gates - 1) * 0.7


def natural(size, fingers):
    w, l = size
    sd = kit.snap(max(0.29, 0.48 - l))
    breaks = sum(1 for a, b in zip(fingers, fingers[1:]) if a[2] != b[0])
    return (len(fingers) + 1 + breaks) * sd + len(fingers) * l + breaks * 0.27


def place(kind, size, fingers, left, floor):
    """Row with its box's lower left corner at (left, floor), tracks at least SPAN long."""
    w, l = size
    reach = kit.snap(max(0.3, (SPAN - natural(size, fingers)) / 2))
    x = left + reach + kit.IMPLANT + kit.joins(fingers)
    row = kit.mosfet_row(cell, kind, w, l, fingers, x, floor + depth(fingers), reach=reach)
    for track in sum(row.tracks.values(), []):
        row.box = row.box + track
    return row


def group(kind, columns, left):
    """Columns of stacked rows from left; returns {name: Row} and the content box."""
    rows, content = {}, db.DBox()
    for specs in columns:
        floor, right = 0.0, left
        for name, size, fingers in specs:
            row = place(kind, size, fingers, left, floor)
            rows[name] = row
            content = content + row.box
            floor = row.box.top + ROW_GAP
            right = max(right, row.box.right)
        left = right + COLUMN_GAP
    return rows, content


def one(drain, gate, source):
    return [(drain, gate, source)]


# TRANSISTORS
# Every group sits on the same floor; the lanes run below and the MIMs below them.
ring_space = 0.5 + kit.TAP + 0.05
dpi, exc_box = group("pfet", [[("dpi", DPI, [("vss", "thr", "exc"), ("exc", "mem", "mem")])]], 0.0)

left = exc_box.right + 2 * ring_space + kit.WELL + GROUP_GAP
leak_fingers = kit.orient("A" * LEAK_FINGERS, {"A": ("cascode", "leak", "vss")})
nmos, nmos_box = group("nfet", [
    [("leak", (LEAK[0] / LEAK_FINGERS, LEAK[1]), leak_fingers)],
    [("cascode", CASCODE, one("cascode", "thr", "mem"))],
    [("refoff", REFRACTORY_OFF, one("vss", "refr", "refractory")),
     ("reset", RESET, one("vss", "refractory", "mem"))],
    [("sense", SENSE, one("vss", "mem", "sense"))],
], left)

left = nmos_box.right + 2 * ring_space + kit.WELL + GROUP_GAP
pmos, pmos_box = group("pfet", [
    [("mirror", SENSE_MIRROR, [("sense", "sense", "vdd"), ("vdd", "sense", "feedback")]),
     ("fbgate", FEEDBACK_GATE, one("feedback", "refractory", "mem"))],
    [("refon", REFRACTORY_ON, one("vdd", "spike_b", "refractory"))],
    [("first_p", FIRST_P, one("vdd", "mem", "spike_b")),
     ("second_p", SECOND_P, one("vdd", "spike_b", "spike"))],
], left)

left = pmos_box.right + 2 * ring_space + kit.WELL + GROUP_GAP
output, output_box = group("nfet", [
    [("first_n", FIRST_N, one("vss", "mem", "spike_b")),
     ("second_n", SECOND_N, one("vss", "spike_b", "spike"))],
], left)
rows = {**dpi, **nmos, **pmos, **output}

top = max(box.top for box in (exc_box, nmos_box, pmos_box, output_box))


def band(content):
    return kit.even(kit.box(content.left, 0.0, content.right, top))


exc_well = kit.well(cell, band(exc_box))
nmos_ring = kit.tap_ring(cell, band(nmos_box), "p")
vdd_well = kit.well(cell, band(pmos_box))
output_ring = kit.tap_ring(cell, band(output_box), "p")

# MIM COLUMNS
x = 0.0
mims = {}
for name, (w, l) in (("refr", REFR), ("thr", THRESHOLD), ("mem", MEMBRANE)):
    mims[name] = (x, w, l)
    x += w + MIM_GAP
mims["kick"] = (x, *KICK)
mims["refractory"] = (x, *REFRACTORY)

# MET3 DROPS
used = []   # (x, bottom, top) of every met3 run


def free(low, high, bottom, top, near):
    clash = [x for x, b, t in used if b < top + 0.6 and t > bottom - 0.6]
    start, stop = math.ceil(low / 0.05 - 1e-6), math.floor(high / 0.05 + 1e-6)
    options = sorted((round(k * 0.05, 2) for k in range(start, stop + 1)), key=lambda x: abs(x - near))
    return next(x for x in options if all(abs(x - other) >= PITCH for other in clash))


def span(tracks):
    return max(t.left for t in tracks) + 0.35, min(t.right for t in tracks) - 0.35


def link(tracks, ends=(), near=None):
    """met3 run at a free x over all tracks, on to the ends; a via2 on each track."""
    low, high = span(tracks)
    ys = [t.center().y for t in tracks] + list(ends)
    bottom, top = min(ys), max(ys)
    x = free(low, high, bottom, top, low if near is None else near)
    used.append((x, bottom, top))
    kit.riser(cell, x, tracks, bottom, top)
    return x


def tracks(net, *names):
    return [rows[name].track(net) for name in names]


# nets to the lanes: groups of tracks sharing one drop
drops = {
    "leak": [tracks("leak", "leak")],
    "thr": [tracks("thr", "dpi"), tracks("thr", "cascode")],
    "refr": [tracks("refr", "refoff")],
    "cascode": [tracks("cascode", "leak"), tracks("cascode", "cascode")],
    "mem": [tracks("mem", "dpi"), tracks("mem", "cascode"), tracks("mem", "reset"), tracks("mem", "sense"),
            tracks("mem", "fbgate"), tracks("mem", "first_p"), tracks("mem", "first_n")],
    "refractory": [tracks("refractory", "refoff", "reset"), tracks("refractory", "fbgate"),
                   tracks("refractory", "refon")],
    "sense": [tracks("sense", "sense"), tracks("sense", "mirror")],
    "spike_b": [tracks("spike_b", "refon"), tracks("spike_b", "first_p", "second_p"),
                tracks("spike_b", "first_n", "second_n")],
    "spike": [tracks("spike", "second_p"), tracks("spike", "second_n")],
}
plates = {"refr": "refr", "thr": "thr", "mem": "mem", "refractory": "refractory", "spike": "kick"}
ports = {"leak": -1, "thr": -1, "refr": -1, "spike": 1}

# LANES
intervals = {}
for net, groups in drops.items():
    ends = [value for group_tracks in groups for value in span(group_tracks)]
    if net in plates:
        x, w, _ = mims[plates[net]]
        ends += [x, x + w]
    if net in ports:
        ends.append(ports[net] * 1e3)
    intervals[net] = (min(ends), max(ends))
lanes, lane_ends = {}, []
for net in sorted(intervals, key=lambda net: intervals[net][0]):
    low, high = intervals[net]
    index = next((k for k, end in enumerate(lane_ends) if end + 2.0 < low), len(lane_ends))
    if index == len(lane_ends):
        lane_ends.append(high)
    lane_ends[index] = high
    lanes[net] = -1.0 - kit.WELL - 0.8 - 0.2 - index * LANE_PITCH
lowest = min(lanes.values())

# MIMS
# Top plates rise on met4 to their lanes; the kick capacitor sits over the
# refractory one, beside the membrane, so its top plate joins the membrane's.
capm_top = lowest - 0.2 - MIM_CLEAR
caps = {}
for name, (x, w, l) in mims.items():
    upper = capm_top
    if name == "refractory":
        upper = capm_top - KICK[1] - MIM_GAP
    caps[name] = kit.mim(cell, x, upper - l, w, l)
kick, membrane = caps["kick"], caps["mem"]
kit.rect(cell, "met4", kit.box(membrane.capm.right, kick.capm.bottom + 1.0, kick.capm.left, kick.capm.top - 1.0))

xs = {net: [] for net in drops}
for net, name in plates.items():
    plate = caps[name].capm
    y = lanes[net]
    if name == "kick":
        x = plate.center().x
        kit.rect(cell, "met3", kit.box(x - 0.25, plate.top, x + 0.25, y + 0.25))
        kit.via_stack(cell, x, y, "met2", "met3")
        used.append((x, plate.top, y))
    else:
        x = plate.center().x
        if name == "refractory":
            x = max(x, kick.capm.right + 1.5)
        kit.rect(cell, "met4", kit.box(x - 0.25, plate.top - 0.5, x + 0.25, y + 0.25))
        kit.via_stack(cell, x, y, "met2", "met4")
        used.append((x, y, y))
    xs[net].append(x)

# drops from the transistors
for net, groups in drops.items():
    for group_tracks in groups:
        x = link(group_tracks, (lanes[net],))
        kit.via_stack(cell, x, lanes[net], "met2", "met3")
        xs[net].append(x)
link(tracks("feedback", "mirror", "fbgate"))

# SUPPLIES
# Sources rise to the ring over their row; the exc well ties to its track.
for ring, groups in ((nmos_ring, [tracks("vss", "leak"), tracks("vss", "refoff", "reset"), tracks("vss", "sense")]),
                     (vdd_well, [tracks("vdd", "mirror"), tracks("vdd", "refon"), tracks("vdd", "first_p", "second_p")]),
                     (output_ring, [tracks("vss", "first_n", "second_n")])):
    y = ring.sides["top"].center().y
    for group_tracks in groups:
        kit.via_stack(cell, link(group_tracks, (y,)), y, "met1", "met3")
kit.tie(cell, rows["dpi"].track("exc"), exc_well)
kit.tie(cell, rows["dpi"].track("vss"), nmos_ring, sides=("left",))

# SUBSTRATE RING ON VSS
substrate = kit.substrate_ring(cell)
edge = substrate.outer
for ring in (nmos_ring, output_ring):
    for x in (ring.outer.left + 1.0, ring.outer.center().x, ring.outer.right - 1.0):
        kit.rect(cell, "met1", kit.box(x - 0.5, ring.sides["top"].bottom, x + 0.5, substrate.sides["top"].top))

# bottom plates on vss down to the ring
floor = substrate.sides["bottom"].center().y
for name in ("refr", "thr", "mem", "refractory"):
    plate = caps[name].bottom
    kit.rect(cell, "met3", kit.box(plate.left, floor - 0.25, plate.right, plate.bottom))
    count = int((plate.width() - 1.0) // 2.0) + 1
    for k in range(count):
        kit.via_stack(cell, kit.snap(plate.left + 0.5 + k * 2.0), floor, "met1", "met3")

# vdd up to the top edge
y = vdd_well.sides["top"].center().y
vdd_x = free(vdd_well.outer.right - 4.0, vdd_well.outer.right - 1.0, y, edge.top, vdd_well.outer.right - 2.0)
kit.via_stack(cell, vdd_x, y, "met1", "met3")
kit.rect(cell, "met3", kit.box(vdd_x - 0.25, y - 0.25, vdd_x + 0.25, edge.top))

# LANES
for net, y in lanes.items():
    low, high = min(xs[net]) - 0.25, max(xs[net]) + 0.25
    if ports.get(net) == -1:
        low = edge.left
    if ports.get(net) == 1:
        high = edge.right
    kit.rect(cell, "met2", kit.box(low, y - 0.2, high, y + 0.2))

# PORTS
for net in ("leak", "thr", "refr"):
    kit.port(cell, net, "met2", kit.box(edge.left, lanes[net] - 0.2, edge.left + 1.0, lanes[net] + 0.2))
kit.port(cell, "spike", "met2", kit.box(edge.right - 1.0, lanes["spike"] - 0.2, edge.right, lanes["spike"] + 0.2))
exc = rows["dpi"].track("exc")
kit.rect(cell, "met2", kit.box(edge.left, exc.bottom, exc.right, exc.top))
kit.port(cell, "exc", "met2", kit.box(edge.left, exc.bottom, edge.left + 1.0, exc.top))
kit.port(cell, "vdd", "met3", kit.box(vdd_x - 0.25, edge.top - 1.0, vdd_x + 0.25, edge.top))
kit.port(cell, "vss", "met1", substrate.sides["bottom"])

# ring corner to the origin
cell.transform(db.DTrans(-edge.left, -edge.bottom))
kit.save(layout, os.path.join(ROOT, "build", "gds", "neuron.gds"))
