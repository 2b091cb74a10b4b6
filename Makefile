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

all: netlists logic layout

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

build/logic/edern_ctrl.vvp: rtl/edern_ctrl_cosim.sv rtl/edern_ctrl.sv rtl/edern_health.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KLAYOUT_LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

.PHONY: layout layout-png

# The loop's cells keep their generated subcells in a folder each, because
# the generator's subcell names can repeat between Magic sessions.
LOOP_CELLS := idac charge_pump timing_cap ota comparator
LOOP_GDS   := $(patsubst %,build/layout/%.gds,$(LOOP_CELLS))

layout: build/layout/noise_amp.mag $(LOOP_GDS)

# Magic reads commands from stdin after a script error, so stdin is closed.
build/layout/noise_amp.mag: layout/noise_amp.tcl layout/primitives.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/noise_amp.tcl </dev/null >build/layout/noise_amp.log 2>&1
	@grep -q ', 0 routing conflicts' build/layout/noise_amp.log || \
	    { rm -f $@; echo "layout of noise_amp failed, see build/layout/noise_amp.log"; exit 1; }

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@grep -q '^$*: .*, 0 routing conflicts' build/layout/$*.log && test -s $@ || \
	    { rm -f $@; echo "layout of $* failed, see build/layout/$*.log"; exit 1; }

DRAWN_CELLS := noise_amp $(LOOP_CELLS)

layout-png: layout
	for cell in $(DRAWN_CELLS); do \
	    klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png \
	        -rd lyp=$(KLAYOUT_LYP) -r layout/draw_png.py || exit 1; \
	done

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

signoff: venv netlists logic layout
	for config in edern noise_amp relax_loop; do \
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/$$config.toml || exit 1; \
	done

# -----------------------------------------------------------------------------
# Review cases, outside CI
# -----------------------------------------------------------------------------

# Each patch of tests/cases/review is applied to a copy of the committed tree,
# and its bench is run once at tt. The figures land in build/review/NAME.log.
REVIEW_WHOLE  := ring_en_inverted sampler_data_low cal_done_swapped
REVIEW_JITTER := cal_inverted

.PHONY: review-cases
review-cases: venv
	@for name in $(REVIEW_WHOLE) $(REVIEW_JITTER); do \
	    rm -rf build/review/$$name && mkdir -p build/review/$$name && \
	    git archive HEAD | tar -x -C build/review/$$name && \
	    patch -d build/review/$$name -p1 < tests/cases/review/$$name.patch >/dev/null || exit 1; \
	done
	@for name in $(REVIEW_WHOLE); do \
	    echo "build/review/$$name.log"; \
	    ( cd build/review/$$name && $(MAKE) -s netlists logic layout >/dev/null && \
	      PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/edern.toml whole --corner tt ) \
	      > build/review/$$name.log 2>&1 & \
	done; \
	for name in $(REVIEW_JITTER); do \
	    echo "build/review/$$name.log"; \
	    ( cd build/review/$$name && $(MAKE) -s netlists logic layout >/dev/null && \
	      PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/edern.toml jitter --corner tt ) \
	      > build/review/$$name.log 2>&1 & \
	done; \
	wait

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Crossings, outside CI
# -----------------------------------------------------------------------------

CROSSINGS        := ss_hot,ff_lowv,ss_passive_low,ff_passive_high,ff_cold,ff_cold_lowv
CROSSING_BENCHES := amp_loop ota_loop loop ring duty startup
SIGNOFF_SIM      := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim
SIM_CORES        ?= 3

.PHONY: crossings mismatch

# Each step records its exit status, so that the table is written even when
# a run misses a row, and the target fails afterwards.
crossings: venv netlists logic layout
	@mkdir -p build/crossings
	$(SIGNOFF_SIM) crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j $(SIM_CORES) --out build/crossings/benches; echo $$? >build/crossings/benches.status
	$(SIGNOFF_SIM) crossings/crossings.toml trim --corner $(CROSSINGS) \
	    --samples 20 -j $(SIM_CORES) --out build/crossings/trim; echo $$? >build/crossings/trim.status
	$(PYTHON) -m edern.sweeps crossings build/crossings/benches build/crossings/trim \
	    >build/crossings/table.md; echo $$? >build/crossings/table.status
	cat build/crossings/benches/spec/table.md build/crossings/trim/spec/table.md >>build/crossings/table.md
	cat build/crossings/table.md
	@! grep -qvx 0 build/crossings/*.status || { echo "crossings: a run failed or missed a row"; exit 1; }

# -----------------------------------------------------------------------------
# Search range ends over mismatch at every corner and crossing, outside CI
# -----------------------------------------------------------------------------

# The loop at codes 0 and 31 in calibration mode over 20 samples at each
# corner and crossing, and the whole circuit on two samples at ff, -40 C.
CAL_CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_lowv,ss_passive_low,ff_passive_high,ff_cold,ff_cold_lowv

.PHONY: calibration

calibration: venv netlists logic layout
	@mkdir -p build/calibration
	$(SIGNOFF_SIM) checks/calibration.toml cal --corner $(CAL_CORNERS) \
	    --samples 20 -j $(SIM_CORES) --out build/calibration/cal; echo $$? >build/calibration/cal.status
	$(SIGNOFF_SIM) checks/calibration.toml whole --corner ff_cold \
	    --samples 2 -j $(SIM_CORES) --out build/calibration/whole; echo $$? >build/calibration/whole.status
	$(PYTHON) -m edern.sweeps crossings build/calibration/cal build/calibration/whole \
	    >build/calibration/table.md; echo $$? >build/calibration/table.status
	cat build/calibration/cal/spec/table.md build/calibration/whole/spec/table.md >>build/calibration/table.md
	cat build/calibration/table.md
	@! grep -qvx 0 build/calibration/*.status || { echo "calibration: a run failed or missed a row"; exit 1; }

# -----------------------------------------------------------------------------
# Mismatch sweeps at typical, outside CI
# -----------------------------------------------------------------------------

mismatch: venv netlists logic layout
	@mkdir -p build/mismatch
	$(SIGNOFF_SIM) signoff/edern.toml amp_loop --corner tt --samples 20 -j $(SIM_CORES) \
	    --out build/mismatch/amp_loop; echo $$? >build/mismatch/amp_loop.status
	$(SIGNOFF_SIM) signoff/edern.toml jitter --corner tt --samples 20 -j $(SIM_CORES) \
	    --out build/mismatch/jitter; echo $$? >build/mismatch/jitter.status
	$(PYTHON) -m edern.sweeps mismatch build/mismatch/amp_loop build/mismatch/jitter \
	    --netlists build/mismatch/jitter/netlists >build/mismatch/table.md; echo $$? >build/mismatch/table.status
	cat build/mismatch/table.md
	@! grep -qvx 0 build/mismatch/*.status || { echo "mismatch: a run failed or missed a row"; exit 1; }

# -----------------------------------------------------------------------------
# Seeded-noise check of the jitter estimate at each corner, outside CI
# -----------------------------------------------------------------------------

# One folder a corner, one corner at a time, because each run already keeps
# two ngspice busy.
NOISE_CORNERS ?= tt ss_cold ff_hot

.PHONY: noise-check

noise-check: venv netlists layout
	@mkdir -p build/noise_check
	@for corner in $(NOISE_CORNERS); do \
	    echo "build/noise_check/$$corner"; \
	    $(SIGNOFF_SIM) checks/noise_check.toml noise_check --corner $$corner -j 1 \
	        --out build/noise_check/$$corner; echo $$? >build/noise_check/$$corner.status; \
	done
	@for corner in $(NOISE_CORNERS); do cat build/noise_check/$$corner/spec/table.md; done
	@! grep -qvx 0 $(patsubst %,build/noise_check/%.status,$(NOISE_CORNERS)) || \
	    { echo "noise-check: a run failed or missed a row"; exit 1; }

# -----------------------------------------------------------------------------
# Datasheet plots, outside CI
# -----------------------------------------------------------------------------

# The trim bench runs once at each corner without mismatch; the other plots
# read the folder of a sign-off run (RUN), and LABEL names that run.
RUN   ?= build/signoff/edern
LABEL ?= $(error LABEL must name the run, for example LABEL="CI run of commit abc1234")
TRIM_LABEL ?= $(error TRIM_LABEL must name the trim runs, for example TRIM_LABEL="make datasheet-runs on commit abc1234")

.PHONY: datasheet-runs plots

datasheet-runs: venv netlists
	$(SIGNOFF_SIM) signoff/edern.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	    --out build/datasheet/trim

plots: venv
	$(PYTHON) doc/plots.py --run $(RUN) --trim build/datasheet/trim --label "$(LABEL)" \
	    --trim-label "$(TRIM_LABEL)"

# -----------------------------------------------------------------------------
# DAC mismatch on both model sets, outside CI
# -----------------------------------------------------------------------------

# Seeds 1 to DAC_SAMPLES on the binned and the continuous models at tt_mm.
DAC_SAMPLES ?= 40

.PHONY: dac-mismatch

dac-mismatch: venv build/netlist/idac.spice
	$(PYTHON) -m edern.dac_mismatch --netlist build/netlist/idac.spice --pdk-root $(PDK_ROOT) \
	    --samples $(DAC_SAMPLES) --jobs $(SIM_CORES) --out build/dac_mismatch

# -----------------------------------------------------------------------------
# Logic mutants, outside CI
# -----------------------------------------------------------------------------

# Each patch of tests/cases/mutants is applied to a copy of the logic, its
# RTL, testbenches and bench script, and the logic bench runs on the copy. A
# mutant is caught when the bench reports a failure or an unknown. A bench
# that stops is an error, not a catch, and the target fails after the table
# on an error or a missed mutant.
MUTANTS := $(basename $(notdir $(wildcard tests/cases/mutants/*.patch)))

.PHONY: logic-mutants

logic-mutants: venv
	@rm -rf build/mutants && mkdir -p build/mutants
	@for name in $(MUTANTS); do \
	    copy=build/mutants/$$name; mkdir -p $$copy && \
	    tar -c Makefile rtl tests/logic edern | tar -x -C $$copy && \
	    patch -s -d $$copy -p1 < tests/cases/mutants/$$name.patch || exit 1; \
	    ( cd $$copy && $(MAKE) -s logic && mkdir -p bench && \
	      SIGNOFF_DIR=$(CURDIR)/$$copy/bench $(CURDIR)/$(PYTHON) -m edern.logic_bench ) \
	      >$$copy/bench.log 2>&1; echo $$? >$$copy/bench.status; \
	done
	@{ printf '| Mutant | Failures | Unknowns | Verdict | Failed cases |\n'; \
	   printf '|---|---|---|---|---|\n'; \
	   for name in $(MUTANTS); do \
	       log=build/mutants/$$name/bench.log; status=$$(cat build/mutants/$$name/bench.status); \
	       failures=$$(sed -n 's/^failures = //p' $$log); unknowns=$$(sed -n 's/^reset_unknowns = //p' $$log); \
	       cases=$$(awk '$$1 == "FAIL" { printf "%s ", $$2 }' $$log); \
	       if [ "$$status" != 0 ]; then verdict=error; cases="bench stopped: $$(tail -n 1 $$log | cut -c 1-80)"; \
	       elif [ "$$failures" = 0 ] && [ "$$unknowns" = 0 ]; then verdict=missed; \
	       else verdict=caught; fi; \
	       printf '| %s | %s | %s | %s | %s |\n' $$name "$${failures:--}" "$${unknowns:--}" $$verdict "$$cases"; \
	   done; } | tee build/mutants/table.md
	@! grep -qE '\| (missed|error) \|' build/mutants/table.md || \
	    { echo "logic-mutants: a mutant was missed or its bench stopped"; exit 1; }
