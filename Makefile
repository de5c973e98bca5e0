PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rolid.toml
PYPKGS  := numpy scipy matplotlib pytest
SIMDIR  := build/signoff/rolid.sim
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all driver-ck-load tone tone-continuous test pytest signoff signoff-leaves vectors cosim plots model-sweep datasheet deps tools gds layout layout-png wide-space rail rail-static sim-% crossings rtl flow clean

all: tone

# tools the project needs
tools:
	@command -v magic >/dev/null || { echo "error: magic not found on PATH (signoff's extraction)" >&2; exit 1; }
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { echo "error: $(LAYOUT_PYTHON) has no klayout module (set PYTHON_EXE)" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice not found on PATH" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: signoff (the project's sign-off tool) not found on PATH" >&2; exit 1; }
	@for tool in iverilog vvp yosys openroad; do command -v $$tool >/dev/null || { echo "error: $$tool not found on PATH (the decoder's benches)" >&2; exit 1; }; done
	@test -n "$$FLOW_HOME" && test -d "$$FLOW_HOME/platforms/ihp-sg13g2" || { echo "error: OpenROAD-flow-scripts with ihp-sg13g2 not under FLOW_HOME ('$$FLOW_HOME')" >&2; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "error: the ihp-sg13g2 kit is not under PDK_ROOT ('$$PDK_ROOT')" >&2; exit 1; }

# python packages, installed when missing
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYPKGS)

# The whole DAC converts the test tone (N = 128, k = 51, 99.6 MHz) at tt: SFDR, SNDR, power.
# signoff prints a bench's figures when it ends, so the bench's own log is followed meanwhile.
TONE_LOG := $(SIMDIR).power/spec/power/tt/command.log
tone: deps tools layout
	@echo "power bench at tt: four parts of the tone and the decoder's transistor run side by side"
	@mkdir -p build; rm -f $(TONE_LOG); \
	  $(SIGNOFF) sim $(CONFIG) power --corner tt > build/tone.log 2>&1 & run=$$!; \
	  tail -n +1 -F --pid=$$run $(TONE_LOG) 2>/dev/null; \
	  wait $$run; status=$$?; cat build/tone.log; exit $$status
	$(PYTHON) benches/plot_spectrum.py $(SIMDIR).power/spec/power/tt build/spectrum.png

# The tone as one continuous transient against its parts, outside CI, after `make tone`
tone-continuous: deps
	$(PYTHON) benches/power_continuous.py $(SIMDIR).power/spec/power/tt

# One bench at one corner while designing: make sim-step CORNER=ss_cold
CORNER ?= tt
sim-%: deps tools layout
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

# The drawn leaves and their joined extractions, which every simulating target needs. Magic
# writes each gate finger as a device; layout/merge_fingers.py joins them into the drawn ones.
DRAWN := rolid_unary rolid_bias rolid_clkbuf rolid_binary rolid_driver
gds: $(DRAWN:%=gds-%)
# one temporary folder a leaf: the kit's PCell library writes its files there, and leaves drawn
# side by side under make -j removed each other's
gds-%:
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* PYTHONPYCACHEPREFIX=$(CURDIR)/build/tmp/$*/pycache \
	  $(LAYOUT_PYTHON) layout/$*.py build/gds/$*.gds

# Joined devices take their schematic names, for the benches that probe them by name.
layout: tools $(DRAWN:%=extract-%)
extract-%: gds-%
	mkdir -p build/extracted
	$(SIGNOFF) extract signoff/$*.toml $* -D fingers= --to build/magic/$* --out build/signoff/magic-$*
	$(PYTHON) layout/merge_fingers.py build/magic/$*/$*.spice build/extracted/$*.fingers.spice spice/$*.sp

# TopMetal2 space beside a wide line (TM2.bR), which the kit's deck misses inside one polygon
wide-space: gds
	$(LAYOUT_PYTHON) layout/wide_space.py $(DRAWN:%=build/gds/%.gds)

# doc/img/CELL.png, the pictures of the drawn leaves
layout-png: $(DRAWN:%=png-%)
png-%: gds-%
	klayout -zz -rd gds=build/gds/$*.gds -rd png=doc/img/$*.png -r layout/plot_layout.py

# source rise of the drawn unary array above its vss pins (the rail bench alone)
rail: deps gds-rolid_unary
	$(PYTHON) benches/rail.py --netlist spice/rolid_unary.sp

# The static bench at tt and ss_cold with each unary cell's source lifted by its rail rise,
# against the same run without it; outside CI
rail-static: deps tools layout
	$(PYTHON) benches/rail_static.py --corners tt ss_cold

# ck input capacitance of one drawn driver at tt, which sets the load of the clock
# buffer's own bench (benches/clkbuf_delay.sp); outside signoff
driver-ck-load: extract-rolid_driver
	ngspice -b benches/driver_ck_load.sp | grep -E '^ck_(rise|fall)_ff'

# Crossed corners, outside CI: each block's shortest bench once at each crossing
CROSSINGS := ss_cold_high ss_hot_high ff_hot_low ff_cold_low sf_hot_hl sf_hot_lh sf_cold_lh \
             fs_hot_hl fs_hot_lh fs_cold_hl fs_cold_lh ss_cold_bcs ss_hot_bcs ff_hot_wcs
CROSS_BENCHES ?= noise static driver step
crossings: deps tools layout
	@for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml $(CROSS_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner || exit 1; \
	done

# decoder's RTL bench and flow, outside signoff
rtl:
	$(PYTHON) benches/rtl.py build/rtl

flow:
	flow/run.sh build/flow

# Vectors for the rolid_top benches, written by the golden selection model.
vectors: deps
	$(PYTHON) -m model.tridemrz vectors --out tests/cases

# Code streams, latch states and the step set for the decoder in d_cosim, from the golden model.
cosim: deps
	$(PYTHON) benches/cosim_sets.py

# The README's and the datasheet's plots, from the last `signoff run` (build/signoff/rolid).
RUN := build/signoff/rolid
plots: deps
	$(PYTHON) benches/plot_spectrum.py $(RUN)/spec/power/tt doc/img/sine_tt.png
	$(PYTHON) benches/plot_ramp.py $(RUN)/spec/ramp/tt doc/img/ramp_tt.png
	$(PYTHON) benches/plot_step.py $(RUN)/spec/step/tt doc/img/step_tt.png
	$(PYTHON) benches/plot_inl.py $(RUN) doc/img/inl_tt.png

# SFDR and SNDR against frequency, randomization on and off, over every model run of the last
# sign-off; its records doc/model_sweep.csv and .md are committed, misses too
model-sweep: deps
	$(PYTHON) -m model.sweep $(RUN) doc/model_sweep

datasheet: deps
	$(PYTHON) benches/datasheet.py $(RUN) doc/datasheet.md

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps tools layout
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	  echo "signoff run $(CONFIG) at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown), $$(date -u '+%Y-%m-%d %H:%M UTC')" > $(RUN)/run-info.txt; \
	  exit $$status

# Each drawn leaf alone: DRC, LVS, its own rows and its planted faults.
signoff-leaves: $(DRAWN:%=signoff-%)
signoff-%: deps tools layout
	$(SIGNOFF) run signoff/$*.toml

test: pytest signoff-leaves signoff

clean:
	rm -rf build
