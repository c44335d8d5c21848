# =============================================================================
# Makefile    Builds and tests the Lapvane PLL
# =============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
PYTHON          ?= python3
CONFIG          := signoff/lapvane.toml

LEAVES   := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlist test unit signoff loop bias-bench cp-bench opamp-bench startup-bench pfd-bench divider-bench refbuf-bench clean

all: netlist

# -----------------------------------------------------------------------------
# Set-up and leaf netlists
# -----------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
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
# Tests and sign-off
# -----------------------------------------------------------------------------

test: setup netlist unit signoff

unit: setup netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

# -----------------------------------------------------------------------------
# Main job and longer runs
# -----------------------------------------------------------------------------

loop: setup netlist
	signoff sim $(CONFIG) loop --corner tt

# recorded in doc/records/, failures too
bias-bench cp-bench startup-bench pfd-bench divider-bench refbuf-bench: %-bench: setup netlist
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --record doc/records/$*.txt benches/$*.sp tt slow fast

# offset over ten mismatch samples at each corner
opamp-bench: setup netlist
	@mkdir -p doc/records
	$(PYTHON) benches/handrun.py --record doc/records/opamp.txt --samples 10 benches/opamp.sp tt slow fast

clean:
	rm -rf build
