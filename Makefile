# alnflash build

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := comparator ladder_segment tap_switch input_mux clock_tree por select_driver
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlist layout clean deps pytest test adc trip-shift signoff crossed-corners
.SECONDEXPANSION:

all: netlist cosim layout

netlist: $(NETLISTS)

# netlist one leaf cell
# xschem writes its top cell's .subckt as a comment, so it is restored here for hand-run decks.
$(BUILD)/netlist/%.spice: design/$$*/$$*.sch xschemrc
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem-home/.xschem
	cd design/$* && HOME=$(abspath $(BUILD)/xschem-home) xschem --rcfile ../../xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory' -o $(abspath $(BUILD)/netlist) $*.sch > $(abspath $(BUILD)/netlist/$*.log) 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

# draw the comparator tile in Magic, then mark its rppd bodies with EXTBlock for the kit's LVS
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: $(BUILD)/layout/tile.gds $(BUILD)/layout/tile.spice

$(BUILD)/layout/tile.gds: layout/tile.tcl layout/add_extblock.py
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl < /dev/null > $(BUILD)/layout/tile.log 2>&1
	@grep '^tile:' $(BUILD)/layout/tile.log
	@test -s $@ || { echo "magic wrote no $@, see $(BUILD)/layout/tile.log"; exit 1; }
	$(PYTHON_EXE) layout/add_extblock.py $@

# the drawn tile's extraction for the whole-ADC decks, with its fingers merged
# signoff extract runs Magic and the match on the tile's own configuration and names the
# nets as the schematic does; merge_fingers.py writes each multi-finger device once.
$(BUILD)/layout/tile.spice: $(BUILD)/layout/tile.gds layout/merge_fingers.py
	signoff extract signoff/alnflash_tile.toml tile > $(BUILD)/layout/extract.log 2>&1 \
	  || { cat $(BUILD)/layout/extract.log; exit 1; }
	python3 layout/merge_fingers.py $(BUILD)/extracted/tile.spice $@

# install the Python packages the scripts and tests import
deps:
	@python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q numpy pytest

pytest: deps
	python3 -m pytest -q tests

# run the whole ADC at typical and print its codes
adc: deps all
	signoff sim signoff/alnflash.toml adc_full --corner tt --samples 0 --out $(BUILD)/adc-main
	@cat $(BUILD)/adc-main/spec/adc_full/*/post.log

# one comparator's trip under the calibration and the conversion pattern, on two cores
# The cases are the firing group of the other 14 and a second firing comparator on the tap.
trip-shift: all
	signoff sim signoff/alnflash.toml trip_shift -j 2 --corner tt,ss_cold,ff_hot --samples 0 \
	  --at group=0,1 --at pair=0 --out $(BUILD)/trip-shift
	signoff sim signoff/alnflash.toml trip_shift -j 2 --corner tt,ss_cold,ff_hot --samples 0 \
	  --at group=0 --at pair=1 --out $(BUILD)/trip-shift-pair
	@for run in $(BUILD)/trip-shift/spec/trip_shift/* $(BUILD)/trip-shift-pair/spec/trip_shift/*; do \
	  echo "== trip_shift $$(basename $$run)"; \
	  grep -h -E '^(calibration_offset|trip_shift)_' $$run/run.log; \
	done

# sign off every configuration, then list what is still open
signoff: all
	@set -o pipefail; status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: deps all pytest rtl-test signoff

clean:
	rm -rf $(BUILD)

-include rtl/rtl.mk

# crossed corners, outside CI: each block's shortest bench, row lines kept in build/crossed
CROSSED_ALL := ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot,ff_fastrc_hot_low
CROSSED_KIT := sf_cold,sf_hot,fs_cold,fs_hot
crossed-corners: all
	@mkdir -p $(BUILD)/crossed
	@for bench in comparator por ladder aperture dac tile; do \
	  corners=$(CROSSED_ALL); \
	  case $$bench in comparator|aperture|dac) corners=$$corners,$(CROSSED_KIT);; esac; \
	  echo "== crossed corners: $$bench at $$corners"; \
	  signoff sim crossed/alnflash_crossed.toml $$bench --corner $$corners --samples 0 -j 2 \
	    --out $(BUILD)/crossed/$$bench > $(BUILD)/crossed/$$bench.log 2>&1 || echo "$$bench: sim failed"; \
	  grep -E '^row ' $(BUILD)/crossed/$$bench.log; \
	done
