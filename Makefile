SIGNOFF ?= signoff
PACKAGES := numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 klayout==0.30.8
CONFIG := signoff/dattap.toml
CHANNEL := signoff/channel.toml
TRANSFER := build/transfer

.PHONY: all packages transfer test check clean

all: transfer

# PYTHON PACKAGES
# The project's scripts run in a virtual environment of its own, build/venv,
# made from the machine's python3 with the machine's modules in view. The
# pinned modules that python3 lacks are installed there, so the machine's
# interpreters keep what they have. Every recipe finds that environment's
# python3 first on PATH, the benches' commands under signoff too. signoff
# itself runs under its own interpreter, PYTHON_EXE, which reads layouts with
# klayout: klayout is installed there only where `import klayout` fails.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
PIP_INSTALL := -m pip install -q --no-cache-dir --disable-pip-version-check --root-user-action=ignore
missing = $(strip $(foreach package,$(2),$(if $(shell "$(1)" -c 'import $(firstword $(subst ==, ,$(package)))' 2>/dev/null && echo found),,$(package))))

$(PYTHON):
	python3 -m venv --system-site-packages $(VENV)

packages: | $(PYTHON)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it names the interpreter that signoff runs under"; exit 1; }
	$(if $(call missing,$(PYTHON),$(PACKAGES)),$(PYTHON) $(PIP_INSTALL) $(call missing,$(PYTHON),$(PACKAGES)),@echo "build/venv has every pinned package")
	$(if $(call missing,$(PYTHON_EXE),$(filter klayout==%,$(PACKAGES))),"$(PYTHON_EXE)" $(PIP_INSTALL) $(call missing,$(PYTHON_EXE),$(filter klayout==%,$(PACKAGES))),@echo "$(PYTHON_EXE) has klayout")

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk

# TYPICAL TRANSFER
transfer: seq-vvp layout | packages
	rm -rf $(TRANSFER)
	$(SIGNOFF) sim $(CONFIG) fine wide --corner tt --samples 0 --out $(TRANSFER)
	$(PYTHON) -m dattap.transfer $(TRANSFER)/spec/fine/tt/fine.raw $(TRANSFER)/spec/wide/tt/wide.raw

# TESTS AND SIGN-OFF
test: seq-vvp | packages
	$(PYTHON) -m pytest -q tests

# Both configurations run side by side, so one verdict never hides the other
# and CI stays near half an hour. Each log is printed whole once both end.
check: test layout | packages
	mkdir -p build
	status=0; \
	$(SIGNOFF) run $(CONFIG) > build/check_dattap.log 2>&1 & dattap=$$!; \
	$(SIGNOFF) run $(CHANNEL) > build/check_channel.log 2>&1 & channel=$$!; \
	wait $$dattap || status=1; \
	wait $$channel || status=1; \
	cat build/check_dattap.log build/check_channel.log; \
	echo "Open items, signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# REVIEW RUNS
# Each case is a copy of the project with one patch of tests/cases/review
# applied, run once outside CI on the schematic, or on the copy's extraction
# where the patch changes the drawing. doc/design_review.rst keeps what they
# read.
REVIEW := build/review
REVIEW_CASES := hold_junction hold_reltol hold_reltol_fine wide_short wide_step idle_ratio \
  onset_ratio onset_span onset_ratio_high
review_bench_hold_junction := hold --corner ff_hot
review_bench_hold_reltol := hold --corner ff_hot
review_bench_hold_reltol_fine := hold --corner ff_hot
review_bench_wide_short := wide --corner tt
review_bench_wide_step := wide --corner tt
review_bench_idle_ratio := idle --corner tt
review_patch_idle_ratio := tests/faults/idle_ratio.patch
review_bench_onset_ratio := onset corner --corner tt,ss_cold,ff_hot
review_bench_onset_span := onset corner --corner tt,ss_cold,ff_hot
review_bench_onset_ratio_high := onset corner --corner tt,ss_cold,ff_hot
REVIEW_LAYOUT_CASES := spike_beside_gate hold_channel
review_bench_spike_beside_gate := coupling
review_bench_hold_channel := hold --corner ff_hot

.PHONY: review review-seeds crossings $(REVIEW_CASES:%=review-%) $(REVIEW_LAYOUT_CASES:%=review-%)
review: $(REVIEW_CASES:%=review-%) $(REVIEW_LAYOUT_CASES:%=review-%) review-seeds

$(REVIEW_CASES:%=review-%): review-%: | packages
	rm -rf $(REVIEW)/$*
	mkdir -p $(REVIEW)/$*/copy
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $(REVIEW)/$*/copy
	cd $(REVIEW)/$*/copy && patch -s -p1 < $(CURDIR)/$(or $(review_patch_$*),tests/cases/review/$*.patch)
	cd $(REVIEW)/$*/copy && $(MAKE) -s seq-vvp && \
	$(SIGNOFF) sim $(CONFIG) $(review_bench_$*) --schematic --samples 0 --out ../run > ../sim.log 2>&1; \
	status=$$?; cat ../sim.log; exit $$status

# The copy draws its own layout, so the bench reads the patched extraction.
$(REVIEW_LAYOUT_CASES:%=review-%): review-%: | packages
	rm -rf $(REVIEW)/$*
	mkdir -p $(REVIEW)/$*/copy
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $(REVIEW)/$*/copy
	cd $(REVIEW)/$*/copy && patch -s -p1 < $(CURDIR)/tests/cases/review/$*.patch
	cd $(REVIEW)/$*/copy && $(MAKE) -s layout seq-vvp && \
	$(SIGNOFF) sim $(CONFIG) $(review_bench_$*) --out ../run > ../sim.log 2>&1; \
	status=$$?; cat ../sim.log; exit $$status

# R1, R12 and R16: idle over 20 seeds at tt and ff_hot, quiet over 20 at ff_hot
review-seeds: seq-vvp | packages
	$(SIGNOFF) sim $(CONFIG) idle --corner tt,ff_hot --schematic --samples 20 --out $(REVIEW)/seeds_idle
	$(SIGNOFF) sim $(CONFIG) quiet --corner ff_hot --schematic --samples 20 --out $(REVIEW)/seeds_quiet

# CROSSINGS
# Each block's shortest bench at the corners that the ranges allow beyond the
# three of the configuration, and fine and wide at fast, hot and low supply.
CROSSINGS := build/crossings
crossings: seq-vvp | packages
	$(SIGNOFF) sim benches/crossings.toml corner loop neuron_step zero function \
	  --corner ss_low_cold,ff_low_hot,ss_passives_low,ff_passives_high --out $(CROSSINGS)/blocks
	$(SIGNOFF) sim benches/crossings.toml fine wide --corner ff_low_hot --out $(CROSSINGS)/transfer

# RATE OVER SUPPLY AND TEMPERATURE
# doc/spread.png is drawn from the spread bench, run at tt on the extraction.
SPREAD := build/spread
.PHONY: spread-plot
spread-plot: seq-vvp layout | packages
	rm -rf $(SPREAD)
	$(SIGNOFF) sim $(CONFIG) spread --corner tt --out $(SPREAD)
	$(PYTHON) -m dattap.plots --spread $(SPREAD)/spec/spread/tt/command.log --out doc \
	  --caption "make spread-plot, commit $$(git rev-parse --short HEAD), extraction"

# MODEL RECORDS
# Outside CI. Each writes its record under doc/ with the command and commit,
# failures included, and fails when a run or a figure is missing.
MODEL_CORNERS := tt,ss_cold,ff_hot
SWEEP := build/sweep
YIELD := build/yield

.PHONY: sweep yield
sweep: seq-vvp layout
	rm -rf $(SWEEP)
	status=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) --out $(SWEEP)/model || status=1; \
	$(SIGNOFF) sim $(CONFIG) fine wide --corner $(MODEL_CORNERS) --samples 0 --out $(SWEEP)/benches || status=1; \
	$(PYTHON) -m dattap.records sweep $(SWEEP)/model doc/sweep.csv --benches $(SWEEP)/benches \
	  --command "make sweep" || status=1; \
	exit $$status

# The transistors' 20 seeds are the matching row's own run, at tt.
yield: seq-vvp layout
	rm -rf $(YIELD)
	status=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) --out $(YIELD)/model || status=1; \
	$(SIGNOFF) sim $(CONFIG) fine --corner tt --out $(YIELD)/seeds || status=1; \
	$(PYTHON) -m dattap.records yield $(YIELD)/model doc/yield.csv --seeds $(YIELD)/seeds \
	  --command "make yield" || status=1; \
	exit $$status

# PLOTS
# The transfer and mismatch plots draw the records of make sweep and make
# yield. The wake plot runs the wake bench on the extraction at tt.
PLOTS := build/plots

.PHONY: plots
plots: seq-vvp layout layout-plot
	rm -rf $(PLOTS)
	$(SIGNOFF) sim $(CONFIG) wake --corner tt --out $(PLOTS)
	$(PYTHON) -m dattap.plots --sweep doc/sweep.csv --yield-record doc/yield.csv \
	  --wake $(PLOTS)/spec/wake/tt/wake.raw --out doc

clean:
	rm -rf build .pytest_cache
