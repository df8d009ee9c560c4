import os
from dataclasses import dataclass, field

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

# RULES
GRID = 0.005
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.2, "via3": 0.2}
# square pad of each metal around a via, wide enough for every enclosure and area rule
PAD = {"li": 0.25, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}
IMPLANT = 0.125   # nsdm/psdm over diff
WELL = 0.18       # nwell over diff and tap
TAP = 0.29        # tap strip width
STUB = 0.26       # met1 strap over a contact column
MIM_PLATE = 0.14  # met3 around capm


def snap(value):
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))


def start(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def save(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def layer(cell, name, purpose=None):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype if purpose is None else purpose)


def rect(cell, name, area):
    cell.shapes(layer(cell, name)).insert(area)
    return area


def port(cell, name, metal, area):
    """Metal, pin shape and label that Magic and KLayout read as a port."""
    rect(cell, metal, area)
    cell.shapes(layer(cell, metal, 16)).insert(area)
    text = db.DText(name, db.DTrans(area.center().x, area.center().y))
    cell.shapes(layer(cell, metal, 16)).insert(text)
    cell.shapes(layer(cell, metal, 5)).insert(text)


# CONTACTS AND VIAS
def cuts(cell, cut, area):
    """Fill area with a centred array of cuts; at least one."""
    size, space = CUT[cut], CUT_SPACE[cut]
    pitch = size + space
    columns = max(1, int((area.width() + space + 1e-6) // pitch))
    rows = max(1, int((area.height() + space + 1e-6) // pitch))
    x0 = area.center().x - (columns * pitch - space) / 2
    y0 = area.center().y - (rows * pitch - space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            rect(cell, cut, box(x, y, x + size, y + size))


def via_stack(cell, x, y, bottom, top):
    """Square pads and one cut per level, from metal bottom up to metal top."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        half = PAD[metal] / 2
        rect(cell, metal, box(x - half, y - half, x + half, y + half))
    for metal in levels[:-1]:
        half = CUT[CUTS[metal]] / 2
        rect(cell, CUTS[metal], box(x - half, y - half, x + half, y + half))


def contact_column(cell, x, y0, y1):
    """licon, li, mcon and met1 strap down a source/drain column centred at x."""
    half = CUT["licon"] / 2
    cuts(cell, "licon", box(x - half, y0 + 0.06, x + half, y1 - 0.06))
    strip = box(x - half, y0 - 0.02, x + half, y1 + 0.02)
    rect(cell, "li", strip)
    cuts(cell, "mcon", box(x - half, strip.bottom + 0.06, x + half, strip.top - 0.06))
    return box(x - STUB / 2, strip.bottom, x + STUB / 2, strip.top)


# MOSFET ROWS
@dataclass
class Row:
    box: db.DBox
    tracks: dict = field(default_factory=dict)   # net: list of met2 boxes
    gates: list = field(default_factory=list)    # (x centre, net)

    def track(self, net, index=0):
        return self.tracks[net][index]


def orient(pattern, devices):
    """Fingers (left, gate, right) for a pattern such as "dABBAd".

    devices maps a letter to (drain, gate, source). Each finger is turned so it
    shares its left diffusion with the one before, or else its right one with
    the next device.
    """
    fingers = []
    for i, letter in enumerate(pattern):
        drain, gate, source = devices[letter]
        before = fingers[-1][2] if fingers else None
        after = devices[pattern[i + 1]][::2] if i + 1 < len(pattern) else ()
        if before == source or (before != drain and drain in after):
            fingers.append((source, gate, drain))
        else:
            fingers.append((drain, gate, source))
    return fingers


def mosfet_row(cell, kind, w, l, fingers, x=0.0, y=0.0, track_width=0.4, reach=0.0):
    """One diffusion row of gates, kind "nfet" or "pfet".

    fingers lists (left net, gate net, right net); neighbours with the same net
    share a diffusion, others get a break. Gate nets get met2 tracks below the
    row and diffusion nets met2 tracks above, each track reaching past the row
    by reach. Wells and taps are drawn apart.
    """
    sd = snap(max(0.29, 0.48 - l))
    columns, gates, islands = [], [], []
    cursor = x
    for i, (left, gate, right) in enumerate(fingers):
        if i == 0 or fingers[i - 1][2] != left:
            if i:
                islands.append((start_x, cursor))
                cursor += 0.27
            start_x = cursor
            columns.append((cursor + sd / 2, left))
            cursor += sd
        gates.append((cursor, gate))
        cursor += l
        columns.append((cursor + sd / 2, right))
        cursor += sd
    islands.append((start_x, cursor))
    top = y + w

    # diffusion and implant
    for x0, x1 in islands:
        rect(cell, "diff", box(x0, y, x1, top))
    implant = "psdm" if kind == "pfet" else "nsdm"
    rect(cell, implant, box(x - IMPLANT, y - IMPLANT, cursor + IMPLANT, top + IMPLANT))

    # gates with a contact below the diffusion
    for gx, _ in gates:
        middle = gx + l / 2
        rect(cell, "poly", box(gx, y - 0.70, gx + l, top + 0.13))
        if l < 0.27:
            rect(cell, "poly", box(middle - 0.135, y - 0.70, middle + 0.135, y - 0.37))
        rect(cell, "licon", box(middle - 0.085, y - 0.62, middle + 0.085, y - 0.45))
        rect(cell, "li", box(middle - 0.085, y - 0.74, middle + 0.085, y - 0.33))
        rect(cell, "mcon", box(middle - 0.085, y - 0.62, middle + 0.085, y - 0.45))
    first, last = gates[0][0] + l / 2, gates[-1][0] + l / 2
    rect(cell, "npc", box(first - 0.185, y - 0.72, last + 0.185, y - 0.35))

    # tracks
    row = Row(box(x - IMPLANT, y, cursor + IMPLANT, top), gates=[(gx + l / 2, net) for gx, net in gates])
    pitch = track_width + 0.3
    gate_nets = list(dict.fromkeys(net for _, net in gates))
    diffusion_nets = list(dict.fromkeys(net for _, net in columns))
    level = {}
    for k, net in enumerate(gate_nets):
        upper = y - 0.9 - k * pitch
        level[("gate", net)] = track = box(x - reach, upper - track_width, cursor + reach, upper)
        row.tracks.setdefault(net, []).append(rect(cell, "met2", track))
    for k, net in enumerate(diffusion_nets):
        lower = top + 0.5 + k * pitch
        level[("diffusion", net)] = track = box(x - reach, lower, cursor + reach, lower + track_width)
        row.tracks.setdefault(net, []).append(rect(cell, "met2", track))

    # straps to the tracks
    for middle, net in row.gates:
        track = level[("gate", net)]
        rect(cell, "met1", box(middle - STUB / 2, track.bottom, middle + STUB / 2, y - 0.39))
        via_stack(cell, middle, track.center().y, "met1", "met2")
    for middle, net in columns:
        track = level[("diffusion", net)]
        strap = contact_column(cell, middle, y, top)
        rect(cell, "met1", box(strap.left, strap.bottom, strap.right, track.top))
        via_stack(cell, middle, track.center().y, "met1", "met2")

    # join a net's gate and diffusion tracks left of the row (dummies, diodes)
    left = x - IMPLANT
    for net in [net for net in gate_nets if net in diffusion_nets]:
        left -= 0.6
        lower, upper = level[("gate", net)], level[("diffusion", net)]
        for track in (lower, upper):
            rect(cell, "met2", box(left - 0.2, track.bottom, track.left, track.top))
            via_stack(cell, left, track.center().y, "met1", "met2")
        rect(cell, "met1", box(left - 0.13, lower.center().y, left + 0.13, upper.center().y))
    if left < x - IMPLANT:
        left -= 0.2

    bottom = min(t.bottom for t in row.tracks[gate_nets[-1]])
    row.box = box(left, bottom, cursor + IMPLANT, top + 0.5 + len(diffusion_nets) * pitch - 0.3)
    return row


def mosfet(cell, kind, w, l, count, drain, gate, source, x=0.0, y=0.0, **options):
    """A single device of count fingers, sources outside."""
    fingers = orient("A" * count, {"A": (drain, gate, source)})
    return mosfet_row(cell, kind, w, l, fingers, x, y, **options)


# WELLS AND TAPS
@dataclass
class Ring:
    inner: db.DBox
    outer: db.DBox
    sides: dict   # left, right, bottom, top: met1 boxes


def tap_lane(cell, area, kind, inset, along):
    """Tap with implant, li, contacts and met1; contacts start inset from the ends.

    along: the lane runs along x. li runs 0.08 past the end contacts.
    """
    implant = "nsdm" if kind == "n" else "psdm"
    half = CUT["licon"] / 2
    rect(cell, "tap", area)
    rect(cell, implant, area.enlarged(IMPLANT, IMPLANT))
    middle = area.center()
    if along:
        lane = box(area.left + inset, middle.y - half, area.right - inset, middle.y + half)
        rect(cell, "li", lane.enlarged(0.08, 0))
    else:
        lane = box(middle.x - half, area.bottom + inset, middle.x + half, area.top - inset)
        rect(cell, "li", lane.enlarged(0, 0.08))
    cuts(cell, "licon", lane)
    cuts(cell, "mcon", lane)
    rect(cell, "met1", area)


def tap_ring(cell, inner, kind, margin=0.5):
    """Tap ring around inner grown by margin: kind "n" (ntap in its own n-well) or "p" (ptap)."""
    inside = inner.enlarged(margin, margin)
    outer = inside.enlarged(TAP, TAP)
    sides = {
        "bottom": box(outer.left, outer.bottom, outer.right, inside.bottom),
        "top": box(outer.left, inside.top, outer.right, outer.top),
        "left": box(outer.left, outer.bottom, inside.left, outer.top),
        "right": box(inside.right, outer.bottom, outer.right, outer.top),
    }
    # contacts stay off the corners, where the sides overlap
    for name, side in sides.items():
        along = name in ("bottom", "top")
        tap_lane(cell, side, kind, 0.2 if along else TAP + 0.2, along)
    if kind == "n":
        rect(cell, "nwell", outer.enlarged(WELL, WELL))
    return Ring(inside, outer, sides)


def substrate_ring(cell, margin=0.8):
    """ptap ring around all that the cell holds so far, its outline on the 10 nm grid."""
    bounds = cell.dbbox()
    outline = db.DBox(*(round(value, 2) for value in (bounds.left - 0.005, bounds.bottom - 0.005,
                                                      bounds.right + 0.005, bounds.top + 0.005)))
    return tap_ring(cell, outline, "p", margin)


def tie(cell, track, ring, sides=("left", "right")):
    """Run a met2 track out over ring sides and drop a via on each."""
    y = track.center().y
    for name in sides:
        x = ring.sides[name].center().x
        rect(cell, "met2", box(min(x - 0.2, track.left), track.bottom, max(x + 0.2, track.right), track.top))
        via_stack(cell, x, y, "met1", "met2")


def well(cell, inner, margin=0.5):
    """n-well with its ntap ring around inner; its net is whatever the ring is strapped to."""
    return tap_ring(cell, inner, "n", margin)


# MIM CAPACITORS
@dataclass
class Mim:
    capm: db.DBox
    bottom: db.DBox   # met3 plate
    top: db.DBox      # met4 over the via3 field


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w by l um with its lower left capm corner at (x, y)."""
    capm = rect(cell, "capm", box(x, y, x + w, y + l))
    bottom = rect(cell, "met3", capm.enlarged(MIM_PLATE, MIM_PLATE))
    top = rect(cell, "met4", capm)
    cuts(cell, "via3", capm.enlarged(-0.2, -0.2))
    return Mim(capm, bottom, top)


def mim_array(cell, x, y, w, l, columns, rows, space=1.6):
    """Units on a grid; space between capm edges keeps separate met3 plates legal."""
    return [[mim(cell, x + i * (w + space), y + j * (l + space), w, l)
             for i in range(columns)] for j in range(rows)]


def tap_strip(cell, area, kind):
    """Straight tap with a contact lane, kind "n" (in its own n-well) or "p".

    Contacts stay 0.35 um from the ends, so a strip may abut a tap ring's side.
    """
    tap_lane(cell, area, kind, 0.35, area.width() >= area.height())
    if kind == "n":
        rect(cell, "nwell", area.enlarged(WELL, WELL))
    return area


def joins(fingers):
    """Room left of a row for the straps that join a net's gate and diffusion tracks."""
    gates = {gate for _, gate, _ in fingers}
    diffusions = {net for left, _, right in fingers for net in (left, right)}
    count = len(gates & diffusions)
    return 0.6 * count + 0.2 if count else 0.0


def even(area):
    """Grow a box to whole 10 nm sizes, so ring contacts centre on the grid."""
    width = round(area.width() / GRID) % 2
    height = round(area.height() / GRID) % 2
    return box(area.left, area.bottom, area.right + width * GRID, area.top + height * GRID)


def riser(cell, x, tracks, bottom, top):
    """A met3 run at x from bottom to top, with a via2 onto each met2 track."""
    rect(cell, "met3", box(x - 0.25, bottom - 0.25, x + 0.25, top + 0.25))
    for track in tracks:
        via_stack(cell, x, track.center().y, "met2", "met3")
