# ---------------------------------------------------------------------------
# Makefile : builds the remcdr netlists and runs the project checks
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
XHOME      := $(BUILD)/xschem_home

SCHEMATICS := $(wildcard cells/*.sch)
CELLS      := $(patsubst cells/%.sch,$(BUILD)/cells/%.spice,$(SCHEMATICS))
CHANNELS   := $(BUILD)/channel/long.spice $(BUILD)/channel/short.spice

.PHONY: all cells channels layout dc-check ctle-check resistor-check divider-start deser-words ctrl-ripple signoff clean

all: cells channels layout

# ---------------------------------------------------------------------------
# Leaf cells: xschem to SPICE
# ---------------------------------------------------------------------------
cells: $(CELLS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XHOME)/.xschem
	PDK=ihp-sg13g2 HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# The symbol puts the units parameter on the .subckt line
$(BUILD)/cells/cml_latch.spice: cells/cml_latch.sym

# ---------------------------------------------------------------------------
# Channel models
# ---------------------------------------------------------------------------
channels: $(CHANNELS)

$(BUILD)/channel/%.spice: channel/channel.py
	@mkdir -p $(@D)
	$(PYTHON) channel/channel.py $* > $@

# ---------------------------------------------------------------------------
# Layout: kit devices, Magic scripts, and the netlists that LVS compares
# ---------------------------------------------------------------------------
KLAYOUT_PATH  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN_LEAVES  := cml_latch sxor delay_rep q_buf
LAYOUT_DIR    := $(BUILD)/layout

layout: $(LAYOUT_DIR)/pd_core.gds $(BUILD)/cells/pd_core.spice

$(LAYOUT_DIR)/devices.gds: layout/devices.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/devices.py -rd out=$@

# Magic starts in an empty folder, so no stale .mag file is read.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl layout/write.tcl $(LAYOUT_DIR)/devices.gds
	@mkdir -p $(LAYOUT_DIR)/$*.run
	rm -f $(LAYOUT_DIR)/$*.run/*.mag
	cp $(LAYOUT_DIR)/devices.gds $(LAYOUT_DIR)/$*.run/
	cd $(LAYOUT_DIR)/$*.run && TOP=$* LAYOUT=$(abspath layout) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/write.tcl) > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q 'Generating output for cell $*' $(LAYOUT_DIR)/$*.run/magic.log \
	  || { echo "magic wrote no $* (see $(LAYOUT_DIR)/$*.run/magic.log)"; exit 1; }
	mv $(LAYOUT_DIR)/$*.run/$*.gds $@

$(LAYOUT_DIR)/pd_core.gds: $(patsubst %,layout/%.tcl,$(DRAWN_LEAVES))

# Drawn leaves carry no estimated wire loads, because extraction gives them.
$(LAYOUT_DIR)/lvs/%.spice: $(BUILD)/cells/%.spice
	@mkdir -p $(@D)
	grep -v cparasitic $< > $@

# PNG of the drawn core for the datasheet
layout-png: $(LAYOUT_DIR)/pd_core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/img/pd_core_layout.png

$(BUILD)/cells/pd_core.spice: netlist/pd_core.spice $(patsubst %,$(LAYOUT_DIR)/lvs/%.spice,$(DRAWN_LEAVES))
	grep -hv cparasitic $^ > $@

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Set-up, tests and sign-off
# ---------------------------------------------------------------------------
.PHONY: setup unit lane lane-full check signoff-core layout-png

setup:
	@command -v patch >/dev/null || { apt-get update && apt-get install -y patch; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: all
	$(PYTHON) -m pytest -q tests

dc-check: cells
	$(PYTHON) check/dc_levels.py

ctle-check: cells
	$(PYTHON) check/ctle_compression.py

resistor-check: cells
	$(PYTHON) check/resistor_rules.py

# Start-up of the dividers from a ramped clock, recorded by hand, not in CI
divider-start: cells
	$(PYTHON) check/divider_start.py

# Long deser run at typical whose rx_data words the logic bench replays, not in CI
deser-words: cells
	$(PYTHON) bench/deser_words.py

# Ripple on ctrl in lock at slow_hot and fast_cold, recorded by hand, not in CI
ctrl-ripple: cells
	$(PYTHON) check/ctrl_ripple.py

lane: all
	signoff sim signoff/remcdr.toml lane --corner typical

# The whole chain with the deserialiser, compared at rx_data in port order.
# It runs at typical in build/lane_full, outside sign-off.
lane-full: all
	$(PYTHON) bench/lane.py lane-full

signoff: all
	signoff run signoff/remcdr.toml

signoff-core: all
	signoff run signoff/pd_core.toml

# The unit tests and the DC checks run beside the sign-off, whose lane
# benches take most of the time.
check: all
	$(MAKE) --no-print-directory -O -j4 unit dc-check ctle-check resistor-check signoff signoff-core
	for corner in typical slow_hot slow_cold fast_cold; do \
	  $(MAKE) --no-print-directory budget CORNER=$$corner NAME="this sign-off run" || exit 1; \
	done
	@echo "pending items:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true

# ---------------------------------------------------------------------------
# Supply current of each block at the four corners, outside CI
# ---------------------------------------------------------------------------
.PHONY: power

power: all
	$(PYTHON) check/power.py

# ---------------------------------------------------------------------------
# Block benches at the crossed corners, outside CI
# ---------------------------------------------------------------------------
.PHONY: crossed

crossed: all
	$(PYTHON) check/crossed.py

# ---------------------------------------------------------------------------
# Logic: synthesis check, logic bench and its parameter folders
# ---------------------------------------------------------------------------
.PHONY: rtl logic logic-cases logic-eyes

rtl:
	$(PYTHON) tests/logic/synth_check.py

logic: rtl
	$(PYTHON) bench/logic.py

logic-cases:
	$(PYTHON) tests/logic/make_cases.py

# eye at the CTLE output for each boost code of the boost_eyes folder
logic-eyes:
	$(PYTHON) bench/logic.py --eyes model_boost_eyes

# ---------------------------------------------------------------------------
# Logic: stock OpenROAD flow and its layout plot
# ---------------------------------------------------------------------------
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/remcdr_ctrl/base

.PHONY: flow flow-png

flow:
	$(PYTHON) flow/bench.py --work $(BUILD)/flow

flow-png:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
	  -rd png=doc/img/logic_layout.png -rd width=800 -rd layers=10,30,50,67,126,134

# ---------------------------------------------------------------------------
# Real-number lane model: Verilator lint and Icarus elaboration
# ---------------------------------------------------------------------------
MODEL_SOURCES := model/lane_params.sv model/channel.sv model/ctle.sv model/lim_buf.sv \
                 model/sig_det.sv model/detector.sv model/pump.sv model/loop_filter.sv \
                 model/vco.sv model/deser.sv model/lane_model.sv

.PHONY: model

model: $(MODEL_SOURCES)
	@mkdir -p $(BUILD)/model
	verilator --lint-only --timing --top-module lane_model $(MODEL_SOURCES)
	iverilog -g2012 -s lane_model -o $(BUILD)/model/lane_model.vvp $(MODEL_SOURCES)

# ---------------------------------------------------------------------------
# Datasheet plots from a kept lane run folder of one corner
# ---------------------------------------------------------------------------
# make plots PLOT_RUN=FOLDER PLOT_RUN_NAME="run that made it"
PLOT_RUN    ?= $(BUILD)/signoff/remcdr/spec/lane/slow_cold
PLOT_CORNER := $(notdir $(PLOT_RUN))

.PHONY: plots

plots:
	@test -n "$(PLOT_RUN_NAME)" || { echo "PLOT_RUN_NAME must name the run that made $(PLOT_RUN)"; exit 1; }
	$(PYTHON) doc/plots/plot_eye.py $(PLOT_RUN) doc/img/ctle_eye.png --run-name "$(PLOT_RUN_NAME)"
	$(PYTHON) doc/plots/plot_lock.py $(PLOT_RUN)/training/model/lock_long_low doc/img/training_lock.png \
	  --title "Model lock at $(PLOT_CORNER), long channel, ctrl starting low" \
	  --run-name "$(PLOT_RUN_NAME), lane bench training run"
	cd channel && $(PYTHON) plot_loss.py ../doc/img/channel_loss.png

# ---------------------------------------------------------------------------
# Loss and jitter budget from a blocks bench run folder
# ---------------------------------------------------------------------------
.PHONY: budget

CORNER ?= typical
RUN    ?= $(BUILD)/signoff/remcdr/spec/blocks/$(CORNER)
PLOTS  ?= $(BUILD)/budget/$(CORNER)
NAME   ?= $(RUN)

budget:
	$(PYTHON) budget/budget.py $(RUN) --corner $(CORNER) --plots $(PLOTS) --name "$(NAME)"
