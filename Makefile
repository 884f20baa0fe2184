# alnflash build

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := comparator ladder_segment tap_switch input_mux clock_tree por select_driver
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlist clean deps pytest test adc trip-shift signoff
.SECONDEXPANSION:

all: netlist cosim

netlist: $(NETLISTS)

# netlist one leaf cell
# xschem writes its top cell's .subckt as a comment, so it is restored here for hand-run decks.
$(BUILD)/netlist/%.spice: design/$$*/$$*.sch xschemrc
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem-home/.xschem
	cd design/$* && HOME=$(abspath $(BUILD)/xschem-home) xschem --rcfile ../../xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory' -o $(abspath $(BUILD)/netlist) $*.sch > $(abspath $(BUILD)/netlist/$*.log) 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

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
trip-shift: all
	signoff sim signoff/alnflash.toml trip_shift -j 2 --corner tt,ss_cold,ff_hot --samples 0 --out $(BUILD)/trip-shift
	@for corner in tt ss_cold ff_hot; do \
	  echo "== trip_shift $$corner"; \
	  grep -h -E '^(calibration_offset|trip_shift)_' $(BUILD)/trip-shift/spec/trip_shift/$$corner/run.log; \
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
