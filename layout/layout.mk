GDS_DIR := build/gds

# DRAWN CELLS
LAYOUT_CELLS += transconductor
LAYOUT_CELLS += level_stage
LAYOUT_CELLS += input_stage
LAYOUT_CELLS += mirror_bank
LAYOUT_CELLS += neuron
LAYOUT_CELLS += plate_driver
LEAF_CELLS := $(LAYOUT_CELLS)

# TOP
LAYOUT_CELLS += dattap

.PHONY: layout layout-plot
layout: $(LAYOUT_CELLS:%=$(GDS_DIR)/%.gds)

$(GDS_DIR)/%.gds: layout/%.py layout/sky130.py | packages
	$(PYTHON) $<

# The top copies the leaves in, so it is redrawn whenever one changes.
$(GDS_DIR)/dattap.gds: $(LEAF_CELLS:%=$(GDS_DIR)/%.gds)

# LAYOUT PLOT
# doc/dattap_layout.png is generated from the drawn top cell by layout/plot.py.
layout-plot: $(GDS_DIR)/dattap.gds
	$(PYTHON) layout/plot.py dattap doc/dattap_layout.png
