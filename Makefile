# didymo-rx

CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/lane.toml
PACKAGES = build/requirements.stamp

.PHONY: all build test pytest signoff lane peaking rl channel plots benches budget train layout datasheet sweep-temp clean

all: build

# Install the Python packages again only when requirements.txt is newer than the stamp
$(PACKAGES): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

build: build/channel.spice layout

build/channel.spice: model/channel.py | $(PACKAGES)
	mkdir -p build
	$(PYTHON) -m model.channel --out $@

test: build pytest signoff

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Run every configuration, and fail if any one fails
signoff: $(PACKAGES)
	status=0; for config in signoff/ctle_stage.toml signoff/lane.toml; do signoff run $$config || status=1; done; exit $$status

lane peaking rl: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

channel: $(PACKAGES)
	$(PYTHON) -m model.channel --plot doc/channel_loss.png

benches: $(PACKAGES)
	for deck in demux summer peaking frontend_tran latch_memory; do $(PYTHON) -m benches.generate.$$deck || exit 1; done

.PHONY: offset
offset: build
	signoff sim $(CONFIG) offset --corner $(CORNER) -j 2 --out build/offset/$(CORNER)

.PHONY: stage
stage: layout
	signoff sim signoff/ctle_stage.toml ctle_stage --corner $(CORNER) --out build/stage/$(CORNER)

.PHONY: limits
limits: build
	$(PYTHON) -m benches.limits --corner $(CORNER) --out build/limits/$(CORNER)

.PHONY: decks

DECKS ?= frontend_tran summer clock latch latch_memory dfe_loop demux deser offset_loop

decks: build
	$(PYTHON) -m benches.decks $(DECKS) --corner $(CORNER) --out build/decks/$(CORNER)

.PHONY: latch-memory

MEMORY_CORNERS = tt ss ff slow_cold fast_hot

# Write model/latch_memory.json from the latch_memory deck's logs, which make decks DECKS=latch_memory leaves at
# each corner
latch-memory: $(PACKAGES)
	$(PYTHON) -m model.latch_memory $(foreach corner,$(MEMORY_CORNERS),$(corner)=build/decks/$(corner)/latch_memory/run.log)

# Run once by hand before the corners close, never in CI
.PHONY: crossed
crossed: build
	$(PYTHON) -m benches.crossed --out build/crossed

plots: $(PACKAGES)
	$(PYTHON) -m benches.plots --lane build/signoff/lane.sim.lane/spec/lane/$(CORNER) --out doc/eye_$(CORNER).png

.PHONY: margin-plot

MARGIN_BLOCKS = build/model/ss/spec/model/ss/blocks.json

margin-plot: $(MARGIN_BLOCKS) $(PACKAGES)
	$(PYTHON) -m model.pda $(MARGIN_BLOCKS) --plot doc/margin_ss.png

$(MARGIN_BLOCKS): | $(PACKAGES)
	signoff sim $(CONFIG) model --corner ss --out build/model/ss

.PHONY: lint synth reset-test

RTL = $(sort $(wildcard rtl/*.sv))
SYNTH_TOP = rx_core
RTL_BUILD = build/rtl

lint:
	verilator --lint-only -Wall --top-module rx_core $(RTL)

# Fail on any latch or on a missing statistics line, and print the cell count
synth:
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p 'read_slang $(RTL) --top $(SYNTH_TOP); synth -top $(SYNTH_TOP); tee -q -o $(RTL_BUILD)/synth_stat.txt stat'
	@awk '/ cells$$/ { cells = $$1 } /DLATCH|\$$_SR_|\$$dlatch|\$$sr / { latches += $$1 } \
	  END { if (cells == "") { print "synth: no cell count in the statistics"; exit 1 } \
	        print "latches = " latches + 0; print "cells = " cells; exit latches > 0 }' $(RTL_BUILD)/synth_stat.txt

reset-test:
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/tb_reset.vvp tests/rtl/tb_reset.sv $(RTL)
	vvp -n $(RTL_BUILD)/tb_reset.vvp

.PHONY: logic

logic: $(PACKAGES)
	$(PYTHON) -m benches.logic

.PHONY: train

TRAIN_FOLDER = build/train/$(CORNER)
TRAIN_BLOCKS = $(TRAIN_FOLDER)/spec/model/$(CORNER)/blocks.json

train: $(PACKAGES)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(TRAIN_FOLDER)
	$(PYTHON) -m benches.train --blocks $(TRAIN_BLOCKS) --out $(TRAIN_FOLDER) $(if $(filter tt,$(CORNER)),--plot doc/training_tt.png)

.PHONY: lane-cases

LANE_RUN ?= build/signoff/lane.sim.lane/spec/lane/$(CORNER)
LANE_SOURCE ?= $(LANE_RUN)

lane-cases: $(PACKAGES)
	$(PYTHON) -m benches.lane --record $(LANE_RUN) --cases tests/cases --source "$(LANE_SOURCE)"

.PHONY: budget

BUDGET_RUN ?= build/signoff/lane
BUDGET_SOURCE ?= $(BUDGET_RUN)

# Print loop gain, margins and the model's budgets of a signoff run, and write doc/budget.rst
budget: $(PACKAGES)
	$(PYTHON) -m benches.budget --run $(BUDGET_RUN) --source "$(BUDGET_SOURCE)" --doc doc/budget.rst

.PHONY: sweep-temp sweep-temp-report

SWEEP_FOLDER = build/sweep-temp

# Run the peaking deck and the model bench from 0 to 105 C, two ngspice processes at a time
sweep-temp: build
	rm -f $(SWEEP_FOLDER)/runs.txt
	$(PYTHON) -m benches.sweep_temp --out $(SWEEP_FOLDER) --doc doc/sweep_temp.rst

sweep-temp-report: $(PACKAGES)
	$(PYTHON) -m benches.sweep_temp --out $(SWEEP_FOLDER) --report --doc doc/sweep_temp.rst

.PHONY: datasheet

DATASHEET_RUN ?= build/signoff/lane
DATASHEET_STAGE ?= build/signoff/ctle_stage

# Meter the tt lane deck first when build/datasheet/power holds no run of DATASHEET_RUN
# Write the README's results table from the same run and the drawn stage's own run
datasheet: $(PACKAGES)
	$(PYTHON) -m benches.datasheet --signoff $(DATASHEET_RUN) --stage $(DATASHEET_STAGE) --readme README.md \
		--power build/datasheet/power --out doc

.PHONY: flow

# Run the stock OpenROAD flow on rx_core and print its slack, derate and routing violations
flow: $(PACKAGES)
	$(PYTHON) -m benches.flow build/flow/main

.PHONY: layout layout-plot

layout: $(PACKAGES)
	$(PYTHON) layout/ctle_stage.py --out build/gds/ctle_stage.gds

layout-plot: $(PACKAGES)
	$(PYTHON) layout/ctle_stage.py --out build/gds/ctle_stage.gds --plot doc/layout_ctle_stage.png

clean:
	rm -rf build
