PDK_ROOT ?= /opt/pdk
# the kit's magicrc finds its technology through the environment, not a make variable
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bitcell precharge write_driver sense_amp dout_latch latch predecoder wl_driver delay_chain header
COLUMN_LEAVES := bitcell precharge write_driver sense_amp dout_latch
NETLISTS := $(CELLS:%=build/cells/%.spice) build/cells/column.spice
SEQUENCER := build/rtl/sleep_sequencer.vvp
SEQUENCER_CELLS := build/cells/sleep_sequencer.spice
MODEL := build/model/solsleepram_model
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# each macro run holds about 3 GB, so parallel runs are limited by memory as well as cores
CORES := $(shell nproc)
MEMORY_GB := $(shell awk '/MemAvailable/ {print int($$2 / 1048576)}' /proc/meminfo)
JOBS := $(shell n=$(CORES); m=$$(( $(MEMORY_GB) / 3 )); [ $$m -lt $$n ] && n=$$m; [ $$n -lt 1 ] && n=1; echo $$n)

.PHONY: all build cells rtl model layout read wake macro plots abutment sequencer pin-timing test pytest signoff crossings characterise sense-statistics datasheet clean

all: build read

build: cells rtl model layout

cells: $(NETLISTS)

rtl: $(SEQUENCER) $(SEQUENCER_CELLS)

model: $(MODEL)

layout: build/layout/column.gds

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

# the column with its leaves in one file, the schematic that its layout is matched against
build/cells/column.spice: spice/column.spice $(COLUMN_LEAVES:%=build/cells/%.spice)
	cat $(COLUMN_LEAVES:%=build/cells/%.spice) $< > $@

build/layout/column.gds: layout/column.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

# two and three columns abutted at the pitch, through Magic's full rules
abutment: build/layout/column.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/abutment.tcl

$(SEQUENCER): rtl/sleep_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sleep_sequencer -o $@ $<

# the sequencer as sky130_fd_sc_hd cells, the kit's transistor-level subcircuits, for the analog benches
$(SEQUENCER_CELLS): rtl/sleep_sequencer.sv scripts/sequencer_cells.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/sequencer_cells.py --out $@

# the model's delays are block-run figures known only at run time, and never zero
$(MODEL): model/solsleepram.sv model/harness.cpp rtl/sleep_sequencer.sv
	@mkdir -p $(@D)
	verilator --cc --exe --build --timing --no-sched-zero-delay -Wall -Wno-DECLFILENAME \
		--top-module solsleepram -Mdir $(@D)/obj -o ../$(@F) \
		model/solsleepram.sv rtl/sleep_sequencer.sv model/harness.cpp

# signoff sim exits 1 on a missed row as well as on a failed run; a missed row is reported
# with the table, and only a run that gave no figure stops the build. Both run at 27 C alone:
# the rows that name other temperatures are run at them by make test
define bench_table
	@status=0; signoff sim signoff/solsleepram.toml $(1) --corner tt --at temp=27 || status=$$?; \
	table=build/signoff/solsleepram.sim.$(1)/spec/table.md; \
	test -s $$table || { echo "make: the $(1) bench wrote no table" >&2; exit 1; }; \
	echo; cat $$table; \
	if [ $$status -ne 0 ]; then \
		if [ $$status -ne 1 ] || grep -q 'not measured' $$table; then \
			echo "make: the $(1) bench did not run to its figures" >&2; exit 1; \
		fi; \
		echo "rows marked missed are open items (signoff/pending)"; \
	fi
endef

# the whole macro writes two words and reads them back, the read access bench
read: build
	$(call bench_table,read)

# the whole macro from its sleep operating point through a wake, reading every word
wake: build
	$(call bench_table,wake)

# the whole macro's function bench: two patterns, a 1 us sleep, wake and read back
macro: build
	$(call bench_table,macro)

# datasheet plots in doc/ from the waveforms of bench runs; a missed row does not stop a plot,
# and a run that wrote no waveforms fails in its plot script. The macro run that make leaves
# (tt at 27 C) is reused while it is newer than its deck, as one run takes 15 to 18 CPU-minutes
RUNS := build/signoff/solsleepram.sim
plots: build
	signoff sim signoff/solsleepram.toml read --corner ss || echo "make: signoff sim read exited $$?"
	$(PYTHON) scripts/plot_read_waveform.py $(RUNS).read/spec/read/ss_temp_0 doc/read_waveform.png
	signoff sim signoff/solsleepram.toml hold_snm --corner ss --samples 0 || echo "make: signoff sim hold_snm exited $$?"
	$(PYTHON) scripts/plot_hold_butterfly.py $(RUNS).hold_snm/spec/hold_snm/ss doc/hold_butterfly.png
	@run=$(RUNS).macro/spec/macro/tt_temp_27.0; \
	if [ ! $$run/sleep_waves.txt -nt benches/macro.sp ]; then \
		echo "signoff sim signoff/solsleepram.toml macro --corner tt --at temp=27"; \
		signoff sim signoff/solsleepram.toml macro --corner tt --at temp=27 || echo "make: signoff sim macro exited $$?"; \
	fi; \
	echo "$(PYTHON) scripts/plot_sleep_rail.py $$run doc/sleep_rail.png"; \
	$(PYTHON) scripts/plot_sleep_rail.py $$run doc/sleep_rail.png

# the sequencer's reset test and its bench around the model, on each parameter case; a case
# with failed checks prints them and does not stop the others
SEQUENCER_CASES := tests/cases/model/parameters.txt tests/cases/model/parameters_equal_sense.txt
sequencer:
	sh scripts/sequencer_reset.sh
	@for parameters in $(SEQUENCER_CASES); do \
		echo "sequencer_bench on $$parameters"; \
		sh scripts/sequencer_bench.sh $$parameters || exit 1; \
	done

# setup and hold of sleep_req and of the rst_n release, bisected on the sequencer's cells at
# transistor level with the macro's drive and loads, at ss (0 and 85 C), ff and tt; outside CI
pin-timing: $(SEQUENCER_CELLS)
	$(PYTHON) scripts/pin_timing.py

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: build
	@echo "open items (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config -j $(JOBS)"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# the specification's ranges crossed at their corners, run once outside CI; a miss is
# printed with its table and does not stop the other benches
CROSSING_CORNERS := ss_hv_cold,ff_lv_hot,ss_low_rc,ff_high_rc
CROSSING_BENCHES := read_snm hold_snm write_margin sense_offset hold sleep read
crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		status=0; \
		signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
			> build/crossings/$$bench.log 2>&1 || status=$$?; \
		echo "$$bench: signoff sim exit $$status"; \
		cat build/signoff/crossings.sim.$$bench/spec/table.md 2>/dev/null || tail -5 build/crossings/$$bench.log; \
	done

# the sense amplifier's split and offset over a long mismatch run at ss, 0 C, too long for CI; a
# sample that misses the row is printed with the table and does not stop the statistics
SENSE_SAMPLES := 200
SENSE_RUN := build/sense_statistics
sense-statistics: build
	@status=0; signoff sim signoff/solsleepram.toml sense_offset --corner ss --at temp=0 \
		--samples $(SENSE_SAMPLES) -j $(JOBS) --out $(SENSE_RUN) > $(SENSE_RUN).log 2>&1 || status=$$?; \
	echo "signoff sim exit $$status"; tail -n 4 $(SENSE_RUN).log
	$(PYTHON) scripts/sense_statistics.py $(SENSE_RUN)/spec/sense_offset

# the model over supply at every corner, on block runs at each supply, too long for CI; the
# model bench's row misses here by design, since the whole-macro read is left out
SUPPLIES := 1.62,1.68,1.74,1.80,1.86,1.92,1.98
characterise: build
	@rm -rf build/characterise; mkdir -p build/characterise
	@for supply in $$(echo $(SUPPLIES) | tr , ' '); do \
		echo "model at $$supply V"; \
		MODEL_REFERENCE=skip signoff sim signoff/solsleepram.toml model --corner tt,ss,ff,sf,fs \
			--at vdd=$$supply --at vdda=$$supply -j $(JOBS) --out build/characterise/$$supply \
			> build/characterise/$$supply.log 2>&1 || true; \
	done
	$(PYTHON) scripts/characterise.py build/characterise --supplies $(SUPPLIES) \
		--table doc/model_table.rst --plot doc/model_supply.png

# the datasheet's tables per corner, from the last signoff run of this tree (make test)
DATASHEET_RUN ?= the last signoff run of this tree
SIGNOFF_SPEC := build/signoff/solsleepram/spec
datasheet:
	$(PYTHON) scripts/datasheet_figures.py $(SIGNOFF_SPEC)/values.csv --run "$(DATASHEET_RUN)" \
		--out doc/datasheet_figures.rst --model $(SIGNOFF_SPEC)/model --model-out doc/datasheet_model.rst

clean:
	rm -rf build
