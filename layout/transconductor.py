import os

import sky130 as kit

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

layout, cell = kit.start("transconductor")

# MP3, 44/4 AS FOUR FINGERS
row = kit.mosfet(cell, "pfet", 11, 4, 4, drain="exc", gate="vin", source="vdd")
well = kit.well(cell, row.box)
kit.tie(cell, row.track("vdd"), well)

# SUBSTRATE RING ON VSS
substrate = kit.tap_ring(cell, well.outer, "p", margin=0.8)

# PORTS
kit.port(cell, "vdd", "met2", row.track("vdd"))
kit.port(cell, "exc", "met2", row.track("exc"))
kit.port(cell, "vin", "met2", row.track("vin"))
kit.port(cell, "vss", "met1", substrate.sides["bottom"])

kit.save(layout, os.path.join(ROOT, "build", "gds", "transconductor.gds"))
