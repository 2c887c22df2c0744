# solsleepram

solsleepram is a 16-word by 16-bit 6T SRAM hard macro on SKY130 with a retention sleep
mode. It reads and writes at 200 MHz at 1.62 V. In sleep a pfet header opens the array
rail `vvdd`, and a diode-connected pfet clamp from the array supply `vdda` holds it about
0.6 V to 0.7 V lower, which keeps the data while the array leaks a fraction of its hold
current. A synchronous sequencer owns the mode changes. A read that the host holds through
sleep returns its data 16 ns after the wake request at typical.

This is the first cut: every block is a transistor schematic (nfet_01v8 and pfet_01v8
only) and the sequencer is SystemVerilog co-simulated in ngspice. Nothing is drawn yet.

```
 addr[3:0] en we ─► input latches ─► predecode ─► 16 x (NAND3 + WL driver) ─► wl[15:0]
 clk ─► clock buffer ─┬─ wordline enable (clk & en & ready latched)      │
                      ├─ precharge (clk low, not in sleep)                ▼
                      ├─ latch clock (opens after wordlines and drivers are off)
                      └─ inverter-chain delay ─► sae (reads) ──► column[15:0]: 16 bitcells,
 din[15:0] ─► input latches ─────────────────────────► write driver      precharge-equalizer,
 sleep_req rst_n ─► sleep sequencer ─► sleep, iso, ready                  sense amp, output latch
                      │                                                     │        ▲
          vdda ─► header driver ─► header switch + clamp ─► vvdd ───────────┘     iso ─► dout[15:0]
```

## Results

All figures come from one run of `.ci/run` on a clean clone of commit 11cd41e (the CI run),
which ran every bench at the corners of the specification on the schematic netlists. The
macro benches run the whole macro as transistors with the sequencer co-simulated. Nothing is
extracted yet, so no figure is from a layout, and `read_access` is specified on the
extracted column.

| row | limit | figure | worst corner | netlist | run |
|---|---|---|---|---|---|
| function_tt (wrong bits read back) | 0 | 0 | tt | schematic | CI run |
| function, every corner | 0 | 0 | all five | schematic | CI run |
| retention, 1 us of sleep from the settled rail | 0 | 0 | all five | schematic | CI run |
| wake, request to first correct read | at most 20 ns | 16.69 ns | ss, 0 C | schematic | CI run |
| read_access, clock to `dout` | at most 3.5 ns (stretch 2.5) | 1.92 ns | ss, 0 C | schematic | CI run |
| read_snm, 30 mismatch samples at each corner | at least 90 mV | 305.6 mV | sf, sample 18 | schematic | CI run |
| hold_snm at the settled rail, 30 mismatch samples | at least 80 mV | 402.9 mV | ss, sample 20 | schematic | CI run |
| sleep_ratio, `vdda` in sleep over ungated hold | at most 40% (stretch 25%) | 8.42% | ff, 85 C | schematic | CI run |
| power, 200 MHz alternating reads and writes | at most 1 mW | 0.849 mW | tt | schematic | CI run |
| startup_rail, rail after the supply ramp | at most 5% | 3.29% | ss | schematic | CI run |
| startup, wrong bits after the ramp | 0 | 0 | all five | schematic | CI run |
| model_agreement | at most 10% | not built | | | pending |
| sequencer bench, reset test and flow (nine rows) | | not built | | | pending |

The project adds rows of its own for cases that a review of the plan raised:

| row | limit | figure | worst corner | run |
|---|---|---|---|---|
| sleep_entry_edges, clock edges needed to reach sleep | exactly 2 | 2 | all five | CI run |
| settled_start, rail residual at the start of sleep | at most 5% | 0.15% | ss | CI run |
| settled_bitlines, bitline residual at the start of sleep | at most 5% | 8.15% (missed, pending) | tt | CI run |
| wake_recovery, rail and bitlines back after the edge that closes the header | at most 3.3 ns | 1.96 ns | ss, 85 C | CI run |

Other figures of the same run, printed by the benches:

| figure | value | corner |
|---|---|---|
| sleep rail `vvdd` | 1.267 V at 1.98 V, 1.211 V at 1.8 V, 1.019 V at 1.62 V | ff, tt, ss |
| `vdda` current, sleep and ungated hold | 83 nA and 982 nA | ff, 85 C |
| whole macro (`vdd` plus `vdda`), sleep and ungated hold | 6.11 uA and 8.55 uA | ff, 85 C |
| floating bitlines in sleep (column 0) | 1.79 V and 1.96 V | ff, 85 C |
| power split, `vdd` and `vdda` | 0.567 mW and 0.283 mW | tt |
| peak `vdda` current on wake | 3.4 mA | ss, 0 C |
| read access, rising and falling `dout` | 1.92 ns and 1.77 ns | ss, 0 C |

The CI run took 8 minutes 59 seconds of wall time on 8 cores and 58 CPU-minutes in all,
against a budget of 100. The longest single run, the macro bench at sf, took 6.2 minutes of
wall time on one thread while the other runs shared the machine, so its CPU time was at
most that, against a budget of 8 minutes.

## Ports

| port | direction | function |
|---|---|---|
| `clk` | in | 200 MHz, 50% duty; the rising edge starts an access |
| `en` | in | access enable, set up before the rising edge |
| `we` | in | 1 writes `din` to `addr`, 0 reads `addr` |
| `addr[3:0]` | in | word address |
| `din[15:0]` | in | write data |
| `dout[15:0]` | out | read data, held until the next read; 0 while isolated |
| `sleep_req` | in | synchronous sleep request, set up before the rising edge |
| `rst_n` | in | sequencer reset, active low; the reset state is sleep |
| `ready` | out | 1 when an access at the next rising edge is accepted |
| `vdda` | supply | array supply: header, clamp, precharge, cell n-wells |
| `vdd` | supply | periphery supply, at the same voltage as `vdda` (1.62 V to 1.98 V) |
| `vss` | supply | ground |

All inputs but `clk` pass transparent-low latches that close at the rising edge and open
again only after every wordline and write driver is off. An access is accepted at a rising
edge at which `ready` is high. The host may assert `en` with its address and data early and
hold them until such an edge, so a read issued before sleep is accepted at the first edge
after wake. Accesses at edges with `ready` low are ignored, because the latched `ready`
gates the wordlines, the sense enable and the write enable.

To enter sleep the host raises `sleep_req` and must give at least two further rising
edges of `clk` with `sleep_req` high before it stops the clock. The first edge enters the
drain state, in which a read accepted at that edge still reaches `dout`, and the second
opens the header. The clock may then stop low. To wake, the clock must run again: the edge
that sees `sleep_req` low closes the header, the next raises `ready`, and the access at the
edge after that is accepted.

| state | header | precharge, sense pass | `iso` | `ready` |
|---|---|---|---|---|
| active | closed | with the clock | 0 | 1 |
| drain | closed | with the clock | 0 | 0 |
| sleep | open | released, cut | 1 | 0 |
| wake | closed | with the clock | 1 | 0 |

## Building and testing

    make          # netlists the leaf schematics, compiles the sequencer, runs the macro bench at tt
    make test     # pytest, then signoff run on every configuration in signoff/

The build needs xschem, Icarus Verilog, ngspice with its Icarus shim, Python 3 with numpy
and pytest, and the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs
what is missing and runs `make test`.

The sign-off is the `signoff` command, which the project needs and does not contain. It
runs every bench of `signoff/solsleepram.toml` at the corners of the specification and
holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. Items not met yet are listed with their reasons in `signoff/pending`, and
`signoff run` then ends in `SIGNOFF OPEN`.

## Files

| path | contents |
|---|---|
| `cells/*.sch` | leaf schematics: bitcell, precharge, write driver, sense amplifier, output latch, input latch, predecoder, wordline driver, delay chain, header |
| `spice/` | column, row decoder and macro netlists above the leaves |
| `rtl/sleep_sequencer.sv` | sleep and wake sequencer |
| `benches/` | ngspice benches, generated with their expected reads by `benches/make_benches.py` |
| `scripts/snm.py`, `scripts/macro_check.py` | butterfly SNM, and the macro bench's readback, wake and sleep-entry figures |
| `scripts/op_check.py` | voids a bench run whose operating point came from ngspice's transient fallback |
| `tests/` | pytest tests of the three scripts, with their inputs in `tests/cases/`, and a check that the committed benches are what their generator types out |
| `signoff/` | sign-off configuration, the specification's limits, and the pending list |
| `doc/design_review.rst`, `doc/design_notes.rst` | review findings and their coverage, and the design record |
