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

.PHONY: all cells channels dc-check signoff clean

all: cells channels

# ---------------------------------------------------------------------------
# Leaf cells: xschem to SPICE
# ---------------------------------------------------------------------------
cells: $(CELLS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XHOME)/.xschem
	PDK=ihp-sg13g2 HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Channel models
# ---------------------------------------------------------------------------
channels: $(CHANNELS)

$(BUILD)/channel/%.spice: channel/channel.py
	@mkdir -p $(@D)
	$(PYTHON) channel/channel.py $* > $@

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Set-up, tests and sign-off
# ---------------------------------------------------------------------------
.PHONY: setup unit lane check

setup:
	@command -v patch >/dev/null || { apt-get update && apt-get install -y patch; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: all
	$(PYTHON) -m pytest -q tests

dc-check: cells
	$(PYTHON) check/dc_levels.py

lane: all
	signoff sim signoff/remcdr.toml lane --corner typical

signoff: all
	signoff run signoff/remcdr.toml

# The unit tests and the DC check run beside the sign-off, whose lane
# benches take most of the time.
check: all
	$(MAKE) --no-print-directory -O -j3 unit dc-check signoff
	@echo "pending items:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true
