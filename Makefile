# =============================================================================
# Makefile    Builds and tests the Lapvane PLL
# =============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
BASE_PYTHON     ?= python3
PYTHON_EXE      ?= /opt/eda/bin/python3
VENV            := build/venv
PYTHON          := $(VENV)/bin/python
CONFIG          := signoff/lapvane.toml

LEAVES   := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlist test unit signoff loop crossings bias-bench cp-bench opamp-bench startup-bench pfd-bench divider-bench refbuf-bench divider-start core-settle tail-noise clean

all: netlist

# -----------------------------------------------------------------------------
# Set-up and leaf netlists
# -----------------------------------------------------------------------------

setup: build/.setup

# a virtual environment, because an externally managed python3 refuses pip
build/.setup: requirements.txt
	@mkdir -p build
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem takes the port order from the symbol, so it is held to design/ports
build/netlist/%.spice: design/%.sch design/%.sym design/xschemrc design/ports
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile design/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@want="$$(awk '$$1 == "$*" { $$1 = ""; print }' design/ports | xargs)"; \
	 got="$$(awk '$$1 == ".subckt" && $$2 == "$*" { $$1 = $$2 = ""; print }' $@ | xargs)"; \
	 [ -n "$$want" ] && [ "$$want" = "$$got" ] || { echo "$*: ports '$$got', expected '$$want'"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------

.PHONY: layout

layout: build/gds/vco_core.gds

# KLayout's Python, which carries the kit's PCells
build/gds/vco_core.gds: layout/vco_core.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/vco_core.py $@

# -----------------------------------------------------------------------------
# Extracted core
# -----------------------------------------------------------------------------

.PHONY: extracted extracted-check

extracted: build/extracted/vco_core_merged.spice

# One transistor line for each gate finger. While the configuration names an
# extracted view, signoff extract writes that view in place of Magic's netlist,
# so the view is emptied here and Magic's netlist goes to a folder of its own.
FINGERS := build/extracted/per_finger

$(FINGERS)/vco_core.spice: build/gds/vco_core.gds build/netlist/vco_core.spice signoff/vco_core.toml signoff/vco_core.limits.toml
	@mkdir -p $(FINGERS)
	signoff extract -D merged= signoff/vco_core.toml --to $(FINGERS) --out build/signoff/vco_core_per_finger

# parallel fingers as one instance, which the benches simulate
build/extracted/vco_core_merged.spice: $(FINGERS)/vco_core.spice benches/merge_fingers.py | build/.setup
	$(PYTHON) benches/merge_fingers.py $< $@

# the merged netlist against the per-finger one at each corner, recorded in doc/records/, failures too
extracted-check: setup netlist extracted
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --follow --record doc/records/extracted-check.txt benches/extracted_check.py tt slow fast

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: setup netlist extracted unit signoff

unit: setup netlist extracted
	$(PYTHON) -m pytest -q tests

# every configuration is run, and the target fails after them if any failed
signoff: netlist model-sim layout extracted
	@echo "== signoff/pending"
	@cat signoff/pending
	@failed=""; \
	 for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	   echo "== signoff run $$config"; \
	   signoff run $$config || failed="$$failed $$config"; \
	 done; \
	 [ -z "$$failed" ] || { echo "signoff failed on:$$failed"; exit 1; }

# -----------------------------------------------------------------------------
# Main job and longer runs
# -----------------------------------------------------------------------------

# the loop bench at tt, each run shown as it starts and ends
loop: setup netlist extracted
	$(PYTHON) benches/handrun.py --follow benches/loop.py tt

# the noise bench at tt with the budget by source, and its phase noise plot
.PHONY: noise
noise: setup netlist extracted
	signoff sim $(CONFIG) noise --corner tt -j 1 --out build/signoff/noise_tt
	$(PYTHON) benches/plot_noise.py build/signoff/noise_tt/spec/noise/tt/noise_spectra.txt doc/phase_noise_tt.png \
	    "extracted vco_core, make noise"

# the noise bench at tt in every band that the band search can end on
.PHONY: noise-bands
noise-bands: setup netlist extracted
	@mkdir -p doc/records
	NOISE_BANDS=every $(PYTHON) benches/handrun.py --record doc/records/noise-bands.txt benches/noise.py tt

# recorded in doc/records/, failures too
bias-bench cp-bench startup-bench pfd-bench divider-bench refbuf-bench: %-bench: setup netlist extracted
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --record doc/records/$*.txt benches/$*.sp tt slow fast


# shortest bench of each block at the crossings of supply, temperature and passives
CROSSING_BENCHES := osc.sp buffer.sp divider.sp pfd.sp refbuf.sp bias.sp opamp.sp startup.sp pump.py
CROSSING_CORNERS := slow_cold fast_hot_low slow_passives fast_passives

crossings: $(CROSSING_BENCHES:%=crossings-%)

crossings-%: setup netlist extracted
	@mkdir -p doc/records
	-$(PYTHON) benches/handrun.py --record doc/records/crossings-$(basename $*).txt benches/$* $(CROSSING_CORNERS)

# -----------------------------------------------------------------------------
# Real-number model and logic
# -----------------------------------------------------------------------------

.PHONY: model-sim logic

MODEL_SOURCES := model/lapvane_model_pkg.sv model/reference.sv model/pfd.sv model/cp.sv \
                 model/loop_filter.sv model/vco.sv model/divider.sv rtl/lapvane_ctrl.sv \
                 tb/model_top.sv

model-sim: build/model/Vmodel_top

build/model/Vmodel_top: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -Wno-ZERODLY --unroll-count 1 --timescale 1fs/1fs --top-module model_top \
	  -Mdir build/model -o Vmodel_top $(MODEL_SOURCES) > build/model/build.log 2>&1 \
	  || { cat build/model/build.log; exit 1; }

logic: setup
	$(PYTHON) benches/logic.py

# the divider chain from balance at half the smallest slow tank swing
divider-start: setup netlist extracted
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --record doc/records/divider-start.txt benches/divider_start.sp tt slow fast

# the core's frequency from 50 ns after a kick, vctrl held
core-settle: setup netlist extracted
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --record doc/records/core-settle.txt benches/core_settle.sp tt slow fast

# the tail current's noise and the core's pushing at each corner's lock point
tail-noise: setup netlist extracted
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --record doc/records/tail-noise.txt benches/tail_noise.py tt slow fast

# the osc bench with the Kvco curve of the band nearest 4.0 GHz
.PHONY: osc-kvco
osc-kvco: setup netlist extracted
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --define kvco_curve --record doc/records/osc-kvco.txt benches/osc.sp tt slow fast

# load on vctrl at seven points of the control window, in the band of the 4.0 GHz lock point
.PHONY: vctrl-load
vctrl-load: setup netlist extracted
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --record doc/records/vctrl-load.txt benches/vctrl_load.py tt slow fast

# offset over ten mismatch samples at each corner
opamp-bench: setup netlist extracted
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --record doc/records/opamp.txt --samples 10 benches/opamp.sp tt slow fast

clean:
	rm -rf build
