# solsleepram

solsleepram is a 16-word by 16-bit 6T SRAM hard macro on SKY130 with a retention sleep
mode. It reads and writes at 200 MHz at 1.62 V. In sleep a pfet header opens the array
rail `vvdd`, and a diode-connected pfet clamp from the array supply `vdda` holds it about
0.6 V to 0.7 V lower, which keeps the data while the array leaks a fraction of its hold
current. On wake the header closes in two stages and the precharge first recharges the
bitlines at a mirrored current, so the `vdda` pin's peak stays below 1 mA at the specification's corners.
A synchronous sequencer owns the mode changes: it registers `sleep_req` and the release of
`rst_n` at the rising edge, one flop each, and moves its state at the falling edge, so a
pin that changes near an edge cannot split it. A read that the host holds through sleep
returns its data 16 ns after the wake request at typical.

The core is one drawn column (16 bitcells, precharge-equalizer, write driver, sense
amplifier and output latch), tiled 16 times. The column's layout is extracted for
capacitance and simulated in the macro benches. The row decoder, input latches and header
are still schematics (nfet_01v8 and pfet_01v8 only). The sequencer is SystemVerilog,
mapped by Yosys to the kit's `sky130_fd_sc_hd` cells, which every analog bench simulates at
transistor level, and taken through the stock OpenROAD flow on sky130hd. A
real-number SystemVerilog model of the macro, driven from Verilator, takes its figures
from block runs at each corner and gives the supply tables of the datasheet,
`doc/datasheet.rst`.

```
 addr[3:0] en we ─► input latches ─► predecode ─► 16 x (NAND3 + WL driver) ─► wl[15:0]
 clk ─► clock buffer ─┬─ wordline enable (clk & en & ready latched)      │
                      ├─ precharge (clk low, not in sleep)                ▼
                      ├─ latch clock (opens after wordlines and drivers are off)
                      └─ inverter-chain delay ─► sae (reads) ──► column[15:0]: 16 bitcells,
 din[15:0] ─► input latches ─────────────────────────► write driver      precharge-equalizer,
 sleep_req rst_n ─► sleep sequencer ─► sleep, iso, ready                  sense amp, output latch
                      │                                                     │        ▲
          vdda ─► header driver ─► two-stage header + clamp ─► vvdd ────────┘     iso ─► dout[15:0]
```

## Results

All figures come from one run of `.ci/run` on a clean clone of commit ba0147a, held to two
cores, which ran every bench at the corners of the specification and ended in `SIGNOFF
PASS` for both configurations. The macro benches (`read`, `macro`, `wake`, `power`, `hold`,
`setup`, `sleep`, `startup`) run the whole macro as transistors with the extracted column
and the sequencer's standard cells; the one-cell benches run the bitcell's schematic, and
`sense_offset` runs one extracted column with the decoder's schematic. The datasheet,
`doc/datasheet.rst`, gives every row at every corner.

| row | limit | figure | worst corner | netlist |
|---|---|---|---|---|
| function_tt (wrong bits read back) | 0 | 0 | tt | extracted column |
| function, every corner | 0 | 0 | all five | extracted column |
| retention, 1 us of sleep from the settled rail | 0 | 0 | all five | extracted column |
| wake, request to first correct read | at most 20 ns | 16.27 ns | ss, 0 and 85 C | extracted column |
| read_access, clock to `dout` | at most 3.5 ns (stretch 2.5) | 1.474 ns | ss, 85 C | extracted column |
| read_snm, 30 mismatch samples at each corner | at least 90 mV | 305.6 mV | sf, sample 18 | schematic bitcell |
| hold_snm at the settled rail, 30 mismatch samples | at least 80 mV | 394.9 mV | ss, sample 11 | schematic bitcell |
| sleep_ratio, `vdda` in sleep over ungated hold | at most 40% (stretch 25%) | 8.87% | ff, 85 C | extracted column |
| power, 200 MHz alternating reads and writes | at most 1 mW | 0.981 mW | tt | extracted column, sequencer as cells |
| startup_rail, rail after the supply ramp | at most 5% | 4.21% | ss | extracted column |
| startup, wrong bits after the ramp | 0 | 0 | all five | extracted column |
| model_agreement, model read access against the transistors | at most 10% | 1.57% | sf | model on block runs, extracted macro |
| sequencer_bench, failed checks | 0 | 0 of 32906 | | model with the RTL, Verilator |
| sequencer_reset, unknown outputs after reset | 0 | 0 of 127 samples | | RTL, Icarus Verilog |
| sequencer_routed, violations | 0 | 0 | | routed sky130hd netlist |
| sequencer_period and sequencer_derate | at most 5 ns, at least 5% | 5 ns, 5% | | routed sky130hd netlist |
| sequencer setup and hold slack | at least 0 ns | 0.031 and 0.323 ns slow, 0.676 and 0.043 ns fast | | routed sky130hd netlist |

The project adds rows of its own for cases that the reviews raised and for the wake's
in-rush:

| row | limit | figure | worst corner | netlist |
|---|---|---|---|---|
| inrush, peak `vdda` current from the wake request to the first access | at most 1.0 mA | 0.826 mA | tt | extracted column |
| wake_inrush, the same on the `wake` bench | at most 1.0 mA | 0.835 mA | ss, 0 C | extracted column |
| startup_inrush, the same from the end of the supply ramp | at most 1.0 mA | 0.860 mA | tt | extracted column |
| inrush_vdd and wake_inrush_vdd, peak `vdd` current on a wake | at most 4 mA | 1.41 mA | ff | extracted column |
| sleep_entry_edges, clock edges needed to reach sleep | exactly 2 | 2 | all five | extracted column |
| settled_start, rail residual at the start of sleep | at most 5% | 0.57% | sf | extracted column |
| settled_bitlines, bitline residual at the start of sleep | at most 5% | 4.71% | sf | extracted column |
| wake_recovery, rail and bitlines back after the edge that closes the header | at most 3.3 ns | 3.284 ns | ss, 0 C | extracted column |
| read_access_fast, stretch: read access with `dout` driven from the set and reset path | at most 1.5 ns | 1.474 ns | ss, 85 C | extracted column |
| sleep_ratio_low_vdd, sleep ratio with `vdd` 0.1 V below `vdda` | at most 40% | 6.79% | ff, 85 C, `vdd` 1.88 V | extracted column |
| hold, wrong bits with every input changing at the clock's 50% point | 0 | 0 | ss and ff | extracted column |
| setup and setup_fast, wrong bits with every input launched 1 ns before its edge | 0 | 0 | ss at 0 and 85 C, ff | extracted column |
| setup_split and setup_split_fast, cycles with `ready` beside `sleep` or `iso`, a request cancelled in drain and one raised again in wake | 0 | 0 | ss at 0 and 85 C, ff | extracted column |
| sequencer_release, outputs off their state after a release of `rst_n` at six points of the cycle | 0 | 0 | | RTL, Icarus Verilog |
| sense_read, wrong reads of one column, 30 mismatch samples | 0 | 0 | ss and sf, 0 and 85 C | extracted column, schematic decoder |
| sense_margin, split at `sae` less the amplifier's offset, 30 samples | at least 50 mV | 135.0 mV | ss, 0 C, sample 6 | extracted column, schematic decoder |
| sense_margin_spread, mean less three standard deviations of that margin | at least 50 mV | 61.2 mV | ss, 0 C | extracted column, schematic decoder |
| write_trip, `bl` level that flips a selected cell, 30 samples | at least 300 mV | 548.6 mV | sf, 85 C, sample 1 | schematic bitcell |
| write_errors, cell not written with `bl` at ground | 0 | 0 | sf, 0 and 85 C | schematic bitcell |

Four planted faults are caught in the same run: a decoder alias (`setup_fast`, whose
bench writes and reads the word that the alias leaves unselected), a sequencer that skips
the drain state (`sequencer_bench`), and in `signoff/column.toml` the column's n-well
strapped to `vvdd` (LVS) and the sense enable wired past its delay chain (`sense_margin`,
which it takes below zero).

`signoff/column.toml` ends in `SIGNOFF PASS` in the same run: DRC clean in Magic and the
KLayout deck, LVS matched, capacitance extracted, and the `sense_offset` bench on the
extracted column without mismatch reads no wrong read and a margin of at least 252.0 mV
(ss) at tt, ss and ff.

`SIGNOFF PASS` covers the rows of the configurations. Three items of the project's own
stay open in `signoff/pending`, which CI prints:

| item | figure |
|---|---|
| CI time | 107.5 CPU-minutes held to two cores against a budget of 100 (below) |
| a wake's in-rush at the cold fast crossing corner | 1.218 mA on `vdda` at ff, 1.98 V, 0 C (`signoff sim` of the `wake` bench), against the 1 mA that the in-rush rows hold at the five corners |
| sleep ratio at the cold slow crossing corner | no ratio at ss, 1.62 V, 0 C with low wire RC, because the `vdd` pin reads -1.66 nA in ungated hold; the `vdda` currents give 27.4% (`signoff sim` of the crossing corner's `sleep` bench) |

Other figures of the same run, printed by the benches:

| figure | value | corner |
|---|---|---|
| sleep rail `vvdd` | 1.323 V at 1.98 V, 1.020 V at 1.62 V | ff, ss |
| `vdda` current, sleep and ungated hold | 113 nA and 1274 nA | ff, 85 C |
| whole macro (`vdd` plus `vdda`), sleep and ungated hold | 7.57 uA and 9.09 uA | ff, 85 C |
| sense paths' share of the `vdd` current in sleep (16 columns) | 20.1% | ff, 85 C |
| floating bitlines in sleep (column 0) | 1.975 V | ff, 85 C |
| power split, `vdd` and `vdda` | 0.667 mW and 0.313 mW | tt |
| peak `vdda` and `vdd` current on wake, `macro` bench | 0.826 and 0.990 mA (tt), 0.796 and 1.410 mA (ff), 0.793 and 0.553 mA (ss), 0.786 and 0.680 mA (sf), 0.570 and 0.897 mA (fs) | each corner |
| peak `vdda` and `vdd` current on wake, `wake` bench | 0.835 and 0.546 mA at 0 C, 0.347 and 0.629 mA at 85 C | ss |
| read access, rising and falling `dout` (the rising read follows a write) | 1.471 ns and 1.445 ns at 0 C, 1.474 ns and 1.474 ns at 85 C | ss |
| split at `sae`, read swing and restore swing of the low bitline | 244 mV, 277 mV and 285 mV at 0 C; 357 mV, 483 mV and 490 mV at 85 C | ss |
| read access, split at `sae` and read swing at tt (`make`) | 1.007 ns, 415 mV and 556 mV | tt |
| model read access and active power | 1.456 ns and 0.701 mW at ss; 0.993 ns and 0.900 mW at tt | ss, tt |

The run took 55 minutes 57 seconds of wall time and 107.5 CPU-minutes (6283 s user and
170 s system) held to two cores (`taskset -c 0,1`, so `make` runs two jobs) of an AMD EPYC
(`lscpu`: family 25, model 1, 8 cores), against a budget of 100, so the budget is missed and
listed in `signoff/pending`. Its last few minutes shared the machine with simulations on the
other six cores. The time of each bench's runs in it, one thread each: `macro` 1940 s for
five runs, `sense_offset` 1239 s for 120 samples, `model` 743 s, `wake` 436 s, `startup`
412 s, `setup` 409 s, `read` 170 s, `hold` 153 s, `sleep` 135 s, `power` 118 s, `read_snm`
108 s, `sequencer_flow` 101 s, `hold_snm` 79 s, `write_margin` 28 s, `sequencer_bench`
27 s. A `.ci/run` of commit 1aa5471 on all 8 cores of the same AMD EPYC, whose benches differ only in the
`macro` bench's settling pull (it failed `settled_bitlines` at tt, see the design notes),
took 20 minutes 57 seconds, within the 30 minutes allowed, and 121.6 CPU-minutes, since
eight simulations at once each take more CPU time than one alone. Commit d0ec3b4 reads
two words after the `wake` bench's held read instead of fifteen and takes three cycles from
the `setup` bench, with the same figures in `signoff sim` runs of both. Its `.ci/run` held
to two cores ended in `SIGNOFF PASS` for both configurations and took 110.0 CPU-minutes
(6432 s user and 169 s system) and 57 minutes 0 seconds: the `wake` bench took 218 s
against 436 s, but the five `macro` runs took 2240 s against 1940 s, so the spread from
run to run on this machine is larger than what the trims saved. The design notes
(CI time) give what was tried. `make characterise` made the datasheet's supply tables in a
separate run of commit 93077c1, before the staged header and the registered sequencer.

## Ports

| port | direction | function |
|---|---|---|
| `clk` | in | 200 MHz, 50% duty; the rising edge starts an access |
| `en` | in | access enable |
| `we` | in | 1 writes `din` to `addr`, 0 reads `addr` |
| `addr[3:0]` | in | word address |
| `din[15:0]` | in | write data |
| `dout[15:0]` | out | read data, held until the next read; 0 while isolated |
| `sleep_req` | in | synchronous sleep request |
| `rst_n` | in | sequencer reset, active low; the reset state is sleep |
| `ready` | out | 1 when an access at the next rising edge is accepted |
| `vdda` | supply | array supply: header, clamp, precharge, cell n-wells |
| `vdd` | supply | periphery supply, 1.62 V to 1.98 V, within 0.1 V of `vdda` either way |
| `vss` | supply | ground |

| input | setup before the rising edge | hold after it |
|---|---|---|
| `en`, `we`, `addr[3:0]`, `din[15:0]` | 1 ns | 0 ns: an input may change at the clock's 50% point |
| `sleep_req` | 1 ns | 0 ns |
| `rst_n` release | 1 ns: a release that early is taken at that edge | 0.4 ns: a release meant for the next edge comes at least this long after the edge before it |

`rst_n` asserts the reset at once, with or without the clock. The `setup` bench launches
every input 1 ns before the edge that takes it, `sleep_req` included (rows `setup` and
`setup_split`), and the `hold` bench launches `en`, `we`, `addr` and `din` at the clock's
50% point (row `hold`). For `sleep_req` and the `rst_n` release the figures are the ones
that the sequencer's routed flow is constrained and closes with. `make pin-timing`, run on
the sequencer's cells at transistor level outside CI, found at most 82 ps of setup and no
hold for `sleep_req`, and a release of `rst_n` still taken at an edge when it came up to
0.30 ns after it (ss, 0 C, the worst of ss at 0 and 85 C and ff at 85 C).

All inputs but `clk`, `sleep_req` and `rst_n` pass transparent-low latches that close at
the rising edge and open again only after every wordline and write driver is off. Each latch delays its input, so
an input that changes at the rising edge arrives after the latch has closed. An access is
accepted at a rising edge at which `ready` is high. The host may assert `en` with its
address and data early and hold them until such an edge, so a read issued before sleep is
accepted at the first edge after wake. Accesses at edges with `ready` low are ignored,
because the latched `ready` gates the wordlines, the sense enable and the write enable.

To enter sleep the host raises `sleep_req` and must give at least two further rising
edges of `clk` with `sleep_req` high before it stops the clock. The first edge enters the
drain state and drops `ready` at once; a read accepted at that edge still reaches `dout`.
The second opens the header and raises `iso` at its falling edge, after which the clock
may stop low. A request dropped before the second edge raises `ready` at that edge. To
wake, the clock must run again: the edge that sees `sleep_req` low (E0) closes the header
at once, `ready` rises and `iso` falls at the falling edge of the next one (E1), and the
access at the edge after that (E2) is accepted. `sleep_req` high again at E1 reopens
the header at E1's falling edge. Reset puts the sequencer in sleep at once, with the clock
stopped too; after `rst_n` rises, the first rising edge takes the release and stays in
sleep, so the edge after it is the first that can wake.

`sleep_req` and the release of `rst_n` reach the sequencer's flops directly. Each is taken
by one flop at the rising edge (`request` and `released`), and the state that follows it
moves at the falling edge, so a pin change inside the flop's setup window only moves the
decision by a cycle and leaves no split state: every falling-edge move changes one bit of
the Gray-coded state, and each output is one gate of flops that never change at the same
edge. `ready` is low whenever the state bit that drives `iso` is high, so it is never high
beside `sleep` or `iso`.

On wake the header closes in two stages. From E0 its first stage and the precharge each
carry a current mirrored from a reference, and about 1.5 ns later at ss, 0 C a delayed
copy of the wake turns both fully on, so the rail and the bitlines recover within 3.3 ns
of E0 at ss while the `vdda` pin's peak stays below 1 mA.

| state | header | precharge, sense pass | `iso` | `ready` |
|---|---|---|---|---|
| active | closed | with the clock | 0 | 1 |
| drain | closed | with the clock | 0 | 0 |
| sleep | open | released, cut | 1 | 0 |
| wake | closed | with the clock | 1 | 0 |

## Sequencer verification

The sequencer's logic is checked by two command benches that compile
`rtl/sleep_sequencer.sv` from the tree they run in, so a fault planted in a copy is the one
simulated. Neither depends on a process corner, so each runs once.

`sequencer_bench` drives the behavioural model, with the product RTL inside it, from a
SystemVerilog testbench built by Verilator. Its timing checks take the period, the sense
enable delay and the two sense times from the model's parameter file
(`tests/cases/model/parameters.txt`). A reference of the state table, the array and the
output latch runs beside the model and checks the sequencer's outputs after every edge and
reset, the array after every edge, and `dout` 10 ps either side of each polarity's sense
time. The directed part covers every transition of the state table, `sleep_req` toggling
and glitching in each state, each state taking each level of `sleep_req` set at six
points of the cycle before the edge (including drain cancelled and wake re-raised), with
the outputs checked after both the rising and the falling edge, reset asserted in each
state with the clock high and low and in sleep with the clock stopped, the wake count (the
header closes at E0, `ready` rises and `iso` falls at E1's falling edge, and a read held
from before E0 is accepted at E2), a read accepted at the request's edge that reaches
`dout` in the drain cycle and comes back after 1 us of sleep with the clock stopped, and
writes offered at every edge with `ready` low. Every change of an output checks that
`ready` is never high with `sleep` or `iso`. A random stretch of 4000
edges (seed 0x9E3779B9) then drives `sleep_req` in runs of 1 to 40 cycles and random
accesses, with `en` high at 70% of the edges that follow `ready` high and 10% of the
others. Rare resets in either clock phase, `sleep_req` glitches and clock stops in sleep
are mixed in. The bench prints `checks` and `failures`, and names each failed check.

`sequencer_reset` runs the RTL alone in Icarus Verilog with every input unknown, then
asserts `rst_n` while `clk` and `sleep_req` stay unknown or move through 0, 1, x and z. It
counts every output bit that is x or z at its sample points: while reset is held, after its
release with the clock stopped and `sleep_req` unknown, and on a clocked run through every
state with `sleep_req` known. An unknown `sleep_req` at a rising edge is a host error, so
the unknown state it gives is printed and not counted, and the next reset, asserted with
the clock unknown, must clear it. A second instance holds `rst_n` low from time 0, which
gives no falling edge, and its outputs must be known as well. Last, `rst_n` is released at
six points of the cycle (in the low phase, 10 ps before and after a rising edge, and in the
high phase), and `release_errors` counts samples whose outputs are not sleep up to the edge
after the one that takes the release, wake after it, and active after the next falling
edge but one (row `sequencer_release`).

The figures are those of the CI run above; the CPU times are from `signoff sim` runs of the two benches.

| row | limit | figure | simulated | CPU time |
|---|---|---|---|---|
| sequencer_bench, failed checks | 0 | 0 of 32906 | model with the RTL, Verilator | 31 s, almost all of it the C++ build |
| sequencer_reset, unknown outputs | 0 | 0 of 127 samples | RTL, Icarus Verilog | under 1 s |
| sequencer_release, outputs off their state after the release | 0 | 0 | RTL, Icarus Verilog | the same run |

The planted fault `tests/faults/drain_skipped.patch` takes the active state straight to
sleep, and the bench on a patched copy reported 274 failed checks in a run of
`scripts/sequencer_bench.sh`. `make sequencer`
also runs the bench on a second parameter case, `tests/cases/model/parameters_equal_sense.txt`,
with equal rise and fall sense times. The model first failed it with 7359 failed checks,
because its two sense branches wrote the whole output latch in one time slot and the
falling one, landing last, cleared every rising bit. Each branch now writes only its own
bits, and the case passes.

## Layout

![column layout](doc/column_layout.png)

`layout/column.tcl` draws the column in Magic from the kit's device generators: 16
bitcells mirrored in pairs with their n-well tied to `vdda` through a tap column, the
precharge-equalizer above the array, and the write driver, sense amplifier and output
latch below it. The sense amplifier's nfet latch pair is a common-centroid cross-quad; its
two pfets sit side by side. The column's pitch is 4.4 um and its height 94.01 um, so it
takes 413.6 um² in the array, of which the tap column is 1.6 um of the pitch. Its ports
are labelled on metal2 (`vdd`, the controls, `d`, `db`, `dout`) and metal1 (`vss`,
`vdda`, `vvdd`) in the top cell, and the wordlines and the shared controls run across its
full width, so that columns abut. The cell also carries a copy of its right neighbour's
`vss` strap, 0.28 um from `blb`, which coincides with the neighbour's own strap when
columns abut at the pitch, so the single column's extraction carries the coupling that
the array gives `blb` (14.43 fF against 14.55 fF for the middle column of an extracted
three-column tile). Its bounding box therefore reaches 0.44 um past the pitch, and columns
are placed by the pitch. `make abutment` checks two and three abutted columns with Magic's
full rules. `signoff/column.toml` holds its DRC (Magic and the KLayout deck), LVS against
`build/cells/column.spice`, the capacitance extraction, and the `sense_offset` bench on
the extracted column at tt, ss and ff.

## Building and testing

    make              # netlists the leaf schematics, draws the column, maps the sequencer to cells, compiles the model, runs the read bench at tt
    make test         # pytest, then signoff run on every configuration in signoff/
    make wake         # the wake bench at tt, 27 C (make macro likewise runs the macro bench)
    make layout       # only the column's GDS, in build/layout/
    make abutment     # two and three columns abutted at the pitch, through Magic's full DRC rules
    make model        # only the behavioural model and its Verilator harness, in build/model/
    make plots        # the datasheet's waveform, rail and butterfly plots in doc/, from bench runs
    make characterise # the model's tables over supply at every corner, doc/model_table.rst and doc/model_supply.png
    make sequencer    # the sequencer's reset test, and its bench on each parameter case in tests/cases/model/
    make pin-timing   # setup and hold of sleep_req and the rst_n release on the sequencer's cells at transistor level, outside CI
    make crossings    # the benches at the corners beside the specification's, once, outside CI
    make sense-statistics # sense_offset with 200 mismatch samples at ss, 0 C, and its split and offset spreads, outside CI
    make datasheet    # after make test: the datasheet's tables per corner, from that sign-off run

The build needs xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, ngspice, OpenROAD
with Yosys and the OpenROAD flow scripts (`$FLOW_HOME`, default
`/opt/orfs/flow`) for the sequencer's flow, Python 3 with numpy and pytest (and matplotlib
for the plots), and the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run`
installs what is missing, then runs `make` and `make test`.

The sign-off is the `signoff` command, which the project needs and does not contain. It
runs every bench of `signoff/solsleepram.toml` at the corners of the specification and
holds each figure to its limit, and for the column it also runs DRC, LVS and extraction.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Items not met yet are
listed with their reasons in `signoff/pending`, and `signoff run` then ends in
`SIGNOFF OPEN`.

## Files

| path | contents |
|---|---|
| `cells/*.sch` | leaf schematics: bitcell, precharge, write driver, sense amplifier, output latch, input latch, predecoder, wordline driver, delay chain, header |
| `spice/` | column, row decoder and macro netlists above the leaves |
| `layout/column.tcl` | the drawn column, in Magic Tcl |
| `rtl/sleep_sequencer.sv` | sleep and wake sequencer |
| `scripts/pin_timing.py` | setup and hold of `sleep_req` and the `rst_n` release, bisected on the sequencer's cells with the macro's drive and loads |
| `scripts/sequencer_cells.py` | maps the sequencer to `sky130_fd_sc_hd` cells with Yosys and types them as the kit's transistor-level subcircuits, `build/cells/sleep_sequencer.spice`, for the analog benches |
| `model/solsleepram.sv`, `model/harness.cpp` | behavioural model of the macro and its Verilator harness |
| `flow/sequencer/`, `scripts/sequencer_flow.sh` | the sequencer's OpenROAD flow configuration and constraints, and the script that runs and times it |
| `benches/` | ngspice benches; the macro benches and `hold_snm` are generated with their expected reads by `benches/make_benches.py`, the others are written by hand |
| `scripts/snm.py`, `scripts/macro_check.py` | butterfly SNM, and the macro and wake benches' readback, wake and sleep-entry figures |
| `scripts/op_check.py` | voids a bench run whose operating point came from ngspice's transient fallback |
| `scripts/sense_statistics.py` | the split and offset spreads of a long `sense_offset` mismatch run |
| `layout/abutment.tcl` | Magic's full DRC of two and three abutted columns |
| `scripts/model_bench.py`, `scripts/characterise.py` | the model bench's block runs, model run and transistor read, and the model's supply tables |
| `scripts/plot_*.py`, `scripts/waves.py` | the datasheet's plots, from bench runs and the GDS |
| `scripts/datasheet_figures.py` | types the datasheet's tables of figures per corner from a sign-off run |
| `tests/sequencer/` | the sequencer's testbench around the model (Verilator) and its reset test (Icarus Verilog), run by `scripts/sequencer_bench.sh` and `scripts/sequencer_reset.sh` |
| `tests/` | pytest tests of the scripts, with their inputs in `tests/cases/`, a check that the committed benches are what their generator types out, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the macro and the column, the specification's limits, the crossing corners, and the pending list |
| `doc/datasheet.rst` | the datasheet |
| `doc/design_review.rst`, `doc/design_notes.rst` | review findings and their coverage, and the design record |
