import os

import sky130 as kit

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

layout, cell = kit.start("level_stage")


def riser(x, low, high):
    """met3 at x from one met2 track up to another."""
    bottom, top = low.center().y, high.center().y
    kit.rect(cell, "met3", kit.box(x - 0.25, bottom, x + 0.25, top))
    kit.via_stack(cell, x, bottom, "met2", "met3")
    kit.via_stack(cell, x, top, "met2", "met3")


# MP2, 44/4 AS FOUR FINGERS IN ITS OWN WELL ON VIN
lower = kit.mosfet(cell, "pfet", 11, 4, 4, drain="tail", gate="offset", source="vin")
lower_well = kit.well(cell, lower.box)
kit.tie(cell, lower.track("vin"), lower_well)

# BOUND SINK, 32/1 AS EIGHT FINGERS UNDER MP2'S WELL
# Its diffusion tracks sit 0.5 um below the well, so the diffusion clears it by 2.1 um.
height = 4 + 1.6
sink = kit.mosfet(cell, "nfet", 4, 1, 8, drain="tail", gate="nbias", source="vss",
                  y=lower_well.outer.bottom - kit.WELL - 0.5 - height)

# FLOOR SINK BESIDE IT, ON THE SAME NBIAS TRACK
floor_sink = kit.mosfet(cell, "nfet", 0.42, 16, 1, drain="fgate", gate="nbias", source="vss",
                        x=sink.box.right + 1.5, y=sink.box.bottom + 1.3)
kit.rect(cell, "met2", kit.box(sink.track("nbias").right, sink.track("nbias").bottom,
                               floor_sink.track("nbias").left, sink.track("nbias").top))

# FLOOR MIRROR UNDER THE SINKS, IN A VDD WELL OF ITS OWN
# The output and the diodes share a row, and their vdd tracks line up.
floor_y = sink.box.bottom - 0.4 - kit.WELL - kit.TAP - 0.5 - (1 + 0.5 + 2 * 0.7 - 0.3)
output = kit.mosfet(cell, "pfet", 1, 20, 1, drain="vdd", gate="fgate", source="vin",
                    x=1.0, y=floor_y)
diode = kit.mosfet(cell, "pfet", 1, 2, 4, drain="fgate", gate="fgate", source="vdd",
                   x=output.box.right + 0.8 + kit.joins([("fgate", "fgate", "vdd")]), y=floor_y)
floor_well = kit.well(cell, kit.even(output.box + diode.box))
kit.rect(cell, "met2", kit.box(output.track("fgate").right - 0.4, output.track("fgate").bottom,
                               diode.track("fgate").left + 0.4, output.track("fgate").top))
kit.rect(cell, "met2", kit.box(output.track("vdd").right - 0.4, output.track("vdd").bottom,
                               diode.track("vdd").left + 0.4, output.track("vdd").top))
kit.tie(cell, diode.track("vdd"), floor_well, sides=("right",))

# MP1, 24/8 AS FOUR FINGERS IN THE VDD WELL
# The gate track sits 1.3 um under the row, and the wells keep 1.27 um apart.
base = lower_well.outer.top + kit.WELL + 1.27 + kit.WELL + kit.TAP + 0.5 + 1.3
upper = kit.mosfet(cell, "pfet", 6, 8, 4, drain="vin", gate="diff", source="vdd", y=base)
upper_well = kit.well(cell, upper.box)
kit.tie(cell, upper.track("vdd"), upper_well)

# VIN BETWEEN THE ROWS
riser(2.0, lower.track("vin"), upper.track("vin"))

# TAIL ACROSS MP2'S ROW
riser(kit.snap(min(lower.box.right, sink.box.right) - 2.0), sink.track("tail"), lower.track("tail"))

# FLOOR: VIN UP TO MP2'S ROW, FGATE UP TO THE SINK, VDD FROM MP1'S ROW
riser(kit.snap(lower.box.right - 1.0), output.track("vin"), lower.track("vin"))
riser(kit.snap(floor_sink.box.right - 1.0), diode.track("fgate", 1), floor_sink.track("fgate"))
x = kit.snap(upper.box.right - 1.0)
kit.rect(cell, "met2", kit.box(diode.track("vdd").left, diode.track("vdd").bottom, x + 0.2,
                               diode.track("vdd").top))
riser(x, diode.track("vdd"), upper.track("vdd"))

# SUBSTRATE RING ON VSS
outline = lower_well.outer + upper_well.outer + sink.box + floor_sink.box + floor_well.outer
substrate = kit.tap_ring(cell, outline, "p", margin=0.8)
kit.tie(cell, sink.track("vss"), substrate)
kit.tie(cell, floor_sink.track("vss"), substrate, sides=("right",))

# PORTS
kit.port(cell, "vdd", "met2", upper.track("vdd"))
kit.port(cell, "vss", "met1", substrate.sides["bottom"])
kit.port(cell, "diff", "met2", upper.track("diff"))
kit.port(cell, "offset", "met2", lower.track("offset"))
kit.port(cell, "nbias", "met2", sink.track("nbias"))
kit.port(cell, "vin", "met2", upper.track("vin"))

kit.save(layout, os.path.join(ROOT, "build", "gds", "level_stage.gds"))
