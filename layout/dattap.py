import os
from dataclasses import dataclass

import klayout.db as db

import sky130 as kit

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds")
METAL = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}

GAP = 8.0      # input stage to mirror bank, room for reset, range and iref
MARGIN = 5.0   # mirror bank to the right edge, room for the neuron biases
PITCH = 1.0    # channel tracks and parallel met3 runs
CLEAR = 1.5    # channel to the leaves

layout, top = kit.start("dattap")


# LEAVES
@dataclass
class Leaf:
    box: db.DBox
    pins: dict     # name: pin box
    tracks: dict   # name: the straight run of metal under the pin


def read(name):
    """Copy build/gds/<name>.gds in and find its pins and the tracks under them."""
    source = db.Layout()
    source.read(os.path.join(GDS, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    pins, tracks = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 16 or info.layer not in METAL:
            continue
        metal = db.Region(cell.begin_shapes_rec(layout.layer(info.layer, 20)))
        for text in cell.shapes(index).each(db.Shapes.STexts):
            spot = text.dtext.trans.disp.to_p()
            area = next(s.dbox for s in cell.shapes(index).each(db.Shapes.SBoxes) if s.dbox.contains(spot))
            band = metal & db.Region(kit.box(-1e4, area.bottom, 1e4, area.top).to_itype(layout.dbu))
            piece = next(p for p in band.merged().each() if p.bbox().contains(spot.to_itype(layout.dbu)))
            pins[text.dtext.string] = area
            tracks[text.dtext.string] = piece.bbox().to_dtype(layout.dbu)
    return cell, pins, tracks


parts = {name: read(name) for name in ("input_stage", "level_stage", "transconductor", "mirror_bank", "neuron",
                                       "plate_driver")}


def size(name):
    return parts[name][0].dbbox()


def place(name, left, bottom, flip=False):
    """Instance with its bounding box's lower left at (left, bottom); flip mirrors it top to bottom."""
    cell, pins, tracks = parts[name]
    orient = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0)
    bounds = cell.dbbox().transformed(orient)
    move = db.DTrans(db.DVector(kit.snap(left - bounds.left), kit.snap(bottom - bounds.bottom))) * orient
    top.insert(db.DCellInstArray(cell.cell_index(), move))
    return Leaf(cell.dbbox().transformed(move),
                {net: area.transformed(move) for net, area in pins.items()},
                {net: area.transformed(move) for net, area in tracks.items()})


# WIRES
def wire(metal, x0, y0, x1, y1, width):
    half = width / 2
    return kit.rect(top, metal, kit.box(min(x0, x1) - half, min(y0, y1) - half,
                                        max(x0, x1) + half, max(y0, y1) + half))


def across(x0, x1, y):
    return wire("met2", x0, y, x1, y, 0.4)


def down(x, y0, y1, metal="met3"):
    return wire(metal, x, y0, x, y1, 0.5)


def via(x, y, bottom="met2", upper="met3"):
    kit.via_stack(top, x, kit.snap(y), bottom, upper)


def lane(x, y0, y1):
    """met3 between two met2 runs, a via2 at each end."""
    down(x, y0, y1)
    via(x, y0)
    via(x, y1)


def free(near, y0, y1, low, high):
    """x nearest `near` where a met3 run from y0 to y1 keeps clear of all met3 and capm."""
    blocks = []
    for name, margin in (("met3", 0.75), ("capm", 1.65)):
        for item in top.begin_shapes_rec(kit.layer(top, name)).each():
            area = item.shape().dbbox().transformed(item.dtrans())
            if area.top > min(y0, y1) - margin and area.bottom < max(y0, y1) + margin:
                blocks.append((area.left - margin, area.right + margin))
    steps = int((high - low) / kit.GRID)
    options = sorted((kit.snap(low + k * kit.GRID) for k in range(steps + 1)), key=lambda x: abs(x - near))
    return next(x for x in options if all(not a < x < b for a, b in blocks))


def inside(*areas, margin=0.5):
    return max(a.left for a in areas) + margin, min(a.right for a in areas) - margin


# FLOORPLAN
# Top row: input stage, gate on the left edge, and the mirror bank flipped so
# range faces up and the bias outputs face down. Bottom row: level stage,
# transconductor, plate driver and neuron under a channel of met2 tracks.
NETS = ["nbias", "offset", "vdd", "iref", "leak", "thr", "refr"]
row_top = size("neuron").height()
mirror_bottom = kit.snap(row_top + 2 * CLEAR + (len(NETS) - 1) * PITCH + 0.4)
channel = {net: kit.snap(mirror_bottom - CLEAR - 0.2 - k * PITCH) for k, net in enumerate(NETS)}
top_edge = mirror_bottom + size("mirror_bank").height()

left = 1.0
inputs = place("input_stage", left, top_edge - size("input_stage").height())
mirror = place("mirror_bank", inputs.box.right + GAP, mirror_bottom, flip=True)
level = place("level_stage", left, row_top - size("level_stage").height())

# exc leaves the transconductor straight at the neuron's exc pin
gm_cell, gm_pins, _ = parts["transconductor"]
neuron_cell, neuron_pins, _ = parts["neuron"]
exc_y = neuron_pins["exc"].center().y - neuron_cell.dbbox().bottom
gm = place("transconductor", level.box.right + 5.0, exc_y - (gm_pins["exc"].center().y - gm_cell.dbbox().bottom))

# The plate driver sits under exc, its plate pin on the bottom edge. The
# neuron moves right where the driver and the neuron's bias drops need it.
driver = place("plate_driver", gm.box.right + CLEAR, 0.0)
neuron_left = max(mirror.box.right - size("neuron").width(), driver.box.right + CLEAR + 1.5 + 3 * PITCH)
neuron = place("neuron", neuron_left, 0.0)

edge_top = top_edge + 3.0
edge_right = max(mirror.box.right, neuron.box.right) + MARGIN
taps = {net: [] for net in NETS}   # x of every drop onto a channel track

# TAXEL
gate = inputs.pins["gate"]
kit.port(top, "taxel", "met2", kit.box(0.0, gate.bottom, gate.left + 0.5, gate.top))

# RESET AND RANGE, UP THE GAP FROM THE RIGHT EDGE
# The upper pin takes the inner column, so the lower one's stub passes under clear.
x = inputs.box.right + 1.5
columns = {}
for net in sorted(("reset", "range"), key=lambda net: -inputs.pins[net].center().y):
    area = inputs.pins[net]
    y = area.center().y
    across(area.right - 0.5, x, y)
    via(x, y)
    down(x, y, edge_top - 0.25)
    kit.port(top, net, "met3", kit.box(x - 0.25, edge_top - 1.0, x + 0.25, edge_top))
    columns[net] = x
    x += PITCH
target = mirror.pins["range"]
y = top_edge + 1.2
wire("met3", columns["range"], y, target.center().x, y, 0.5)
down(target.center().x, y, target.center().y)

# INPUT STAGE
span = inside(inputs.tracks["diff"], level.tracks["diff"])
x = free(sum(span) / 2, level.tracks["diff"].center().y, inputs.tracks["diff"].center().y, *span)
lane(x, level.tracks["diff"].center().y, inputs.tracks["diff"].center().y)
for net in ("vdd", "nbias"):
    track = inputs.tracks[net]
    low, high = inside(track)
    x = free((low + high) / 2, channel[net], track.center().y, low, high)
    lane(x, channel[net], track.center().y)
    taps[net].append(x)

# LEVEL STAGE AND TRANSCONDUCTOR
for part, net in ((level, "offset"), (level, "nbias"), (level, "vdd"), (gm, "vdd")):
    track = part.tracks[net]
    low, high = inside(track)
    x = free((low + high) / 2, channel[net], track.center().y, low, high)
    lane(x, channel[net], track.center().y)
    taps[net].append(x)
x = kit.snap((level.box.right + gm.box.left) / 2)
upper, lower = level.tracks["vin"], gm.tracks["vin"]
across(upper.right - 0.5, x, upper.center().y)
across(x, lower.left + 0.5, lower.center().y)
lane(x, lower.center().y, upper.center().y)
across(gm.tracks["exc"].right - 0.5, neuron.pins["exc"].left + 0.5, neuron.pins["exc"].center().y)

# MIRROR BANK OUTPUTS
for net in ("nbias", "offset", "vdd"):
    area = mirror.pins[net]
    down(area.center().x, area.center().y, channel[net])
    via(area.center().x, channel[net])
    taps[net].append(area.center().x)
area = mirror.pins["iref"]
via(area.center().x, area.center().y, "met3", "met4")
x = free(inputs.box.right + GAP - 2.5, channel["iref"], area.center().y, inputs.box.right + 1.0, mirror.box.left - 1.0)
wire("met3", x, area.center().y, area.center().x, area.center().y, 0.5)
down(x, area.center().y, channel["iref"])
via(x, channel["iref"])
taps["iref"].append(x)

# NEURON BIASES
# Out of the mirror's right edge, down the margin and along the channel to the
# neuron's left edge. The highest pin takes the outer column, so no stub crosses.
order = sorted(("leak", "thr", "refr"), key=lambda net: mirror.pins[net].center().y)
for k, net in enumerate(order):
    area = mirror.pins[net]
    x = mirror.box.right + 1.5 + k * PITCH
    via(area.center().x, area.center().y, "met3", "met4")
    wire("met3", area.center().x, area.center().y, x, area.center().y, 0.5)
    down(x, area.center().y, channel[net])
    via(x, channel[net])
    taps[net].append(x)
    target = neuron.pins[net]
    x = neuron.box.left - 1.5 - k * PITCH
    lane(x, target.center().y, channel[net])
    across(x, target.left + 0.5, target.center().y)
    taps[net].append(x)
area = neuron.pins["vdd"]
down(area.center().x, channel["vdd"], area.center().y)
via(area.center().x, channel["vdd"])
taps["vdd"].append(area.center().x)

# PLATE DRIVER
# vdd and nbias rise on met3 to the channel, stepping aside above the driver
# where the mirror bank's drops come down. PLATE is as sensitive as the gate,
# so its port is the driver's own pin on the bottom edge, with no wire, far
# from every digital line.
y = driver.box.top + 1.0
for net in ("vdd", "nbias"):
    area = driver.pins[net]
    x = free(area.center().x, y, channel[net], area.center().x - 4.0, area.center().x + 4.0)
    down(area.center().x, area.center().y, y)
    wire("met3", area.center().x, y, x, y, 0.5)
    down(x, y, channel[net])
    via(x, channel[net])
    taps[net].append(x)
kit.port(top, "plate", "met4", driver.pins["plate"])

# SPIKE
area = neuron.pins["spike"]
across(area.right - 0.5, edge_right - 0.2, area.center().y)
kit.port(top, "spike", "met2", kit.box(edge_right - 1.0, area.bottom, edge_right, area.top))

# CHANNEL
taps["vdd"].append(0.2)
taps["iref"].append(0.2)
for net, xs in taps.items():
    across(min(xs), max(xs), channel[net])
for net in ("vdd", "iref"):
    y = channel[net]
    kit.port(top, net, "met2", kit.box(0.0, y - 0.2, 1.0, y + 0.2))

# VSS STRAPS BETWEEN SUBSTRATE RINGS
# Each strap ends 0.3 um inside a leaf's box, on its ring's met1.
inner = 0.3
y = inputs.box.bottom + 20.0
kit.rect(top, "met1", kit.box(inputs.box.right - inner, y - 0.5, mirror.box.left + inner, y + 0.5))
x = left + 10.0
kit.rect(top, "met1", kit.box(x - 0.5, level.box.top - inner, x + 0.5, inputs.box.bottom + inner))
x = neuron.box.center().x
kit.rect(top, "met1", kit.box(x - 0.5, neuron.box.top - inner, x + 0.5, mirror.box.bottom + inner))
y = gm.box.bottom + 1.0
for west, east in ((level, gm), (gm, driver), (driver, neuron)):
    kit.rect(top, "met1", kit.box(west.box.right - inner, y - 0.5, east.box.left + inner, y + 0.5))
y = level.box.bottom + 4.0
kit.port(top, "vss", "met1", kit.box(0.0, y - 0.5, level.box.left + inner, y + 0.5))

kit.save(layout, os.path.join(GDS, "dattap.gds"))
