FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_DRC_DECK := $(FLOW_WORK)/sky130hd.lydrc
FLOW_LOG := $(FLOW_WORK)/flow.log

.PHONY: flow

# STOCK ORFS RUN
# Every run starts empty, because the flow's rules miss a change in config.mk
# and a failed step must leave no older report behind.
# The kit's DRC deck asks for four threads, so a copy with one runs instead.
# The log stays out of stdout, where a bench reads its figures.
flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	sed 's/^threads(.*)/threads(1)/' $(FLOW_HOME)/platforms/sky130hd/drc/sky130hd.lydrc > $(FLOW_DRC_DECK)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=flow/config.mk WORK_HOME=$(FLOW_WORK) KLAYOUT_DRC_FILE=$(FLOW_DRC_DECK) \
	  finish drc > $(FLOW_LOG) 2>&1 || { tail -n 40 $(FLOW_LOG); exit 1; }
