import os

import klayout.db as db

import sky130 as kit

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# SIZES (finger width, length)
TWIN = (6, 8)             # XMtwin and the XMup twins
SINK = (8, 8)             # XMcopy units
PLATE_SINK = (8, 16)      # half of XMplate
SHIFT = (16, 4)           # XMn units
FOLLOWER = (0.42, 4)      # XMp units
CAP = 31.5

GAP = 0.8                 # between rows
PITCH = 1.0               # met3 columns
MIM_CLEAR = 1.65          # capm to the centre of a met3 column

# ISOLATED P-WELL
# An n-well ring over the deep n-well's edge: 1.1 um inside it, 0.5 um
# outside, with its n-tap in the middle.
DNWELL = (64, 18)
RING = 1.6
DEEP = 1.1
RING_TAP = 0.65
POCKET = 0.4              # p-well content to the ring
DEEP_SPACE = 4.5          # deep n-well to any other n-well

layout, cell = kit.start("plate_driver")


def depth(fingers):
    gates = len(dict.fromkeys(gate for _, gate, _ in fingers))
    return 0.9 + 0.4 + (gates - 1) * 0.7


def place(kind, size, fingers, left, floor):
    """Row with its box's lower left corner at (left, floor)."""
    w, l = size
    x = left + kit.IMPLANT + kit.joins(fingers)
    return kit.mosfet_row(cell, kind, w, l, fingers, x, floor + depth(fingers))


def extend(track, x):
    """Run a met2 track on to x."""
    return kit.rect(cell, "met2", kit.box(min(x, track.left), track.bottom, max(x, track.right), track.top))


def drop(track, x):
    """Run a met2 track on to x and join it to the met1 below there."""
    extend(track, x)
    kit.via_stack(cell, x, track.center().y, "met1", "met2")


def column(x, tracks, top=None):
    """met3 at x over the tracks, on up to top where given; a via2 on each track."""
    ys = [track.center().y for track in tracks]
    kit.riser(cell, x, tracks, min(ys), max(ys) if top is None else top - 0.25)


def isolated_well(inner):
    """n-well ring with its n-tap over a deep n-well around inner, which stays p-well."""
    inside = inner.enlarged(RING_TAP, RING_TAP)
    lanes = inside.enlarged(kit.TAP, kit.TAP)
    sides = {
        "bottom": kit.box(lanes.left, lanes.bottom, lanes.right, inside.bottom),
        "top": kit.box(lanes.left, inside.top, lanes.right, lanes.top),
        "left": kit.box(lanes.left, lanes.bottom, inside.left, lanes.top),
        "right": kit.box(inside.right, lanes.bottom, lanes.right, lanes.top),
    }
    for name, side in sides.items():
        along = name in ("bottom", "top")
        kit.tap_lane(cell, side, "n", 0.2 if along else kit.TAP + 0.2, along)
    outer = inner.enlarged(RING, RING)
    for area in (kit.box(outer.left, outer.bottom, outer.right, inner.bottom),
                 kit.box(outer.left, inner.top, outer.right, outer.top),
                 kit.box(outer.left, inner.bottom, inner.left, inner.top),
                 kit.box(inner.right, inner.bottom, outer.right, inner.top)):
        kit.rect(cell, "nwell", area)
    cell.shapes(layout.layer(*DNWELL)).insert(inner.enlarged(DEEP, DEEP))
    return kit.Ring(inside, lanes, sides), outer


# NBIAS SINKS
# XMplate's two halves under XMcopy's two units, with a p-tap strip between
# them. The MIM lies over both rows.
plate_sink = place("nfet", PLATE_SINK, kit.orient("PP", {"P": ("plate", "nbias", "vss")}), 0.0, 0.0)
sink = place("nfet", SINK, kit.orient("CC", {"C": ("copy", "nbias", "vss")}), 0.0, plate_sink.box.top + GAP)
strip_y = kit.snap((plate_sink.box.top + sink.box.bottom) / 2)

# TWIN AND ITS MIRROR, ONE ROW IN A VDD WELL
# XMtwin between the two XMup units, so the 1:2 mirror shares its centroid.
twin_fingers = [("up", "copy", "vdd"), ("vdd", "copy", "copy"), ("vdd", "copy", "up")]
twin = place("pfet", TWIN, twin_fingers, 0.0, sink.box.top + GAP + kit.WELL + kit.TAP + 0.5)
vdd_well = kit.well(cell, kit.even(twin.box))
kit.tie(cell, twin.track("vdd"), vdd_well, sides=("left",))
vdd_edge = vdd_well.outer.enlarged(kit.WELL, kit.WELL)

# DECOUPLING MIM
cap = kit.mim(cell, kit.MIM_PLATE, plate_sink.box.bottom + kit.MIM_PLATE, CAP, CAP)

# MET3 COLUMNS
# XMplate's drain rises to met4 first, then nbias, copy and up, each column
# reached from the left by the rows under the MIM and from the right by the
# level shifter.
first = kit.snap(cap.capm.right + MIM_CLEAR)
columns = {net: first + k * PITCH for k, net in enumerate(("plate", "nbias", "copy", "up"))}

# LEVEL SHIFTER IN ITS ISOLATED P-WELL
# Four units in one row, body on copy. A p-tap strip on each side keeps
# every finger within reach of a tap. Magic grows its p-well from diffusion
# and tap and closes gaps under 0.84 um, so the right-hand strip lies close
# enough for the fingers' p-well to join it.
shift_fingers = kit.orient("NNNN", {"N": ("up", "up", "copy")})
ring_left = max(plate_sink.box.right + 0.5, sink.box.right + 0.5,
                vdd_edge.right + DEEP_SPACE - (RING - DEEP) + 0.2)
left_tap = ring_left + RING + POCKET
low = left_tap + kit.TAP + 1.1
shift = place("nfet", SHIFT, shift_fingers, low - kit.IMPLANT - kit.joins(shift_fingers), RING + POCKET)
high = shift.box.right - kit.IMPLANT
taps = [kit.tap_strip(cell, kit.box(left_tap, shift.box.bottom, left_tap + kit.TAP, shift.box.top), "p"),
        kit.tap_strip(cell, kit.box(high + 0.5, shift.box.bottom, high + 0.5 + kit.TAP, shift.box.top), "p")]
shift_ring, shift_edge = isolated_well((shift.box + taps[0] + taps[1]).enlarged(POCKET, POCKET))
for tap in taps:
    drop(shift.track("copy"), tap.center().x)

# FOLLOWER IN ITS OWN WELL ON UP
follower_fingers = kit.orient("AA", {"A": ("plate", "plate", "up")})
deep_top = shift_edge.top - (RING - DEEP)
follower = place("pfet", FOLLOWER, follower_fingers, shift_edge.left + kit.WELL + kit.TAP + 0.5,
                 deep_top + DEEP_SPACE + kit.WELL + kit.TAP + 0.5 + 0.2)
up_well = kit.well(cell, kit.even(follower.box))
kit.tie(cell, follower.track("up"), up_well)

# COLUMNS
nbias_tracks = [extend(row.track("nbias"), columns["nbias"]) for row in (plate_sink, sink)]
column(columns["copy"], [extend(track, columns["copy"]) for track in
                         (shift.track("copy"), sink.track("copy"), twin.track("copy", 1))])
column(columns["up"], [extend(track, columns["up"]) for track in
                       (shift.track("up", 1), twin.track("up"), follower.track("up"))])

# PLATE ON MET4
# XMplate's drain rises beside the MIM, the follower's over its well, and
# both run on met4 to the top plate.
track = extend(plate_sink.track("plate"), columns["plate"])
kit.via_stack(cell, columns["plate"], track.center().y, "met2", "met4")
kit.rect(cell, "met4", kit.box(cap.capm.right - 1.0, track.bottom - 0.05, columns["plate"] + 0.25, track.top + 0.05))
track = follower.track("plate", 1)
plate_x = kit.snap(track.right - 0.4)
kit.via_stack(cell, plate_x, track.center().y, "met2", "met4")
kit.rect(cell, "met4", kit.box(cap.capm.right - 1.0, track.bottom - 0.05, plate_x + 0.25, track.top + 0.05))

# DEEP N-WELL RING TO THE VDD WELL
# met1 down from the vdd well and across to the ring, under the MIM and the columns
x = kit.snap(vdd_well.sides["bottom"].right - 1.5)
y = kit.snap(sink.box.bottom + 2.0)
kit.rect(cell, "met1", kit.box(x - 0.5, y - 0.5, x + 0.5, vdd_well.sides["bottom"].top))
kit.rect(cell, "met1", kit.box(x - 0.5, y - 0.5, shift_ring.sides["left"].right, y + 0.5))

# SUBSTRATE RING ON VSS
substrate = kit.substrate_ring(cell)
edge = substrate.outer
for row in (plate_sink, sink):
    kit.tie(cell, row.track("vss"), substrate, sides=("left",))
kit.tap_strip(cell, kit.box(substrate.inner.left, strip_y - kit.TAP / 2, plate_sink.box.right,
                            strip_y + kit.TAP / 2), "p")

# MIM bottom plate to the ring
floor = substrate.sides["bottom"].center().y
plate = cap.bottom
kit.rect(cell, "met3", kit.box(plate.left, floor - 0.25, plate.right, plate.bottom))
for k in range(int((plate.width() - 1.0) // 2.0) + 1):
    kit.via_stack(cell, kit.snap(plate.left + 0.5 + k * 2.0), floor, "met1", "met3")

# PORTS
column(columns["nbias"], nbias_tracks, edge.top)
kit.port(cell, "nbias", "met3", kit.box(columns["nbias"] - 0.25, edge.top - 1.0, columns["nbias"] + 0.25, edge.top))
vdd_x = kit.snap(vdd_well.outer.right - 2.0)
y = vdd_well.sides["top"].center().y
kit.via_stack(cell, vdd_x, y, "met1", "met3")
kit.rect(cell, "met3", kit.box(vdd_x - 0.25, y - 0.25, vdd_x + 0.25, edge.top))
kit.port(cell, "vdd", "met3", kit.box(vdd_x - 0.25, edge.top - 1.0, vdd_x + 0.25, edge.top))
x = cap.capm.center().x
kit.rect(cell, "met4", kit.box(x - 1.0, edge.bottom, x + 1.0, cap.capm.bottom + 1.0))
kit.port(cell, "plate", "met4", kit.box(x - 1.0, edge.bottom, x + 1.0, edge.bottom + 1.0))
kit.port(cell, "vss", "met1", substrate.sides["bottom"])

# ring corner to the origin
cell.transform(db.DTrans(-edge.left, -edge.bottom))
kit.save(layout, os.path.join(ROOT, "build", "gds", "plate_driver.gds"))
