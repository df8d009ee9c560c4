import os

import sky130 as kit

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

layout, cell = kit.start("level_stage")

# MP2, 88/4 AS EIGHT FINGERS IN ITS OWN WELL ON VIN
lower = kit.mosfet(cell, "pfet", 11, 4, 8, drain="tail", gate="offset", source="vin")
lower_well = kit.well(cell, lower.box)
kit.tie(cell, lower.track("vin"), lower_well)

# BOUND SINK, 32/1 AS EIGHT FINGERS UNDER MP2'S WELL
# Its diffusion tracks sit 0.5 um below the well, so the diffusion clears it by 2.1 um.
height = 4 + 1.6
sink = kit.mosfet(cell, "nfet", 4, 1, 8, drain="tail", gate="nbias", source="vss",
                  y=lower_well.outer.bottom - kit.WELL - 0.5 - height)

# MP1, 24/8 AS FOUR FINGERS IN THE VDD WELL
# The gate track sits 1.3 um under the row, and the wells keep 1.27 um apart.
base = lower_well.outer.top + kit.WELL + 1.27 + kit.WELL + kit.TAP + 0.5 + 1.3
upper = kit.mosfet(cell, "pfet", 6, 8, 4, drain="vin", gate="diff", source="vdd", y=base)
upper_well = kit.well(cell, upper.box)
kit.tie(cell, upper.track("vdd"), upper_well)

# VIN BETWEEN THE ROWS
x = 2.0
low, high = lower.track("vin").center().y, upper.track("vin").center().y
kit.rect(cell, "met3", kit.box(x - 0.25, low, x + 0.25, high))
kit.via_stack(cell, x, low, "met2", "met3")
kit.via_stack(cell, x, high, "met2", "met3")

# TAIL ACROSS MP2'S ROW
x = kit.snap(min(lower.box.right, sink.box.right) - 2.0)
low, high = sink.track("tail").center().y, lower.track("tail").center().y
kit.rect(cell, "met3", kit.box(x - 0.25, low, x + 0.25, high))
kit.via_stack(cell, x, low, "met2", "met3")
kit.via_stack(cell, x, high, "met2", "met3")

# SUBSTRATE RING ON VSS
outline = lower_well.outer + upper_well.outer + sink.box
substrate = kit.tap_ring(cell, outline, "p", margin=0.8)
kit.tie(cell, sink.track("vss"), substrate)

# PORTS
kit.port(cell, "vdd", "met2", upper.track("vdd"))
kit.port(cell, "vss", "met1", substrate.sides["bottom"])
kit.port(cell, "diff", "met2", upper.track("diff"))
kit.port(cell, "offset", "met2", lower.track("offset"))
kit.port(cell, "nbias", "met2", sink.track("nbias"))
kit.port(cell, "vin", "met2", upper.track("vin"))

kit.save(layout, os.path.join(ROOT, "build", "gds", "level_stage.gds"))
