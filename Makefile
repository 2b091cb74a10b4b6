# =============================================================================
# Makefile    Edern netlists, logic, tests and sign-off
# =============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV       := .venv
PYTHON     := $(VENV)/bin/python
BLOCKS     := bias noise_amp threshold comparator ota charge_pump idac timing_cap ring tff sampler
NETLISTS   := $(patsubst %,build/netlist/%.spice,$(BLOCKS))

.PHONY: all netlists logic venv test signoff clean

all: netlists logic

# -----------------------------------------------------------------------------
# Netlists from xschem
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a writable HOME with a .xschem folder, and simultaneous starts
# can lose a netlist unless undo is kept in memory.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	@! grep -nE '\bnet[0-9]+\b' $@ || { echo "netlist of $* has an unconnected pin"; exit 1; }

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

logic: build/logic/edern_ctrl.vvp

build/logic/edern_ctrl.vvp: rtl/edern_ctrl_cosim.sv rtl/edern_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# -----------------------------------------------------------------------------
# Python environment and tests
# -----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: venv netlists logic
	$(PYTHON) -m pytest -q tests

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

signoff: venv netlists logic
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/edern.toml

clean:
	rm -rf build
