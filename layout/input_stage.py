import os

import klayout.db as db

import sky130 as kit

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

layout, cell = kit.start("input_stage")


def flipped(draw, level, height):
    """Draw into a scratch cell, then copy it upside down with scratch height level at height."""
    scratch = layout.create_cell("flip")
    parts = draw(scratch)
    flip = db.DTrans(db.DTrans.M0, db.DVector(0, height + level(parts)))
    for index in layout.layer_indexes():
        cell.shapes(index).insert(scratch.shapes(index), flip.to_itype(layout.dbu))
    layout.delete_cell(scratch.cell_index())
    return flip, parts


def moved_row(row, flip):
    tracks = {net: [track.transformed(flip) for track in boxes] for net, boxes in row.tracks.items()}
    return kit.Row(row.box.transformed(flip), tracks, row.gates)


def moved_ring(ring, flip):
    swap = {"bottom": "top", "top": "bottom", "left": "left", "right": "right"}
    sides = {swap[name]: side.transformed(flip) for name, side in ring.sides.items()}
    return kit.Ring(ring.inner.transformed(flip), ring.outer.transformed(flip), sides)


def wire(metal, x0, y0, x1, y1, width=0.4):
    half = width / 2
    return kit.rect(cell, metal, kit.box(min(x0, x1) - half, min(y0, y1) - half,
                                         max(x0, x1) + half, max(y0, y1) + half))


def extend(track, x):
    """Run a met2 track on to x."""
    return kit.rect(cell, "met2", kit.box(min(x, track.left), track.bottom, max(x, track.right), track.top))


def jumper(x, lower, upper):
    """met3 link at x between two met2 tracks."""
    y0, y1 = lower.center().y, upper.center().y
    kit.via_stack(cell, x, y0, "met2", "met3")
    kit.via_stack(cell, x, y1, "met2", "met3")
    wire("met3", x, y0, x, y1, 0.5)


# FEEDBACK ARRAY, A B A INSIDE A RING OF DUMMIES
UNIT = 10.0
GAP = 1.6
CHANNEL = 2.2   # gap above the middle row, room for the plate taps
PITCH = UNIT + GAP
columns = [i * PITCH for i in range(5)]
rows = [0.0, PITCH, 2 * PITCH + CHANNEL - GAP]
units = {(i, j): kit.mim(cell, columns[i], rows[j], UNIT, UNIT) for i in range(5) for j in range(3)}
first, centre, second = units[(1, 1)], units[(2, 1)], units[(3, 1)]


def bridge(a, b):
    """Join two neighbouring dummies on met3 and met4, with via3 in the gap."""
    low, high = units[a].capm, units[b].capm
    if a[1] == b[1]:
        gap = kit.box(low.right, low.bottom, high.left, low.top)
        plate, field = gap.enlarged(0, kit.MIM_PLATE), gap.enlarged(-0.45, -1.0)
    else:
        gap = kit.box(low.left, low.top, low.right, high.bottom)
        plate, field = gap.enlarged(kit.MIM_PLATE, 0), gap.enlarged(-1.0, -0.45)
    kit.rect(cell, "met3", plate)
    kit.rect(cell, "met4", gap)
    kit.cuts(cell, "via3", field)


# the gate leaves through the bottom row between columns 0 and 1, so no bridge there
for i in range(1, 4):
    bridge((i, 0), (i + 1, 0))
for i in range(4):
    bridge((i, 2), (i + 1, 2))
for i in (0, 4):
    bridge((i, 0), (i, 1))
    bridge((i, 1), (i, 2))

# top plates of A and B
kit.rect(cell, "met4", kit.box(first.capm.right, first.capm.bottom, centre.capm.left, first.capm.top))
kit.rect(cell, "met4", kit.box(centre.capm.right, centre.capm.bottom, second.capm.left, first.capm.top))

# bottom plate taps in the channel
channel = first.capm.top + 0.45
for unit in (first, centre, second):
    x = unit.capm.center().x
    kit.rect(cell, "met3", kit.box(x - 0.25, unit.capm.top, x + 0.25, unit.capm.top + 0.7))
    kit.via_stack(cell, x, channel, "met2", "met3")
diff_y = first.capm.top - 1.0   # under the A and B plates
for unit in (first, second):
    wire("met2", unit.capm.center().x, diff_y, unit.capm.center().x, channel)
bottom_y = rows[2] + 1.0        # under the top dummies
wire("met2", centre.capm.center().x, channel, centre.capm.center().x, bottom_y)

# MP_DIFF AND ITS PARK TWIN, 24/8 EACH AS TWO FINGERS
# Drawn upside down so the gate track faces the array.
GATE_Y = -3.0
P_FINGERS = [("vdd", "vdd", "vdd"), ("vdd", "park", "park"), ("diff", "gate", "vdd"),
             ("vdd", "gate", "diff"), ("park", "park", "vdd"), ("vdd", "vdd", "vdd")]


def draw_pmos(target):
    row = kit.mosfet_row(target, "pfet", 12, 8, P_FINGERS, x=1.6)
    ring = kit.well(target, row.box)
    kit.tie(target, row.track("vdd"), ring)
    return row, ring


flip, (pmos, pwell) = flipped(draw_pmos, lambda parts: parts[0].track("gate").center().y, GATE_Y)
pmos, pwell = moved_row(pmos, flip), moved_ring(pwell, flip)
pmos_well_edge = pwell.outer.enlarged(kit.WELL, kit.WELL)

# gate exit from the array down to the gate track
exit_x = (columns[0] + UNIT + columns[1]) / 2
kit.rect(cell, "met4", kit.box(exit_x - 0.4, GATE_Y, exit_x + 0.4, first.capm.bottom + 2.0))
kit.rect(cell, "met4", kit.box(exit_x - 0.4, first.capm.bottom, first.capm.left, first.capm.bottom + 2.0))
kit.via_stack(cell, exit_x, GATE_Y, "met2", "met4")

# MN_DIFF AND ITS PARK TWIN, 32/8 EACH AS TWO FINGERS
N_FINGERS = [("vss", "vss", "vss"), ("vss", "nbias", "park_sink"), ("sink", "nbias", "vss"),
             ("vss", "nbias", "sink"), ("park_sink", "nbias", "vss"), ("vss", "vss", "vss")]
n_top = pmos_well_edge.bottom - 1.0 - 0.5 - kit.TAP
n_y = n_top - (16 + 0.5 + 3 * 0.7 - 0.3)
nmos = kit.mosfet_row(cell, "nfet", 16, 8, N_FINGERS, x=1.6, y=n_y)

# THEIR CASCODES, 32/2 EACH AS FOUR FINGERS, UNDER THEM
C_FINGERS = [("sink", "park", "diff"), ("diff", "park", "sink")] * 2 + \
            [("park_sink", "park", "park"), ("park", "park", "park_sink")] * 2
c_y = nmos.box.bottom - 1.3 - (8 + 0.5 + 4 * 0.7 - 0.3)
cascode = kit.mosfet_row(cell, "nfet", 8, 2, C_FINGERS, x=1.6 + kit.joins(C_FINGERS), y=c_y)
nring = kit.tap_ring(cell, nmos.box + cascode.box, "p")
kit.tie(cell, nmos.track("vss"), nring)
# a tap between the rows keeps the sinks' middle fingers within 15 um of one
kit.tap_strip(cell, kit.box(nring.inner.left, nmos.box.bottom - 0.9, nring.inner.right, nmos.box.bottom - 0.61), "p")
for x, net in ((4.0, "sink"), (7.0, "park_sink")):
    jumper(x, cascode.track(net), nmos.track(net))
for x in (12.0, 16.0):
    jumper(x, cascode.track("park", 1), pmos.track("park", 1))

# RESET T-SWITCH
ys = GATE_Y - 1.7   # puts the drain tracks of the 1 um devices on the gate track
x = pmos_well_edge.right + 1.27 + 1.095 + 0.05

# Gate side at the least width, its top edge in line with the others so the
# drain tracks line up. Its drain on the gate is trimmed to the least the
# contact allows: the contact sits at the poly spacing with the least
# enclosure behind it.
SWITCH_W = 0.42
DRAIN = 0.27
sgate = kit.mosfet(cell, "pfet", SWITCH_W, 0.15, 1, "gate", "reset_b", "middle", x=x, y=ys + 1 - SWITCH_W)
sy, poly_x = ys + 1 - SWITCH_W, x + 0.33
trim = kit.box(x - 0.01, sy - 0.05, poly_x - 0.01, sgate.track("gate").bottom - 0.01)
for name in ("diff", "licon", "li", "mcon", "met1"):
    for shape in list(cell.shapes(kit.layer(cell, name)).each_overlapping(trim.to_itype(layout.dbu))):
        cell.shapes(kit.layer(cell, name)).erase(shape)
for name in ("via1",):
    column = kit.box(x - 0.01, sy, poly_x - 0.01, sgate.track("gate").top)
    for shape in list(cell.shapes(kit.layer(cell, name)).each_overlapping(column.to_itype(layout.dbu))):
        cell.shapes(kit.layer(cell, name)).erase(shape)
kit.rect(cell, "diff", kit.box(poly_x - DRAIN, sy, x + 0.33 + 0.15 + 0.33, sy + SWITCH_W))
contact_x = poly_x - 0.055 - 0.085
strap = kit.contact_column(cell, contact_x, sy, sy + SWITCH_W)
track = sgate.track("gate")
kit.rect(cell, "met1", kit.box(strap.left, strap.bottom, strap.right, track.top))
kit.via_stack(cell, contact_x, track.center().y, "met1", "met2")

# reset_b drops from the narrow device's gate track to the others' level
low = sgate.track("reset_b")
reset_y = low.center().y - (1 - SWITCH_W)
kit.rect(cell, "met2", kit.box(low.left, reset_y - 0.2, low.right, low.top))
sgate.box = sgate.box + kit.box(low.left, reset_y - 0.2, low.right, low.top)
sgate_well = kit.well(cell, sgate.box)
kit.tie(cell, pmos.track("park"), sgate_well, sides=("left",))
extend(pmos.track("gate"), sgate.track("gate").left)

# the clamp gets its own p-tap ring: no other tap lies within 15 um
x = sgate_well.outer.right + kit.WELL + 0.5 + 0.5 + kit.TAP + kit.IMPLANT
clamp = kit.mosfet(cell, "nfet", 0.42, 0.15, 1, "park", "reset_b", "middle", x=x, y=ys)
clamp_ring = kit.tap_ring(cell, clamp.box, "p")
kit.tie(cell, clamp.track("park"), sgate_well, sides=("right",))

x = clamp_ring.outer.right + 0.5 + 1.095
sdiff = kit.mosfet(cell, "pfet", 1, 0.15, 1, "diff", "reset_b", "middle", x=x, y=ys)
sdiff_well = kit.well(cell, sdiff.box)
kit.tie(cell, sdiff.track("diff"), sdiff_well)

middle = sgate.track("middle")
kit.rect(cell, "met2", kit.box(middle.left, middle.bottom, sdiff.track("middle").right, middle.top))
kit.rect(cell, "met2", kit.box(clamp.track("middle").left, clamp.track("middle").bottom,
                               clamp.track("middle").right, middle.top))

# RIGHT-HAND VERTICALS
x_diff = max(units[(4, 1)].capm.right + 1.6, sdiff_well.outer.right + kit.WELL + 0.6)
x_reset = x_diff + 1.0
for track in (pmos.track("diff"), cascode.track("diff"), sdiff.track("diff")):
    extend(track, x_diff)
    kit.via_stack(cell, x_diff, track.center().y, "met2", "met3")
kit.via_stack(cell, x_diff, diff_y, "met2", "met3")
wire("met3", x_diff, cascode.track("diff").center().y, x_diff, diff_y, 0.5)
reset_bar = kit.box(sgate.track("reset_b").left, reset_y - 0.2, x_reset + 0.2, reset_y + 0.2)
kit.rect(cell, "met2", reset_bar)

# INVERTERS AND RANGE SWITCHES
y_inverter, y_switch = 1.0, diff_y - 1.7
x_p = x_reset + 0.2 + 0.6 + 0.97 + 0.125
p_inverter = kit.mosfet_row(cell, "pfet", 0.84, 0.15, [("reset_b", "reset", "vdd"), ("vdd", "range", "range_b")],
                            x=x_p, y=y_inverter)
p_switch = kit.mosfet(cell, "pfet", 1, 0.15, 1, "diff", "range_b", "bottom", x=x_p, y=y_switch)
dwell = kit.well(cell, p_inverter.box + p_switch.box)
kit.tie(cell, p_inverter.track("vdd"), dwell)

x_n = dwell.outer.right + kit.WELL + 1.6
x_link = (dwell.outer.right + kit.WELL + x_n - 0.125) / 2
n_inverter = kit.mosfet_row(cell, "nfet", 0.42, 0.15, [("reset_b", "reset", "vss"), ("vss", "range", "range_b")],
                            x=x_n, y=y_inverter)
n_switch = kit.mosfet_row(cell, "nfet", 1, 0.15, [("park", "range_b", "bottom"), ("bottom", "range", "diff")],
                          x=x_n, y=y_switch)

# gates shared by the p and n rows
for net in ("reset", "range"):
    kit.rect(cell, "met2", kit.box(p_inverter.track(net).right, p_inverter.track(net).bottom,
                                   n_inverter.track(net).left, p_inverter.track(net).top))
kit.rect(cell, "met2", kit.box(p_switch.track("range_b").right, p_switch.track("range_b").bottom,
                               n_switch.track("range_b").left, p_switch.track("range_b").top))
kit.rect(cell, "met2", kit.box(p_switch.track("bottom").right, p_switch.track("bottom").bottom,
                               n_switch.track("bottom").left, p_switch.track("bottom").top))

# inverter outputs joined in the gap between the wells
for net in ("reset_b", "range_b"):
    upper, lower = p_inverter.track(net), n_inverter.track(net)
    kit.rect(cell, "met2", kit.box(upper.right, upper.bottom, x_link + 0.2, upper.top))
    kit.rect(cell, "met2", kit.box(x_link - 0.2, lower.bottom, lower.left, lower.top))
    wire("met2", x_link, lower.center().y, x_link, upper.center().y)
extend(p_switch.track("diff"), x_link)
extend(n_switch.track("diff"), x_link)
jumper(x_link, p_switch.track("diff"), n_switch.track("diff"))

# range and range_b up to the switches, right of the n rows
x_range_b = max(n_inverter.box.right, n_switch.box.right) + 0.6
x_range = x_range_b + 1.0
extend(n_inverter.track("range_b"), x_range_b)
extend(n_switch.track("range_b"), x_range_b)
jumper(x_range_b, n_inverter.track("range_b"), n_switch.track("range_b"))
extend(n_switch.track("range"), x_range)
jumper(x_range, n_inverter.track("range"), n_switch.track("range"))

# park from the clamp to the fine switch, up beside the array and over the
# inverters' well, clear of the reset and range lines
park = clamp.track("park")
park_x, switch_x = kit.snap(park.center().x), kit.snap(n_switch.track("park").left + 0.165)
park_y = kit.snap(n_switch.box.top + 1.3)
kit.via_stack(cell, park_x, park.center().y, "met2", "met3")
kit.via_stack(cell, switch_x, n_switch.track("park").center().y, "met2", "met3")
wire("met3", park_x, park.center().y, park_x, park_y, 0.5)
wire("met3", park_x, park_y, switch_x, park_y, 0.5)
wire("met3", switch_x, park_y, switch_x, n_switch.track("park").center().y, 0.5)

# reset_b down to the T-switch
extend(p_inverter.track("reset_b"), x_reset - 0.2)
wire("met2", x_reset, reset_bar.center().y, x_reset, p_inverter.track("reset_b").center().y)

# diff and bottom from the array
wire("met2", first.capm.center().x, diff_y, p_switch.track("diff").left, diff_y)
switch_bottom = p_switch.track("bottom").center().y
wire("met2", centre.capm.center().x, bottom_y, x_reset, bottom_y)
wire("met2", x_reset, bottom_y, x_reset, switch_bottom)
wire("met2", x_reset, switch_bottom, p_switch.track("bottom").left, switch_bottom)

# vdd to the inverter well
x_vdd = p_inverter.box.left + 0.4
vdd_track = pmos.track("vdd", 1)
extend(vdd_track, x_vdd + 0.2)
wire("met2", x_vdd, vdd_track.center().y, x_vdd, dwell.sides["bottom"].center().y)
kit.via_stack(cell, x_vdd, dwell.sides["bottom"].center().y, "met1", "met2")

# SUBSTRATE RING ON VSS
# on a 10 nm grid, so the ring's cuts stay on pitch
substrate = kit.substrate_ring(cell)
kit.tie(cell, n_inverter.track("vss"), substrate, sides=("right",))
middle_x = nring.outer.center().x
kit.rect(cell, "met1", kit.box(middle_x - 2, substrate.sides["bottom"].top, middle_x + 2, nring.outer.bottom))

# dummy plates to the ring
top_y = substrate.sides["top"].center().y
for i in range(5):
    x = units[(i, 2)].capm.center().x
    kit.rect(cell, "met3", kit.box(x - 0.25, units[(i, 2)].capm.top, x + 0.25, top_y + 0.25))
    kit.via_stack(cell, x, top_y, "met1", "met3")
left_x = substrate.sides["left"].center().x
for j in range(3):
    y = units[(0, j)].capm.center().y
    kit.rect(cell, "met3", kit.box(left_x - 0.25, y - 0.25, units[(0, j)].capm.left, y + 0.25))
    kit.via_stack(cell, left_x, y, "met1", "met3")

# PORTS
edge_left, edge_right = substrate.outer.left, substrate.outer.right
for name, track in (("gate", pmos.track("gate")), ("nbias", nmos.track("nbias"))):
    extend(track, edge_left)
    kit.port(cell, name, "met2", kit.box(edge_left, track.bottom, edge_left + 1.0, track.top))
for name in ("reset", "range"):
    track = n_inverter.track(name)
    extend(track, edge_right)
    kit.port(cell, name, "met2", kit.box(edge_right - 1.0, track.bottom, edge_right, track.top))
kit.port(cell, "vdd", "met2", vdd_track)
kit.port(cell, "diff", "met2", pmos.track("diff"))
kit.port(cell, "vss", "met1", substrate.sides["bottom"])

kit.save(layout, os.path.join(ROOT, "build", "gds", "input_stage.gds"))
