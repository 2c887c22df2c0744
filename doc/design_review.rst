Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand, and
a second reading of the plan and the specification added five cases (R1 to R5). No
simulation was run in either review. The first cut was then reviewed against the
specification with short simulations at single corners, which found F1 to F8, and the
signed-off macro was reviewed the same way, which found F9 to F16, and so was the read
path with the sequencer as cells, which found F17 to F20. Runs of the landed macro found
F21 and F22. The table
keeps each finding, the fix taken, and the bench or test that now covers it. Bench names refer to
``signoff/solsleepram.toml``; the figures of the runs are in the README and in
:doc:`design_notes`.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 35 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In sleep the sense amplifier's pass devices conduct and its pull-ups on ``vdd`` hold
       the released bitlines near the supply, so every 0 node leaks through its access
       device and the ratio reads about 35% against a true 65%.
     - high
     - The pass devices are cut in sleep (``cut`` is high whenever ``sleep`` is). The array
       current is taken on its own pin ``vdda``. The ``sleep`` bench prints the whole-macro
       currents and the floating bitline levels beside the ratio, and prints no ratio when
       the ``vdd`` pin draws more in sleep than in hold. The first run of that check showed
       the cut latch left floating at mid-rail, which the sleep hold device in the sense
       amplifier now fixes.
     - ``sleep`` bench at ff (``sleep_ratio``)
   * - D2
     - The subthreshold nfet pull cannot set ``vvdd`` in 5 ns, and a drift print over 1 us
       cannot tell a settled rail from one 200 mV off.
     - high
     - The operating point in sleep is sampled onto a hold capacitor, and a buffer drives
       it back into the rail and every bitline for 4 ns at sleep entry through a strong
       bench switch. A kit transmission gate was tried first and kicked the floating nodes
       as it opened (see the design notes). The residual after release (drift times
       capacitance, over the ``vdda`` current) must be within 5%. Retention and wake are
       void unless the residual is met and the operating point and the released state hold
       the pattern. Every bench run whose operating point came from ngspice's transient
       fallback is void (``scripts/op_check.py`` as its post script).
     - ``macro`` (``settled_start``), ``sleep`` and ``hold_snm`` print the rail level and
       the pattern check
   * - D3
     - The input latches open at the falling edge while the write wordline and driver are
       still turning off, so the next address or data races a selected row.
     - high
     - The latch clock is a NAND of the inverted clock and a five-stage delay of it, so the
       latches open only after the wordline enable and write enable have fallen.
     - ``macro``: sixteen back-to-back writes of one-hot words to adjacent addresses,
       ``function`` at every corner
   * - D4
     - With a two-cycle wake count the wake time is 21.6 ns against 20 ns.
     - high
     - One wake cycle: E0 closes the header, E1 raises ``ready``, the read is accepted at
       E2. The request is launched 0.2 ns after an edge. The rail and bitline recovery
       budget of 3.3 ns needed a 16 um header and a precharge that runs through the whole
       wake state.
     - ``macro`` at ss, 0 and 85 C (``wake``, ``wake_recovery``); ``sequencer_bench`` for
       the wake count
   * - D5
     - A read accepted at the request's edge reaches ``dout`` after ``iso`` has forced it
       to 0.
     - medium
     - A drain state with ``ready`` and ``iso`` at 0. ``iso`` rises on entry to sleep.
     - ``macro``: the last read of the checkerboard is accepted at the request's edge and
       counted in ``function_errors``; ``sequencer_bench`` with its planted
       ``drain_skipped`` fault
   * - D6
     - With the cell n-well on ``vvdd`` and a clamp drop of 0.24 V the ratio is 63 to 77%.
     - high
     - Cell n-wells on ``vdda``, floating bitlines, and a diode-connected clamp pfet with
       a long channel (1 um), whose drop at ff, 85 C is 0.71 V (final CI run).
     - ``sleep`` at ff, ``hold_snm`` at ss
   * - D7
     - A ``samples`` row without ``corners`` runs at tt alone, so the read SNM minimum was
       never taken at fs.
     - high
     - The ``read_snm`` row lists all five corners.
     - ``read_snm``, 30 samples at each corner
   * - D8
     - A checkerboard depends on address bit 0 alone, so a stuck address bit passes.
     - medium
     - The ``macro`` bench writes one-hot words first (see R3). A decoder alias (word 5's
       driver on word 4's predecode line) is planted as a fault.
     - ``function``; the fault ``tests/faults/decoder_alias.patch``, which ``function_tt``
       catches
   * - D9
     - The start-up run closed the header before it wrote, so a dead clamp passed.
     - medium
     - The ``startup`` bench ramps the supplies with the header open and the clock stopped,
       waits 150 us, compares the rail with its operating-point level, then wakes, writes
       and reads.
     - ``startup`` at every corner (``startup_rail``, ``startup``)
   * - D10
     - The CI estimate of 180 CPU-minutes does not fit, and a fault aimed at ``retention``
       would add 75 CPU-minutes.
     - high
     - CI is budgeted at 100 CPU-minutes, and faults are aimed at short benches where they
       can be. The first cut's CI run took 58 CPU-minutes; the run with the extracted
       column is in the README.
     - CI's own time
   * - D11
     - 200 idle clock cycles in sleep took most of the longest run's time.
     - medium
     - The clock stops low in sleep and restarts two cycles before the wake request. The
       longest macro run took 6.2 minutes on the schematic column; on the extracted column
       it takes about 18 CPU-minutes, over the budget of 8 (design notes).
     - ``macro`` run time, recorded in the README
   * - R1
     - Sleep current and wake are measured with the bitlines still charged from the last
       precharge, so the ratio can pass while the settled current fails.
     - high
     - The ``macro`` bench pulls ``vvdd`` and all 32 bitlines to their operating-point
       levels, and the bitlines' residual is a row of its own. It was missed at tt until
       the write driver became two NOR2 gates (design notes, Review repairs). The
       ``sleep`` bench takes
       its sleep current in a transient from its own DC operating point, where every
       bitline is settled.
     - ``macro`` (``settled_start``, ``settled_bitlines``), ``sleep``
   * - R2
     - No mismatch run covers the sense amplifier's offset against the bitline split at
       ``sae``, so an early ``sae`` at sf could misread in about 18% of macros.
     - high
     - The ``sense_offset`` bench: one column with the row decoder's real ``sae`` chain,
       30 fixed-seed samples at ss and sf, 0 and 85 C, reading both polarities; the split
       at ``sae`` less the amplifier's offset in the same sample must be at least 50 mV.
     - ``sense_offset`` (``sense_read``, ``sense_margin``)
   * - R3
     - Words with k in every nibble cannot tell bit 4 from bit 8, so swapped or shorted
       data nets four columns apart pass.
     - medium
     - Word k holds ``1 << k``, so every word and every bit column differ. The checkerboard
       stays.
     - ``macro`` (``function``)
   * - R4
     - A registered host sees ``ready`` one edge late on wake, and a write launched at the
       edge that accepts ``sleep_req`` is dropped silently.
     - high
     - The host may assert ``en`` early and hold it until a rising edge at which ``ready``
       is high, which accepts the access. The latched ``ready`` gates the wordlines,
       ``sae`` and the write enable. The bench holds a read through sleep and requires it
       to be accepted at the first edge with ``ready`` high.
     - ``macro`` (``wake``, ``retention``)
   * - R5
     - A host that gates the clock when ``ready`` falls leaves the macro in drain with the
       header closed.
     - medium
     - The port table requires two rising edges with ``sleep_req`` high before the clock
       stops. The bench counts them.
     - ``macro`` (``sleep_entry_edges``)
   * - F1
     - The input latches close about two gate delays after ``clk``; inputs launched 0.1 ns
       after the clock's 50% point gave 16 wrong bits at ff, and the port table claimed a
       hold time that the circuit did not have.
     - high
     - A two-inverter input delay of long-channel devices in each latch, so the next input
       arrives after the input gate has closed, with 20 fF spine estimates on ``lclk`` and
       ``lclkb``. The port table states setup and hold.
     - ``hold`` bench at ss and ff (``hold``: wrong bits with every input launched at the
       clock's 50% point)
   * - F2
     - The header and precharge gate drivers ran on ``vdd`` while their pfets' sources are
       on ``vdda``: with ``vdd`` 0.1 V low at ff the sleep ratio rose to 22.4%.
     - medium
     - The last stage of both drivers runs on ``vdda``. The README states that ``vdd`` may
       be 0.1 V below ``vdda``.
     - ``sleep`` at ff with ``vdd`` at 1.88 V (``sleep_ratio_low_vdd``)
   * - F3
     - ``sae`` fired after the bitline had fully discharged (1.63 V split at ss, 0 C).
     - medium
     - A two-stage chain timed against the ``sense_offset`` bench on the extracted column,
       with its first pull-down lengthened to L = 1 um once the bench's wordline load
       matched the macro's (design notes).
     - ``sense_offset`` (``sense_margin``), ``read`` and ``power``
   * - F4
     - Timing figures moved by 6% with the time step.
     - medium
     - The benches that print a time run at ``trtol=1`` with a 2 ns step limit (first with
       ``xtrtol=1``, while XSPICE bridges were in the circuit); halving the limit moved read
       access by 0.56% and the wake and power figures by nothing (design notes).
     - recorded comparison for ``read``, ``macro`` and ``power``
   * - F5
     - ``make`` failed whenever a row missed.
     - medium
     - ``make`` prints the macro bench's table with misses marked and fails only when the
       bench gives no figure. ``.ci/run`` runs ``make`` before ``make test``.
     - ``.ci/run`` on a clean clone
   * - F6
     - The README's in-rush was one corner's figure, not the largest.
     - low
     - The README states the largest peak ``vdda`` current on wake over every corner and
       temperature that the ``macro`` bench runs, with its corner.
     - ``macro`` at every corner (CI run)
   * - F7
     - The write enable rose 0.1 ns before the precharge was off, so the precharge fought
       every driver.
     - low
     - The write enable takes ``pre_b`` into its first gate, and a write's wordline waits
       for the driver in turn. The spine nets carry estimates for their undrawn stubs; the
       run across the array is in the columns' extraction.
     - ``power`` and ``function``
   * - F8
     - In sleep the hold device kept ``sl`` at 0 against a floating bitline through the cut
       pass pfet, 22.8 nA of the 82.9 nA sleep current.
     - low
     - Two long, weak pfets hold both latch nodes high in sleep, at the precharge level.
       The ``sleep`` bench prints the sense path's ``vdd`` current from a replica column.
     - ``sleep`` at ff
   * - F9
     - A read swung the low bitline almost to the rail (tt, 85 C: 1.80 V to 0.29 V, with
       421 mV of split already at ``sae``), because the read wordline stayed above 50% for
       about 0.33 ns after ``sae``.
     - high
     - ``wloff`` rises from ``sae_b`` one stage after it, beside ``sae``. It opens a 12 um
       pfet header shared by the wordline drivers' output pfets and pulls the selected
       wordline down through a 1 um nfet in each driver. ``cut`` still rises with ``sae``.
       With the chain of F13, the read swing at tt is 576 mV with 383 mV of split at
       ``sae`` (1.5 V before), and 279 mV with 218 mV at ss, 0 C.
     - ``read`` (``read_swing_mv`` printed at every corner it runs), ``power`` at tt
   * - F10
     - From the sense latch's decision to ``dout`` at 50% took 0.815 ns of the 1.80 ns
       read access at ss, 0 C, through the ``rd`` inverter, the set gate and both latch
       nodes.
     - medium
     - ``dout`` is driven from the set and reset path while ``sae`` is high. A pfet on
       ``set_b`` pulls it up and a stack on ``rd0`` and ``sae`` pulls it down, so the
       decision reaches the output stage through two gates at most. The SR latch holds
       ``dout`` between reads through a minimum NOR of ``qb`` and ``iso`` whose pull-down
       is cut while ``set_b`` is low.
     - ``read_access`` on the extracted column at ss, 0 and 85 C, and the stretch row
       ``read_access_fast`` (1.5 ns)
   * - F11
     - No setup time was characterised; the port table stated the 4.5 ns that every bench
       happened to give.
     - medium
     - The ``setup`` bench launches every input 1 ns before the edge that takes it, with
       the latch clock spines' estimates, and writes and reads four words back to back.
       The port table states 1 ns of setup and 0 ns of hold.
     - ``setup`` at ss, 0 and 85 C, ``setup_fast`` at ff
   * - F12
     - The single column's extraction lacked the 2.87 fF from ``blb`` to the next column's
       ``vss`` strap, which cost 6.8 mV of the worst sense margin.
     - medium
     - The column cell carries a copy of its right neighbour's strap, which coincides with
       the neighbour's own at the pitch, so the extraction that every bench simulates has
       the coupling (``blb`` within 0.8% of the middle column of a three-column tile).
       ``make abutment`` checks two and three abutted columns.
     - ``sense_margin``, ``read_access`` on the extracted column; ``signoff/column.toml``
   * - F13
     - The 50 mV ``sense_margin`` limit was argued from the offset alone, while the split at
       ``sae`` spreads about twice as much, and 30 samples cannot show a margin for many
       macros.
     - high
     - ``make sense-statistics`` recorded the spreads separately (split sigma 32.5 mV,
       offset sigma 16.5 mV), and the wordline got more time before ``sae`` (the chain's
       pull-down at L = 0.85 um). The margin then stood 4.9 of its standard deviations from
       zero over 200 samples, and a row on the margin's mean less three standard deviations
       (``sense_margin_spread``, at least 50 mV) joins ``sense_margin`` in CI.
     - ``make sense-statistics`` (200 samples at ss, 0 C, outside CI), recorded in the
       design notes; ``sense_margin`` and ``sense_margin_spread`` in CI
   * - F14
     - The documents called the whole sense latch a cross-quad, and stated an area with the
       n-well overhang.
     - low
     - The text now says that only the nfet pair is a cross-quad and gives the area at the
       pitch, 413.6 um².
     - ``signoff/column.toml`` (DRC, LVS), README and datasheet
   * - F15
     - The macro netlist kept a 50 fF estimate on ``vvdd`` although the extraction already
       carries 17.7 fF a column.
     - low
     - The estimate is 5 fF, for the undrawn run from the header to the first column.
     - ``wake_recovery``, ``settled_start``
   * - F16
     - The ``power`` row did not count the sequencer, which the benches co-simulated as RTL.
     - medium
     - The sequencer's synthesised ``sky130_fd_sc_hd`` cells are simulated at transistor
       level in every analog bench, and no XSPICE device is left.
     - ``power`` at tt
   * - F17
     - ``sleep_req`` and ``rst_n`` reached the sequencer's three flops directly, and from
       drain and from wake the two successors differed in all three. A request cancelled or
       raised again inside the flops' setup window left split states (101 and 111 with
       ``ready`` high beside ``sleep`` or ``iso``, or 000), and the next read and write were
       lost.
     - high
     - Each pin now decides one flop: ``sleep_req`` is registered at the rising edge
       (``request``), the release of ``rst_n`` is taken at a rising edge (``released``), and
       the state follows in two Gray-coded flops at the falling edge. ``ready`` is a NOR of
       ``request`` and a state bit that also gives ``iso``, so it cannot be high beside
       ``sleep`` or ``iso``, and no output sees two of its inputs change at one edge. The
       port table states each pin's setup and hold, from ``make pin-timing`` and the
       sequencer's flow.
     - ``setup`` bench at ss, 0 and 85 C and at ff: a request cancelled in drain and one
       raised again in wake at the stated setup (``setup``, ``setup_fast``,
       ``setup_split``, ``setup_split_fast``); ``sequencer_bench``, ``sequencer_reset``,
       ``sequencer_flow``
   * - F18
     - ``cut`` was released from ``sae_b``, one gate ahead of ``sae``, so the pass devices
       reopened while the latch's tail conducted and the low bitline drained further after
       the falling edge.
     - low
     - ``cut`` falls only once ``sae`` has fallen; the cut keeper (F21) now holds it until
       the precharge is back on.
     - ``read`` at ff prints ``restore_mv``; ``power`` at tt
   * - F19
     - The decoder spines ``wloff`` and ``wlvdd`` carried no wire estimate.
     - low
     - 20 fF estimates on each, and a stronger ``wloff`` pull-up, without which the read
       swing at ss doubled.
     - ``read_access``, ``sense_margin``, ``power``
   * - F20
     - ``read_access`` was timed on reads that follow reads only.
     - low
     - The ``read`` bench's first access is a write, and its rising read follows it.
     - ``read_access`` and ``read_access_fast`` at ss, 0 and 85 C
   * - F21
     - Words 0, 15 and 5 in turn drew 1.009 mW at tt, and the ``power`` window averaged in
       quieter pairs.
     - low
     - Windows of flipping pairs at ``trtol=1``; a keeper holds ``cut`` from a read into a
       following write.
     - ``power`` and ``power_busy`` at tt
   * - F22
     - The datasheet implied that wire RC and the ``macro`` wake rows bound figures they do
       not.
     - low
     - Notes under the corner and in-rush tables; the power paragraph names its traffics.
     - the datasheet
