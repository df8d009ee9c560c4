import os

import sky130 as kit

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# SIZES (finger width, length)
UNIT = (7, 12.5)          # half of a 14/12.5 unit
UPPER = (14.67, 4)        # sixth of an 88/4 stack device
LOWER = (11, 4)           # quarter of a 44/4 stack device
REPLICA = (4, 8)          # sixth of XMrdiff and XMrp1
OFFSET = (10, 10)
SINK = (8, 8)             # quarter of XMrsink, XMnbn, a leak unit
CASCODE = (8, 2)          # quarter of XMrcas
THRESHOLD = (2, 4)
REFRACTORY = (4, 2)
SWITCH = (0.42, 0.15)

TRACK = 0.3               # met2 track width
GAP = 0.8                 # between rows, room for a tap strip
WELL_GAP = 1.7            # ring to ring, wells on different nets
PITCH = 1.0               # met3 columns

layout, cell = kit.start("mirror_bank")


def depth(fingers):
    gates = len(dict.fromkeys(gate for _, gate, _ in fingers))
    return 0.9 + TRACK + (gates - 1) * (TRACK + 0.3)


def strip(ring, below, above, kind):
    """Tap strip across a ring between two rows."""
    y = kit.snap((below.box.top + above.box.bottom) / 2)
    return kit.tap_strip(cell, kit.box(ring.inner.left, y - kit.TAP / 2, ring.inner.right, y + kit.TAP / 2), kind)


def place(kind, size, pattern, devices, left, floor, reach=0.0):
    """Row with its box's lower left corner at (left, floor)."""
    fingers = kit.orient(pattern, devices)
    w, l = size
    x = left + reach + kit.IMPLANT + kit.joins(fingers)
    row = kit.mosfet_row(cell, kind, w, l, fingers, x, floor + depth(fingers),
                         track_width=TRACK, reach=reach)
    for track in sum(row.tracks.values(), []):
        row.box = row.box + track
    return row


def single(kind, size, count, drain, gate, source, left, floor, reach=1.0):
    return place(kind, size, "A" * count, {"A": (drain, gate, source)}, left, floor, reach)


# NMOS: SINK AND LEAK DIODES
# XMrsink, XMnbn and the eight leak units are one unit size, so they share a row.
floor = 0.0
switch = single("nfet", SWITCH, 1, "offset", "range", "wide1", 0.0, floor, reach=1.6)
sink = place("nfet", SINK, "dRRNRRdLLLLLLLLd", {
    "d": ("vss", "vss", "vss"),
    "R": ("rsink", "nbias", "vss"),
    "N": ("nbias", "nbias", "vss"),
    "L": ("leak", "leak", "vss"),
}, switch.box.right + 1.0, floor)

# NMOS: REPLICA CASCODE UNDER THE SINKS
cascode_fingers = {"A": ("rdiff", "rdiff", "rsink")}
height = depth(kit.orient("AAAA", cascode_fingers)) + CASCODE[0] + 0.5 + 2 * (TRACK + 0.3) - 0.3
rcas = place("nfet", CASCODE, "AAAA", cascode_fingers, sink.box.left + 10.0, sink.box.bottom - GAP - height)

# NMOS: OFFSET UNITS
# The wide chain splits three and three about the diodes, XMroff and XMoff.
floor = sink.box.top + GAP
chain = {str(k): (f"wide{k}", "offdiode", f"wide{k + 1}") for k in range(1, 6)}
chain["6"] = ("wide6", "offdiode", "vss")
units = place("nfet", OFFSET, "d123ARORA456d", {
    "d": ("vss", "vss", "vss"),
    "A": ("offdiode", "offdiode", "vss"),
    "O": ("offset", "offdiode", "vss"),
    "R": ("roffset", "offdiode", "vss"),
    **chain,
}, 0.0, floor)

nmos_ring = kit.tap_ring(cell, kit.even(units.box + sink.box + switch.box + rcas.box), "p")
strip(nmos_ring, sink, units, "p")
strip(nmos_ring, rcas, sink, "p")
kit.tie(cell, units.track("vss"), nmos_ring)

# LOWER STACK DEVICES, EACH IN A WELL ON ITS SOURCE
floor = nmos_ring.outer.top + 0.4 + kit.WELL + kit.TAP + 0.5
left = nmos_ring.outer.left + 0.5
lower = {}
for name, drain, gate, source in [("stack", "offset", "offset", "stack"),
                                  ("rstack", "roffset", "roffset", "rstack"),
                                  ("rvin", "vss", "roffset", "rvin")]:
    row = place("pfet", LOWER, "dAAAAd", {
        "d": (source, source, source),
        "A": (drain, gate, source),
    }, left + kit.TAP + 0.5, floor)
    ring = kit.well(cell, kit.even(row.box))
    kit.tie(cell, row.track(source), ring)
    lower[name] = (row, ring)
    left = ring.outer.right + WELL_GAP

# VDD WELL: STACK TOPS, REPLICA, UNIT MIRROR
floor = max(ring.outer.top for _, ring in lower.values()) + WELL_GAP + kit.TAP + 0.5
left = nmos_ring.outer.left + 0.5 + kit.TAP + 0.5
upper = place("pfet", UPPER, "d" + "ACCBBCCA" * 3 + "d", {
    "d": ("vdd", "vdd", "vdd"),
    "A": ("stack", "stack", "vdd"),
    "B": ("rstack", "rstack", "vdd"),
    "C": ("leak", "rvin", "vdd"),
}, left, floor)
replica = place("pfet", REPLICA, "dABBAABBAABBAd", {
    "d": ("vdd", "vdd", "vdd"),
    "A": ("rdiff", "rdiff", "vdd"),
    "B": ("rvin", "rdiff", "vdd"),
}, left, upper.box.top + GAP)

# Two rows, the second mirrored, so every leg has one finger per row and
# both legs of a pair sit about the centre.
mirror = {
    "d": ("vdd", "vdd", "vdd"),
    "A": ("iref", "iref", "vdd"),
    "B": ("nbias", "iref", "vdd"),
    "C": ("offdiode", "iref", "vdd"),
    "T": ("thr", "iref", "vdd"),
    "R": ("refr", "iref", "vdd"),
}
unit_low = place("pfet", UNIT, "dABCTRBAd", mirror, left, replica.box.top + GAP)
unit_high = place("pfet", UNIT, "dABRTCBAd", mirror, left, unit_low.box.top + GAP)

vdd_ring = kit.well(cell, kit.even(upper.box + replica.box + unit_low.box + unit_high.box))
for below, above in ((upper, replica), (replica, unit_low), (unit_low, unit_high)):
    strip(vdd_ring, below, above, "n")
kit.tie(cell, upper.track("vdd"), vdd_ring)

# NMOS: NEURON BIAS DIODES, BESIDE THE VDD WELL
left = vdd_ring.outer.right + 0.6 + kit.TAP + 0.5
floor = vdd_ring.outer.bottom + kit.TAP + 0.5
threshold = single("nfet", THRESHOLD, 1, "thr", "thr", "vss", left, floor)
refractory = single("nfet", REFRACTORY, 1, "refr", "refr", "vss", threshold.box.right + 1.0, floor)
island = kit.tap_ring(cell, kit.even(threshold.box + refractory.box), "p")
kit.tie(cell, threshold.track("vss"), island, sides=("left",))
kit.tie(cell, refractory.track("vss"), island, sides=("right",))

# SUBSTRATE RING ON VSS
outline = nmos_ring.outer + vdd_ring.outer + island.outer
for _, ring in lower.values():
    outline = outline + ring.outer
substrate = kit.tap_ring(cell, kit.even(outline), "p", margin=0.7)
edge = substrate.outer
for side in ("left", "right", "bottom"):
    inner, outer = nmos_ring.sides[side], substrate.sides[side]
    if side == "bottom":
        for x in (inner.left + 2, inner.center().x, inner.right - 2):
            kit.rect(cell, "met1", kit.box(x - 0.5, outer.bottom, x + 0.5, inner.top))
    else:
        y = inner.center().y
        kit.rect(cell, "met1", kit.box(min(inner.left, outer.left), y - 0.5,
                                       max(inner.right, outer.right), y + 0.5))
y = island.sides["right"].center().y
kit.rect(cell, "met1", kit.box(island.sides["right"].left, y - 0.5, substrate.sides["right"].right, y + 0.5))

# MET3 COLUMNS
columns = []


def link(tracks, near, ends=()):
    """met3 column at a free x near `near` with a via2 on each track."""
    low = max(track.left for track in tracks) + 0.35
    high = min(track.right for track in tracks) - 0.35
    ys = [track.center().y for track in tracks] + list(ends)
    bottom, top = min(ys), max(ys)
    clash = [x for x, b, t in columns if b < top + 1.0 and t > bottom - 1.0]
    steps = int((high - low) / kit.GRID) + 1
    options = sorted((kit.snap(low + k * kit.GRID) for k in range(steps)), key=lambda x: abs(x - near))
    x = next(x for x in options if all(abs(x - other) >= PITCH for other in clash))
    columns.append((x, bottom, top))
    kit.riser(cell, x, tracks, bottom, top)
    return x


def tracks(net, *rows):
    return [row.track(net) for row in rows]


def extend(track, x):
    """Run a met2 track on to x."""
    return kit.rect(cell, "met2", kit.box(min(x, track.left), track.bottom, max(x, track.right), track.top))


unit_rows = (unit_low, unit_high)
top = edge.top - 0.25
bottom = edge.bottom + 0.25
stack_row, rstack_row, rvin_row = (lower[name][0] for name in ("stack", "rstack", "rvin"))

nbias_x = link(tracks("nbias", sink, *unit_rows), sink.box.center().x - 20, (top,))
offset_x = link(tracks("offset", units, stack_row), stack_row.box.center().x, (top,))
vdd_x = link(tracks("vdd", upper, replica, *unit_rows), unit_high.box.right - 4, (top,))
range_x = link(tracks("range", switch), switch.box.center().x, (bottom,))
link(tracks("offset", switch, units), switch.box.center().x)
link(tracks("wide1", switch, units), switch.box.center().x)
iref_x = link(tracks("iref", *unit_rows), unit_low.box.left + 3)
link(tracks("offdiode", units, *unit_rows), units.box.center().x)
link(tracks("stack", upper, stack_row), stack_row.box.center().x - 6)
link(tracks("rstack", upper, rstack_row), rstack_row.box.center().x)
link(tracks("roffset", units, rstack_row), rstack_row.box.center().x + 6)
link(tracks("roffset", units, rvin_row), rvin_row.box.center().x - 6)
link(tracks("vss", units, rvin_row), rvin_row.box.center().x + 6)
link(tracks("rvin", upper, replica, rvin_row), rvin_row.box.center().x)
link(tracks("rdiff", replica, rcas), rcas.box.center().x)
link(tracks("rsink", rcas, sink), rcas.box.center().x + 3)
link(tracks("vss", units, sink), sink.box.center().x)
leak_x = link(tracks("leak", sink, upper), sink.box.center().x + 20)
reach = refractory.box.right
thr_x = link([threshold.track("thr")] + [extend(row.track("thr"), reach) for row in unit_rows],
             threshold.box.center().x)
refr_x = link([refractory.track("refr")] + [extend(row.track("refr"), reach) for row in unit_rows],
              refractory.box.center().x)


# MET4 SPURS TO THE SIDES
def spur(name, x, y, side):
    kit.via_stack(cell, x, y, "met3", "met4")
    end = edge.right if side == "right" else edge.left
    kit.rect(cell, "met4", kit.box(min(x, end), y - 0.25, max(x, end), y + 0.25))
    inward = -1.0 if side == "right" else 1.0
    kit.port(cell, name, "met4", kit.box(min(end, end + inward), y - 0.25, max(end, end + inward), y + 0.25))


spur("leak", leak_x, units.box.top + 1.0, "right")
spur("thr", thr_x, island.outer.top + 1.0, "right")
spur("refr", refr_x, island.outer.top + 3.0, "right")
spur("iref", iref_x, unit_low.track("iref").center().y, "left")

# PORTS
for name, x in (("nbias", nbias_x), ("offset", offset_x), ("vdd", vdd_x)):
    kit.port(cell, name, "met3", kit.box(x - 0.25, edge.top - 1.0, x + 0.25, edge.top))
kit.port(cell, "range", "met3", kit.box(range_x - 0.25, edge.bottom, range_x + 0.25, edge.bottom + 1.0))
kit.port(cell, "vss", "met1", substrate.sides["bottom"])

kit.save(layout, os.path.join(ROOT, "build", "gds", "mirror_bank.gds"))
