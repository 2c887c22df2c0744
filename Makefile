PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bitcell precharge write_driver sense_amp dout_latch latch predecoder wl_driver delay_chain header
NETLISTS := $(CELLS:%=build/cells/%.spice)
SEQUENCER := build/rtl/sleep_sequencer.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# each macro run holds about 3 GB, so parallel runs are limited by memory as well as cores
CORES := $(shell nproc)
MEMORY_GB := $(shell awk '/MemAvailable/ {print int($$2 / 1048576)}' /proc/meminfo)
JOBS := $(shell n=$(CORES); m=$$(( $(MEMORY_GB) / 3 )); [ $$m -lt $$n ] && n=$$m; [ $$n -lt 1 ] && n=1; echo $$n)

.PHONY: all build cells rtl macro test pytest signoff clean

all: build macro

build: cells rtl

cells: $(NETLISTS)

rtl: $(SEQUENCER)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

$(SEQUENCER): rtl/sleep_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sleep_sequencer -o $@ $<

macro: build
	signoff sim signoff/solsleepram.toml macro --corner tt

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: build
	@echo "open items (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config -j $(JOBS)"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build
