# -----------------------------------------------------------------------------
# Makefile  Build, simulation and sign-off of the kimos filter
# -----------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
SIGNOFF  ?= signoff

LIBERTY  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL     := build/ctrl/kimos_ctrl.spice
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := tt slow slow_rlow slow_hot fast
CROSSINGS := fast_cold fast_cold_rhigh fast_hot_lowvdd slow_hot_rhigh

.PHONY: all ctrl typ corners crossings test pytest signoff limits clean model datasheet

all: ctrl

# ------------------------------------------------------------------ logic

ctrl: $(CTRL)

build/ctrl/kimos_ctrl.json: rtl/kimos_ctrl.sv flow/ctrl_synth.tcl
	mkdir -p build/ctrl
	LIBERTY=$(LIBERTY) OUT=$@ yosys -q -c flow/ctrl_synth.tcl

$(CTRL): build/ctrl/kimos_ctrl.json tools/cells_to_spice.py
	$(PYTHON) tools/cells_to_spice.py $< --kit-spice $(KIT_SPICE) --out $@

# kimos_ctrl placed and routed on sky130hd
.PHONY: flow
flow:
	$(PYTHON) tools/ctrl_flow.py

# kimos_ctrl's netlist in Icarus around the model, and its reset test
.PHONY: ctrl-bench
ctrl-bench:
	$(SIM) signoff/kimos.toml ctrl

# ------------------------------------------------------------------ simulation

# signoff sim exits non-zero when a run fails or leaves a figure unmeasured
SIM = $(SIGNOFF) sim

typ: $(CTRL) layout
	$(SIM) signoff/kimos.toml ac --corner tt --samples 0
	$(SIM) signoff/kimos.toml supply --corner tt --samples 0

corners: $(CTRL) layout
	mkdir -p build/corners
	set -o pipefail; { \
	  status=0; \
	  for corner in $(CORNERS); do \
	    $(SIM) signoff/kimos.toml ac --corner $$corner || status=1; \
	    $(SIM) signoff/kimos.toml supply --corner $$corner --samples 0 || status=1; \
	  done; \
	  $(SIM) crossings/kimos_crossings.toml overload --corner tt --samples 0 || status=1; \
	  exit $$status; \
	} 2>&1 | tee build/corners/corners.log

# corners that the specification's ranges allow beyond the sign-off list
crossings: $(CTRL) layout
	mkdir -p build/crossings
	set -o pipefail; { \
	  status=0; \
	  for corner in $(CROSSINGS); do \
	    for bench in replica thd loop; do \
	      $(SIM) crossings/kimos_crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	    done; \
	  done; \
	  for corner in fast_cold_rhigh slow_hot_rhigh; do \
	    $(SIM) crossings/kimos_crossings.toml trim --corner $$corner --samples 8 || status=1; \
	  done; \
	  exit $$status; \
	} 2>&1 | tee build/crossings/crossings.log

# ------------------------------------------------------------------ model

# The model bench fits a card at each corner and compares the model with the
# transistors; the long records then run on the five cards. Each corner's
# bench log is kept, because every signoff sim empties its bench folder.
model: $(CTRL) layout
	mkdir -p build/model
	set -e; for corner in $(CORNERS); do \
	  $(SIM) signoff/kimos.toml model --corner $$corner --samples 0; \
	  cp build/signoff/kimos.sim.model/spec/model/$$corner/command.log build/model/bench_$$corner.log; \
	done
	$(PYTHON) model/model_records.py

# ------------------------------------------------------------------ layout

.PHONY: layout extract

layout:
	mkdir -p build/layout doc/plots
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  flow/layout/stage_s.tcl </dev/null
	klayout -zz -r flow/layout/plot.py \
	  -rd gds=build/layout/stage_s.gds -rd png=doc/plots/stage_s_layout.png

# the whole filter simulates the core's extracted netlist through its layout key
extract: layout $(CTRL)
	$(SIGNOFF) extract signoff/stage_s.toml
	$(SIM) signoff/stage_s.toml stage_s --corner tt
	$(SIM) signoff/kimos.toml trim --corner tt --samples 0
	$(SIM) signoff/kimos.toml thd --corner tt --samples 0
	$(SIM) signoff/kimos.toml noise --corner tt --samples 0

# ------------------------------------------------------------------ datasheet

# RUN is the kimos sign-off run to describe and LAYOUT_RUN the stage_s run
# of the same commit. The plot runs take about 8 minutes on 3 cores.
RUN        ?= build/signoff/kimos
LAYOUT_RUN ?= $(patsubst %/,%,$(dir $(patsubst %/,%,$(RUN))))/stage_s
JOBS       ?= 3

datasheet: $(CTRL)
	$(PYTHON) tools/datasheet_plots.py --run $(RUN) --work build/datasheet --plots doc/plots --jobs $(JOBS)
	$(PYTHON) tools/datasheet.py --run $(RUN) --layout-run $(LAYOUT_RUN) --curves build/datasheet/curves.json \
	  --records doc/model_records.csv --readme README.md --out doc/datasheet.md

# ------------------------------------------------------------------ tests and sign-off

test: pytest signoff

pytest: $(CTRL) layout
	$(PYTHON) -m pytest -q tests

signoff: $(CTRL) layout
	status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# the locked limits are copied, never edited
limits:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
