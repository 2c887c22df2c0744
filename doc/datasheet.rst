solsleepram datasheet
=====================

solsleepram is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 (nfet_01v8
and pfet_01v8 only) with a retention sleep mode. It reads and writes at 200 MHz at 1.62 V.
In sleep a pfet header opens the array rail ``vvdd`` and a diode-connected pfet clamp from
the array supply ``vdda`` holds it 0.6 V to 0.7 V lower, which keeps the data while the
array draws about 5% of its hold current at ff, 85 C. A synchronous sequencer owns the mode
changes, and a read issued before sleep is accepted two cycles after the wake request.

Every figure below names its origin: the extracted column (the drawn column's layout,
extracted for capacitance, with the row decoder, input latches and header as schematics),
the schematic bitcell, the behavioural model, or the routed sequencer. Unless a figure
names another run it comes from one ``.ci/run`` on a clean clone of commit da4b0b3, which
ran every bench at the corners below.

Block diagram
-------------

::

 addr[3:0] en we ─► input latches ─► predecode ─► 16 x (NAND3 + WL driver) ─► wl[15:0]
 clk ─► clock buffer ─┬─ wordline enable (clk & en & ready latched)      │
                      ├─ precharge (clk low, not in sleep)                ▼
                      ├─ latch clock (opens after wordlines and drivers are off)
                      └─ inverter-chain delay ─► sae (reads) ──► column[15:0]: 16 bitcells,
 din[15:0] ─► input latches ─────────────────────────► write driver      precharge-equalizer,
 sleep_req rst_n ─► sleep sequencer ─► sleep, iso, ready                  sense amp, output latch
                      │                                                     │        ▲
          vdda ─► header driver ─► header switch + clamp ─► vvdd ───────────┘     iso ─► dout[15:0]

Each word is one row, so there is no column multiplexer: sixteen identical columns, each
with its own precharge-equalizer, write driver, latch-type sense amplifier and output
latch. The cells' pull-ups sit on ``vvdd`` while their n-wells stay on ``vdda``, so the
pull-ups are reverse-biased in sleep. The bitlines float in sleep, the precharge is off and
the sense amplifiers' pass devices are cut. The periphery runs from ``vdd``.

Operating conditions
--------------------

=========================== =================================================
supply ``vdda``, ``vdd``    1.62 V to 1.98 V, ``vdd`` within 0.1 V of ``vdda``
temperature                 0 C to 85 C
clock                       200 MHz, 50% duty
output load                 a minimum inverter and 10 fF on each ``dout`` bit
=========================== =================================================

The corners of every figure are the specification's:

====== ======= ======= =========== =======
corner process supply  temperature wire RC
====== ======= ======= =========== =======
tt     tt      1.80 V  27 C        typical
ss     ss      1.62 V  0 C, 85 C   high
ff     ff      1.98 V  85 C        low
sf     sf      1.62 V  0 C         typical
fs     fs      1.62 V  85 C        typical
====== ======= ======= =========== =======

Pins
----

============== ========= ===========================================================
pin            direction function
============== ========= ===========================================================
``clk``        in        the rising edge starts an access; may stop low in sleep
``en``         in        access enable
``we``         in        1 writes ``din`` to ``addr``, 0 reads ``addr``
``addr[3:0]``  in        word address
``din[15:0]``  in        write data
``dout[15:0]`` out       read data, held until the next read; 0 while isolated
``sleep_req``  in        synchronous sleep request
``rst_n``      in        sequencer reset, active low; the reset state is sleep
``ready``      out       1 when an access at the next rising edge is accepted
``vdda``       supply    array supply: header, clamp, precharge, cell n-wells
``vdd``        supply    periphery supply
``vss``        supply    ground
============== ========= ===========================================================

============================== ===========================================================
input timing, all but ``clk``  value
============================== ===========================================================
setup before the rising edge   1 ns (rows ``setup`` at ss, 0 C and 85 C, and
                               ``setup_fast`` at ff, 0 wrong bits); no shorter setup
                               was searched
hold after the rising edge     0 ns: an input may change at the clock's 50% point (row
                               ``hold``, 0 wrong bits at ss and ff)
============================== ===========================================================

All inputs but ``clk`` pass transparent-low latches that close at the rising edge and open
again only after every wordline and write driver is off. An access is accepted at a rising
edge at which ``ready`` is high; accesses at other edges are ignored, because the latched
``ready`` gates the wordlines, the sense enable and the write enable.

Read and write cycle
--------------------

At the rising edge the latches close, the precharge turns off and the selected wordline
rises. In a read the sense enable ``sae`` fires from an inverter-chain delay of the clock,
timed to the split that the sense amplifier needs with mismatch, and ends the wordline.
While ``sae`` is high the sense amplifier's outputs drive ``dout`` directly, through a pfet
on the set gate's output and an nfet stack on ``rd0`` and ``sae``. The output latch takes
the same bit and holds ``dout`` through a weak gate until the next read. In a write the driver
pulls ``bl`` or ``blb`` low once the precharge is off, and the wordline stays on until the
falling edge. The sense amplifier's pass devices stay cut through a write until the
precharge is back on. At the falling edge the bitlines precharge and equalize.

.. image:: read_waveform.png
   :alt: read of word 12 at ss

The plot shows one read of word 12 (data FFFF) on the whole-macro ``read`` bench at ss,
1.62 V, 0 C, with the extracted column: clock, wordline 12 and ``sae``, column 0's
bitlines, and ``dout0``. It was made by ``make plots`` from a ``signoff sim`` run of that
bench, which starts active with 0000 and FFFF stored, and its rising access time (1.44 ns)
is the CI run's. The wordline falls right after ``sae`` rises, so the low bitline stops
about 0.28 V below ``vdda``.

Read access is taken from ``clk`` at 50% to the slowest ``dout`` bit at 50%, rising and
falling, both data polarities. At ss, 0 C the rising ``dout`` takes 1.440 ns and the
falling 1.428 ns; at ss, 85 C the slower, falling, takes 1.451 ns. At tt it is 0.982 ns. The
low bitline falls 279 mV below ``vdda`` in a read at ss, 0 C, with a split of 218 mV at
``sae``, and 576 mV at tt with 383 mV at ``sae``.

Sleep and wake
--------------

========= ======= ====================== ======= ========= ====================================
state     header  precharge, sense pass  ``iso`` ``ready`` next state at a rising edge
========= ======= ====================== ======= ========= ====================================
active    closed  with the clock         0       1         ``sleep_req``: drain
drain     closed  with the clock         0       0         ``sleep_req``: sleep; else active
sleep     open    released, cut          1       0         ``!sleep_req``: wake
wake      closed  with the clock         1       0         ``sleep_req``: sleep; else active
========= ======= ====================== ======= ========= ====================================

To enter sleep the host raises ``sleep_req`` and gives exactly two more rising edges with
it high (row ``sleep_entry_edges``). The first enters drain, in which a read accepted at
that edge still reaches ``dout``, and the second opens the header; the clock may then stop
low. To wake, the clock must run again. The edge E0 that sees ``sleep_req`` low closes the
header, E1 enters active and raises ``ready``, and the first access is accepted at E2. The
output latches keep their word through sleep, so ``dout`` shows it again from E1.

The wake count is one cycle, chosen from the slow-corner wake simulation. At ss, 1.62 V the
rail and column 0's bitlines are back within 50 mV of ``vdda`` 2.50 ns after E0 at 0 C and
1.95 ns at 85 C (row ``wake_recovery``, limit 3.3 ns). The first access at E2 comes 10 ns
after E0, so recovery leaves 7.50 ns of the wake cycle at the slowest case. A request that
leaves the host 0.2 ns after the edge before E0 gives a wake time of 16.26 ns at ss, 0 C
(``wake`` bench, which starts in sleep at its settled operating point),
against 20 ns.

.. image:: sleep_rail.png
   :alt: array rail through sleep at tt

The plot shows ``vvdd`` against ``vdda`` entering and leaving sleep on the whole-macro
``macro`` bench at tt, 1.8 V, 27 C, with the extracted column (``make plots``, from a run of
that bench of its own). At entry the bench pulls ``vvdd`` to its settled level (1.211 V) for
4 ns and then releases it, in place of the clamp's tens of microseconds; the header closes
1020 ns later.

.. image:: hold_butterfly.png
   :alt: hold butterfly at the sleep rail at ss

The hold butterfly of one cell at the settled sleep rail (1.019 V) at ss, 1.62 V, 0 C,
without mismatch, from the ``hold_snm`` bench with the schematic cell and header (``make
plots``). Its square is 428 mV. With 30 mismatch samples the smallest hold SNM is 392.0 mV.

Currents
--------

Sleep current is the ``vdda`` pin's current with the rail DC-settled. Ungated hold current
is the same pin's current with the header closed, the precharge on and the clock stopped
low, with the checkerboard stored. From the ``sleep`` bench at ff, 1.98 V, 85 C:

=========================== ========= ===================
current                     sleep     ungated hold
=========================== ========= ===================
array (``vdda`` pin)        63 nA     1241 nA
whole macro (both pins)     7.14 uA   8.70 uA
=========================== ========= ===================

The model's table below gives the same currents at every corner. The ratio of the array's
currents is 5.07% (limit 40%), and 4.27% with ``vdd`` 0.1 V below
``vdda`` (row ``sleep_ratio_low_vdd``). The periphery is not gated, so it carries most of
the whole macro's current in sleep. The sleep rail sits at 1.267 V at ff, 1.211 V at tt
and 1.020 V at ss.

Active power at tt, 1.8 V, 27 C, with alternating reads and writes of alternating data at
200 MHz, is 0.963 mW from both pins (0.653 mW from ``vdd`` and 0.310 mW from ``vdda``) on
the extracted column, with the sequencer's standard cells simulated at transistor level in
the same bench.

The peak ``vdda`` current on wake, the in-rush as the header closes, is 1.52 mA at ff,
85 C, the largest of the ``macro`` bench's runs at the five corners. The ``wake`` bench at
ss reads 1.35 mA on ``vdda`` and 0.51 mA on ``vdd`` at 0 C. An earlier CI run (commit
55ed688), which also ran tt at 0 C, read 1.82 mA there.

Figures per corner
------------------

.. include:: datasheet_figures.rst

Behavioural model
-----------------

``model/solsleepram.sv`` is a real-number SystemVerilog model of the macro, driven from
Verilator by the C++ harness ``model/harness.cpp`` (``make model``). It contains the
product sequencer RTL and models the array, the output latches and isolation. Its equations
are:

* read access: ``dout`` bit changes at t(edge) + t(sae) + t(sense), with t(sense) per
  polarity; a read within the rail recovery time of the header closing returns a wrong
  word;
* charge: each rising edge adds the charge of the cycle it starts (read, write or idle),
  and a stopped clock adds the hold or sleep current of the mode it rests in for the time
  beyond one cycle.

Its parameters are written at each corner by the ``model`` bench (``scripts/model_bench.py``)
from two block runs of its own: a read path of the row decoder and one extracted column,
with the other fifteen columns as their gate and wire loads, and the whole macro from its
settled sleep operating point through wake into hold. The bench runs the harness on them
and the whole-macro ``read`` deck beside it, and prints the model's read access against
the transistors' (row ``model_agreement``, limit 10%).

.. include:: datasheet_model.rst

The model's read access is within 0.5% of the transistors' at every corner, and its wake
within 0.1 ns of the ``wake`` bench's (16.24 ns against 16.26 ns at ss, 0 C). Its sleep
and hold currents of the array at ff (62.7 nA and 1246.6 nA) are within 0.5% of the
``sleep`` bench's. Its active power at tt is 0.891 mW against the ``power`` bench's
0.963 mW, since its read path holds the input latches only as their clock load.

Over supply the model gives the tables below, from ``make characterise``, which reruns the
block runs at each corner and supply (without the whole-macro read) and the model on them.
They are records of the model, not of the transistors, and were made by one ``make
characterise`` run of commit 93077c1, whose circuit and model bench are those of the CI
run above. It took 6 minutes on five simulations at a time.

.. include:: model_table.rst

.. image:: model_supply.png
   :alt: read access and sleep current against supply, model

Sequencer implementation
------------------------

The sequencer (``rtl/sleep_sequencer.sv``, three flops whose outputs are ``sleep``,
``iso`` and ``ready``) is taken from RTL to a routed layout by ``scripts/sequencer_flow.sh``
through the stock OpenROAD flow on sky130hd with fixed seeds. The flow repairs timing at
the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, and the final routed
layout is timed with its extracted parasitics, one corner a session, at 5.0 ns with a 5%
early and late derate on cells and nets. The block is 40 um by 40 um with 20 standard
cells (3 flops, 6 gates, 5 port buffers, 3 hold-delay cells and 3 clock buffers). The
flow's figures are in the table above (rows ``sequencer_*``). The slacks use the flow's own
nominal parasitic extraction at both corners.

The ngspice benches simulate the sequencer as transistors: ``scripts/sequencer_cells.py``
maps the RTL with Yosys and the kit's typical Liberty to eight ``sky130_fd_sc_hd`` cells
(three flops and five gates) and instantiates the kit's transistor-level subcircuits of
those cells, so the ``power`` row counts its clock and switching. That mapped netlist is
not the routed one, which adds port buffers, hold-delay cells and a clock tree, and carries
no wire load.

Layout
------

.. image:: column_layout.png
   :alt: drawn column

The drawn column (``layout/column.tcl``, Magic with the kit's device generators) is placed
at a pitch of 4.4 um and is 94.01 um tall, so it takes 413.6 um² in the array: 16 bitcells
mirrored in pairs with their n-well tied to ``vdda``, the precharge-equalizer above the
array, and the write driver, sense amplifier (its nfet latch pair as a common-centroid
cross-quad, its two pfets side by side) and output latch below it. Its DRC is
clean in Magic and in the KLayout deck and its LVS matches (``signoff/column.toml``). The
macro's other blocks are not drawn, so there is no macro area.

Not yet verified
----------------

* The row decoder, input latches, header and sequencer buffers are schematics with wire
  estimates; only the column is drawn and extracted, and for capacitance only.
* ``vdd`` above ``vdda`` was not simulated; the benches put ``vdd`` 0.1 V below ``vdda``
  at ff only.
* No shorter input setup than 1 ns was searched.
* The ngspice benches simulate the sequencer's mapped cells, not its routed netlist with
  port buffers, hold-delay cells, clock tree and wire.
* The sleep ratio at ss, 1.62 V, 0 C with low wire RC, outside the specification's corner
  for that row, reads 41.8% (``make crossings``).
* CI takes more CPU time than its budget of 100 CPU-minutes on 8 cores
  (``signoff/pending``).
