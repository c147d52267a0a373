# PYTHON ENVIRONMENT
# Every Python package that a target or test imports is in requirements.txt and goes into build/venv, made
# from the machine's python3, so an externally managed system Python is never asked to install anything.
# The venv comes first on PATH, so the `python3` that signoff's post scripts and command testbenches call
# is the venv's too.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all venv signoff test sources update sim crossings model-runs layout layout-png datasheet clean \
	logic flow cosim

all: test signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Generated testbench parts: build/generated is compared with the committed copies by signoff's rebuilt check,
# and `make update` renews the committed copies
sources: venv cosim
	mkdir -p build/generated
	$(PYTHON) -m malor.prbs build/generated/prbs7.spice
	$(PYTHON) -m malor.loops_deck build/generated
	$(PYTHON) -m malor.kick_deck build/generated

update: sources
	cp build/generated/prbs7.spice benches/lib/prbs7.spice
	cp build/generated/loops.sp build/generated/loops_lo.sp build/generated/loops_split.sp benches/
	cp build/generated/kick.sp build/generated/kick_lo.sp benches/

test: sources
	$(PYTHON) -m pytest -q tests

# Every configuration, then the open items
signoff: sources layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# One testbench at one corner while designing: make sim BENCH=eye CORNER=tt
sim: sources layout
	signoff sim signoff/malor.toml $(BENCH) --corner $(CORNER)

# Range controller: the Icarus testbenches and the stock OpenROAD flow, each once at tt
logic: sources layout
	signoff sim signoff/malor.toml logic --corner tt

flow: sources layout
	signoff sim signoff/malor.toml flow --corner tt

# The controller compiled for ngspice's d_cosim
cosim: build/logic/malor_range_ctrl_cosim.vvp

build/logic/malor_range_ctrl_cosim.vvp: rtl/malor_range_ctrl_cosim.sv rtl/malor_range_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# Crossings of the corner ranges, run once outside CI before the corners count as closed; the record, misses
# included, goes to doc/runs/crossings.txt
crossings: venv layout
	@mkdir -p doc/runs build/crossings
	@( status=0; \
	  echo "make crossings, $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  for run in "ss_cold --at vdd=1.89 --out build/crossings/ss_cold_1v89" \
	             "ff_hot --at vdd=1.71 --out build/crossings/ff_hot_1v71" \
	             "tt_rhigh,tt_rlow --out build/crossings/tt_passives"; do \
	    command="signoff sim crossings/malor.toml ac step op dcstep startup supply -j 2 --corner $$run"; \
	    echo; echo "\$$ $$command"; \
	    $$command 2>&1 || { code=$$?; status=1; echo "exit status $$code"; }; \
	  done; exit $$status ) > doc/runs/crossings.txt; \
	status=$$?; cat doc/runs/crossings.txt; exit $$status

# Long PRBS15 eyes, dynamic-range sweeps and the sweeps at the range thresholds on the model, fitted afresh at
# every corner, two corners at once, then the automatic range mode on the model at tt and at the corner of the
# smallest eyes. Each bench's own time-out is 30 minutes a corner. The record, misses included, goes to
# doc/runs/model_runs.txt with the plots.
MODEL_RUNS := build/signoff/model_runs.sim.model_runs/spec/model_runs
MODEL_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
MODEL_AUTO := build/signoff/model_runs.sim.model_auto/spec/model_auto
MODEL_AUTO_CORNERS := tt ss_cold
model-runs: sources layout
	@mkdir -p doc/runs
	@( status=0; \
	  echo "make model-runs, $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  command="signoff sim runs/model_runs.toml model_runs --corner $$(echo $(MODEL_CORNERS) | tr ' ' ,) -j 2"; \
	  echo; echo "\$$ $$command"; \
	  start=$$(date +%s); \
	  $$command > build/model_runs.out 2>&1 || { code=$$?; status=1; echo "exit status $$code"; }; \
	  cat build/model_runs.out; \
	  grep -q "exited with" build/model_runs.out && status=1; \
	  echo "wall time $$(( $$(date +%s) - start )) s"; \
	  for corner in $(MODEL_CORNERS); do \
	    echo; echo "== fitted parameters at $$corner"; \
	    cat $(MODEL_RUNS)/$$corner/model_parameters.txt || status=1; \
	    for band in hi lo; do \
	      echo; echo "== dynamic range at $$corner, $$band"; \
	      cat $(MODEL_RUNS)/$$corner/sweep_$$band.txt || status=1; \
	    done; \
	    for point in up_hi top_hi down_lo bottom_lo; do \
	      echo; echo "== range threshold at $$corner, $$point"; \
	      cat $(MODEL_RUNS)/$$corner/threshold_$$point.txt || status=1; \
	    done; \
	  done; \
	  command="signoff sim runs/model_runs.toml model_auto --corner $$(echo $(MODEL_AUTO_CORNERS) | tr ' ' ,) -j 2"; \
	  echo; echo "\$$ $$command"; \
	  start=$$(date +%s); \
	  $$command > build/model_auto.out 2>&1 || { code=$$?; status=1; echo "exit status $$code"; }; \
	  cat build/model_auto.out; \
	  grep -q "exited with" build/model_auto.out && status=1; \
	  echo "wall time $$(( $$(date +%s) - start )) s"; \
	  for corner in $(MODEL_AUTO_CORNERS); do \
	    echo; echo "== automatic range mode at $$corner: eye of each stretch of 1000 bits"; \
	    cat $(MODEL_AUTO)/$$corner/auto_stretches.txt || status=1; \
	  done; \
	  echo; echo "\$$ $(PYTHON) -m malor.model_plots $(MODEL_RUNS) doc"; \
	  $(PYTHON) -m malor.model_plots $(MODEL_RUNS) doc 2>&1 || status=1; \
	  echo; echo "make model-runs exit status $$status"; \
	  exit $$status ) > doc/runs/model_runs.txt; \
	status=$$?; cat doc/runs/model_runs.txt; exit $$status

# Drawn blocks: one Magic script a block in layout/, each writing build/layout/CELL.mag, CELL.gds and its
# generated device cells
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/malor_*.tcl))

layout:
	mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl \
	    > build/layout/$$cell.log 2>&1 || { cat build/layout/$$cell.log; exit 1; }; \
	  grep -q "^Writing '$$cell'" build/layout/$$cell.log || { cat build/layout/$$cell.log; exit 1; }; \
	done

layout-png: layout
	@for cell in $(LAYOUTS); do \
	  $(KLAYOUT_PYTHON) layout/draw_png.py build/layout/$$cell.gds \
	    $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/$${cell}_layout.png || exit 1; \
	done

# Tables and pictures of doc/datasheet.md from the run folders of the last `make signoff`
SHEET_LABEL = make signoff, $$(date -u -r build/signoff/malor/report.json '+%Y-%m-%d %H:%M UTC')

datasheet: venv
	$(PYTHON) -m malor.datasheet --label "$(SHEET_LABEL)" build/signoff/malor build/signoff/malor_core \
	  build/signoff/malor_buffer build/signoff/malor_offset_loop build/signoff/malor_bias doc/datasheet.md
	$(PYTHON) -m malor.sheet_plots --label "$(SHEET_LABEL)" build/signoff/malor doc/datasheet

clean:
	rm -rf build spec
