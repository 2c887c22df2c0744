solsleepram datasheet
=====================

solsleepram is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 (nfet_01v8
and pfet_01v8 only) with a retention sleep mode. It reads and writes at 200 MHz at 1.62 V.
In sleep a pfet header opens the array rail ``vvdd`` and a diode-connected pfet clamp from
the array supply ``vdda`` holds it 0.6 V to 0.7 V lower, which keeps the data while the
array draws about 9% of its hold current at ff, 85 C. On wake the header closes in two
stages and the bitlines recharge at a mirrored current, which holds the ``vdda`` pin's peak
below 1 mA at the specification's corners. A synchronous sequencer owns the mode changes, and a read
issued before sleep is accepted two cycles after the wake request.

Every figure below names its origin: the extracted column (the drawn column's layout,
extracted for capacitance, with the row decoder, input latches and header as schematics),
the schematic bitcell, the behavioural model, or the routed sequencer. Unless a figure
names another run it comes from one ``.ci/run`` on a clean clone of commit ba0147a, held to
two cores, which ran every bench at the corners below.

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
          vdda ─► header driver ─► two-stage header + clamp ─► vvdd ────────┘     iso ─► dout[15:0]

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

The macro contains no PDK resistor or capacitor and its wire capacitances are fixed, so the
wire RC setting changes no figure.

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

==================================== ============ =====================================
input                                setup        hold
==================================== ============ =====================================
``en``, ``we``, ``addr``, ``din``    1 ns         0 ns (rows ``setup`` and ``hold``)
``sleep_req``                        1 ns         0 ns (rows ``setup`` and ``setup_split``)
``rst_n`` release                    1 ns         0.4 ns: a release meant for the next
                                                  edge comes this long after the one
                                                  before it
==================================== ============ =====================================

Setup and hold are taken from the rising edge of ``clk`` at 50% to the input at 50%. The
``setup`` bench launches every input 1 ns before its edge and the ``hold`` bench launches
``en``, ``we``, ``addr`` and ``din`` at the clock's 50% point, with 0 wrong bits at ss,
0 and 85 C and at ff. ``rst_n`` asserts the reset at once, with or without the clock.

``en``, ``we``, ``addr`` and ``din`` pass transparent-low latches that close at the rising
edge and open again only after every wordline and write driver is off. An access is
accepted at a rising edge at which ``ready`` is high; accesses at other edges are ignored,
because the latched ``ready`` gates the wordlines, the sense enable and the write enable.

``sleep_req`` and the release of ``rst_n`` go to the sequencer's flops directly, one flop
each, and the state that follows them moves at the falling edge, so a pin that changes
near an edge can move a decision by a cycle but never split the state. For them the table
gives the timing with which the sequencer's routed flow is constrained and closes. On the
sequencer's cells at transistor level with the macro's drive and loads (``make
pin-timing``, outside CI) ``sleep_req`` needed at most 82 ps of setup and no hold, and a
release of ``rst_n`` was still taken at an edge when it came up to 0.30 ns after it, both
at ss, 0 C, the worst of ss at 0 and 85 C and ff at 85 C.

Read and write cycle
--------------------

At the rising edge the latches close, the precharge turns off and the selected wordline
rises. In a read the sense enable ``sae`` fires from an inverter-chain delay of the clock,
timed to the split that the sense amplifier needs with mismatch, and ends the wordline.
While ``sae`` is high the sense amplifier's outputs drive ``dout`` directly, through a pfet
on the set gate's output and an nfet stack on ``rd0`` and ``sae``. The output latch takes
the same bit and holds ``dout`` through a weak gate until the next read. In a write the driver
pulls ``bl`` or ``blb`` low once the precharge is off, and the wordline stays on until the
falling edge. The sense amplifier's pass devices stay cut from ``sae`` until the precharge
is back on and through every write, so a write that follows a read keeps them cut. At the
falling edge the bitlines precharge and equalize.

.. image:: read_waveform.png
   :alt: read of word 12 at ss

The plot shows one read of word 12 (data FFFF) on the whole-macro ``read`` bench at ss,
1.62 V, 0 C, with the extracted column: clock, wordline 12 and ``sae``, column 0's
bitlines, and ``dout0``. It was made by ``make plots`` from a ``signoff sim`` run of that
bench, which starts active with FFFF stored in word 12 and first writes 0000 to word 3, so
this read follows a write, and its rising access time (1.471 ns) is the CI run's. The
wordline falls right after ``sae`` rises, so the low bitline stops about 0.28 V below
``vdda``, and it falls no further once ``sae`` has fallen, since the pass devices reopen
only then.

Read access is taken from ``clk`` at 50% to the slowest ``dout`` bit at 50%, rising and
falling, both data polarities. The ``read`` bench times the rising ``dout`` on a read that
follows a write and the falling one on a read that follows a read. At ss, 0 C the rising
``dout`` takes 1.471 ns and the falling 1.445 ns; at ss, 85 C they take 1.474 ns and
1.474 ns. The low bitline falls 277 mV below ``vdda`` in a read at ss, 0 C, with a split of
244 mV at ``sae``, and 285 mV over the whole cycle, which the precharge restores; at 85 C
the figures are 483, 357 and 490 mV.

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

The sequencer registers ``sleep_req`` at the rising edge and moves its state at the
falling edge, so some outputs change at the falling edge:

=============================== ===================================================
event                           outputs
=============================== ===================================================
edge that sees ``sleep_req``    ``ready`` falls at once (drain)
high in active
second edge with ``sleep_req``  the header opens and ``iso`` rises at its falling
high                            edge; the clock may stop low after it
``sleep_req`` low at that edge  ``ready`` rises at once (back to active)
edge E0 that sees ``sleep_req`` the header closes at once (wake)
low in sleep
E1 with ``sleep_req`` low       ``ready`` rises and ``iso`` falls at its falling edge
E1 with ``sleep_req`` high      the header opens again at its falling edge (sleep)
``rst_n`` low                   sleep at once; the first edge after the release
                                stays in sleep, the next can wake
=============================== ===================================================

To enter sleep the host raises ``sleep_req`` and gives exactly two more rising edges with
it high (row ``sleep_entry_edges``). The first enters drain, in which a read accepted at
that edge still reaches ``dout``, and the second opens the header at its falling edge; the
clock may then stop low. To wake, the clock must run again. The edge E0 that sees
``sleep_req`` low closes the header, E1 enters active and raises ``ready`` at its falling
edge, and the first access is accepted at E2. The output latches keep their word through
sleep, so ``dout`` shows it again from E1's falling edge. ``ready`` is never high while
``sleep`` or ``iso`` is, whatever the timing of the pins (rows ``setup_split`` and
``setup_split_fast``, and ``sequencer_bench``).

The header closes in two stages. From E0 its first stage and the precharge each carry a
current mirrored from a reference (about 0.37 mA into the rail at ss, 0 C), and about
1.5 ns later at ss, 0 C (0.9 ns at tt, 0 C) a delayed copy of the wake turns both fully
on. At ss, 1.62 V the rail and column 0's bitlines are back within 50 mV of ``vdda``
3.284 ns after E0 at 0 C and 3.239 ns at 85 C (row ``wake_recovery``, limit 3.3 ns). The
first access at E2 comes 10 ns after E0. A request that leaves the host 0.2 ns after the
edge before E0 gives a wake time of 16.27 ns at ss, 0 and 85 C (``wake`` bench, which
starts in sleep at its settled operating point), against 20 ns.

.. image:: sleep_rail.png
   :alt: array rail through sleep at tt

The plot shows ``vvdd`` against ``vdda`` entering and leaving sleep on the whole-macro
``macro`` bench at tt, 1.8 V, 27 C, with the extracted column (``make plots``, from a run of
that bench of its own). The header opens at the falling edge after the second edge with
``sleep_req`` high. The bench then pulls ``vvdd`` to its settled level (1.217 V) for 4 ns
and releases it, in place of the clamp's tens of microseconds; the header closes 1022 ns
later, and ``ready`` rises at the falling edge of E1.

.. image:: hold_butterfly.png
   :alt: hold butterfly at the sleep rail at ss

The hold butterfly of one cell at the settled sleep rail (1.020 V) at ss, 1.62 V, 0 C,
without mismatch, from the ``hold_snm`` bench with the schematic cell and header (``make
plots``). Its square is 428 mV. With 30 mismatch samples the smallest hold SNM is 394.9 mV.

Currents
--------

Sleep current is the ``vdda`` pin's current with the rail DC-settled. Ungated hold current
is the same pin's current with the header closed, the precharge on and the clock stopped
low, with the checkerboard stored. From the ``sleep`` bench at ff, 1.98 V, 85 C:

=========================== ========= ===================
current                     sleep     ungated hold
=========================== ========= ===================
array (``vdda`` pin)        113 nA    1274 nA
whole macro (both pins)     7.57 uA   9.09 uA
=========================== ========= ===================

The model's table below gives the same currents at every corner. The ratio of the array's
currents is 8.87% (limit 40%), and 6.79% with ``vdd`` 0.1 V below
``vdda`` (row ``sleep_ratio_low_vdd``). The header's two stages, 16 um each, leak in
sleep as one of 32 um would, which raised the ratio from 5.07% with the single 16 um
switch (CI run of commit da4b0b3). The periphery is not gated, so it carries most of the whole macro's current in
sleep. The sleep rail sits at 1.323 V at ff, 1.217 V at tt and 1.020 V at ss.

Active power at tt, 1.8 V, 27 C, with alternating reads and writes of alternating data at
200 MHz, is 0.981 mW from both pins (0.667 mW from ``vdd`` and 0.313 mW from ``vdda``) on
the extracted column, with the sequencer's standard cells simulated at transistor level in
the same bench.

The peak current on each supply pin on a wake, the header's and the precharge's recharge
included, from the wake request to the edge that accepts the first access (rows
``inrush``, ``wake_inrush``, ``startup_inrush``, ``inrush_vdd`` and ``wake_inrush_vdd``):

============= ========================== ============ ============ =============================
corner        bench                      ``vdda``     ``vdd``      origin
============= ========================== ============ ============ =============================
tt, 27 C      ``macro``                  0.826 mA     0.990 mA     extracted column
ss, 0 C       ``macro``                  0.793 mA     0.553 mA     extracted column
ss, 0 C       ``wake``                   0.835 mA     0.546 mA     extracted column
ss, 85 C      ``wake``                   0.347 mA     0.629 mA     extracted column
ff, 85 C      ``macro``                  0.796 mA     1.410 mA     extracted column
sf, 0 C       ``macro``                  0.786 mA     0.680 mA     extracted column
fs, 85 C      ``macro``                  0.570 mA     0.897 mA     extracted column
tt, 27 C      ``startup``, after reset   0.860 mA     1.385 mA     extracted column
ff, 85 C      ``startup``, after reset   0.795 mA     2.002 mA     extracted column
============= ========================== ============ ============ =============================

The ``macro`` rows are for a wake about 1 us after entry. A wake from the settled sleep point
can draw more, and the ``wake`` bench covers ss only.

The ``startup`` bench's window begins at the end of its supply ramp and ends at the edge
that accepts the first access, so its ``vdd`` peak includes the first clock edges after
reset. A ``signoff sim`` run of the ``wake`` bench at tt, 0 C, a corner outside CI, read
0.978 mA on ``vdda`` (design notes, "Wake in-rush"), and one at ff, 0 C 1.218 mA, above the rows' 1 mA
(``signoff/pending``).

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

The model's read access is within 1.6% of the transistors' at every corner (1.57% at sf),
and its wake within 0.1 ns of the ``wake`` bench's (16.26 ns against 16.27 ns at ss, 0 C).
Its sleep and hold currents of the array at ff (112.7 nA and 1281.9 nA) are within 1% of
the ``sleep`` bench's. Its active power at tt is 0.900 mW against the ``power`` bench's
0.981 mW, since its read path holds the input latches only as their clock load. The
transistors' read that it is compared with is the ``read`` bench's rising read, which
follows a write, while the model's sense times come from reads that follow reads.

Over supply the model gives the tables below, from ``make characterise``, which reruns the
block runs at each corner and supply (without the whole-macro read) and the model on them.
They are records of the model, not of the transistors, and were made by one ``make
characterise`` run of commit 93077c1, before the staged header, the registered sequencer
and the repairs of the read path (F18 to F20), and were not made again since. That run took
6 minutes on five simulations at a time.

.. include:: model_table.rst

.. image:: model_supply.png
   :alt: read access and sleep current against supply, model

Sequencer implementation
------------------------

The sequencer (``rtl/sleep_sequencer.sv``) has four flops: ``released`` takes the release
of ``rst_n`` and ``request`` takes ``sleep_req`` at the rising edge, and two Gray-coded
state flops move at the falling edge. ``iso`` is a state flop, ``ready`` a NOR of it and
``request``, and ``sleep`` an AND of the three. It is taken from RTL to a routed layout by
``scripts/sequencer_flow.sh`` through the stock OpenROAD flow on sky130hd with fixed seeds.
The flow repairs timing at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners,
and the final routed layout is timed with its extracted parasitics, one corner a session,
at 5.0 ns with a 5% early and late derate on cells and nets. The constraint asks
``sleep_req`` and the release of ``rst_n`` to arrive 1 ns before the rising edge, holds
``sleep_req`` for 0 ns and the release for 0.4 ns, and gives the outputs, which reach
latches in the macro, 0.1 ns. The flow's figures are in the table above (rows
``sequencer_*``); the slacks use the flow's own nominal parasitic extraction at both
corners, and its power report reads 0.0756 mW at the typical corner with its default
activity.

The ngspice benches simulate the sequencer as transistors: ``scripts/sequencer_cells.py``
maps the RTL with Yosys and the kit's typical Liberty to eight ``sky130_fd_sc_hd`` cells
(a ``dfrtp_1``, three ``dfstp_1``, a shared ``clkinv_1`` for the falling-edge flops,
``nor2_1``, ``and3_1`` and ``maj3_1``) and instantiates the kit's transistor-level
subcircuits of those cells, so the ``power`` row counts its clock and switching. That
mapped netlist is not the routed one, which adds port buffers, hold-delay cells and a clock
tree, and carries no wire load.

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
* No shorter setup than 1 ns was searched for ``en``, ``we``, ``addr`` and ``din`` on the
  whole macro; for ``sleep_req`` and the ``rst_n`` release only the sequencer's cells were
  swept (``make pin-timing``).
* The ngspice benches simulate the sequencer's mapped cells, not its routed netlist with
  port buffers, hold-delay cells, clock tree and wire.
* A wake at ff, 1.98 V, 0 C, outside the specification's corners, peaks at 1.218 mA on
  ``vdda`` (``signoff sim`` of the ``wake`` bench), above the 1 mA that the in-rush rows
  hold at the five corners (``signoff/pending``).
* At ss, 1.62 V, 0 C with low wire RC the ``sleep`` bench prints no ratio, because the
  ``vdd`` pin reads -1.66 nA in ungated hold (``signoff/pending``).
* The ``startup`` bench draws no mismatch, so at ff only the solver's rounding breaks the
  cells' symmetry as the supply ramps (design notes, "Start-up settle").
* CI takes more CPU time than its budget of 100 CPU-minutes held to two cores: 107.5 in
  the run of commit ba0147a (``signoff/pending``).
* The supply tables of the model below come from ``make characterise`` on commit 93077c1,
  before the staged header and the registered sequencer.
