Design notes
============

Failures met while bringing up the macro and its drawn column, each with its cause and
fix, and the record of every limit that needed more than one attempt. A figure names the
run that made it: a ``signoff sim`` of one bench at one corner while designing, a hand run
(a copy of a bench's deck, edited as the text says, run in ngspice alone), or one of these
whole runs:

.. list-table::
   :header-rows: 1

   * - Run
     - What ran
   * - full run 1
     - ``signoff run`` of the working tree, before the settled-start and operating-point fixes
   * - CI run 1
     - ``.ci/run`` on a clean clone of commit 8fe24e6 (with the node shunt)
   * - CI run 2
     - ``.ci/run`` of commit 24c8944, before the wake-recovery fixes
   * - CI run 3
     - ``.ci/run`` of commit 1311802, after them
   * - final CI run
     - ``.ci/run`` of commit 11cd41e, the first cut's last run, on the schematic column
   * - column CI run
     - ``.ci/run`` on a clean clone of commit 55ed688, with the drawn column extracted,
       whose figures the README gives
   * - second column CI run
     - ``.ci/run`` on a clean clone of commit e19ca0c, with the same figures
   * - first landing run
     - ``.ci/run`` on a clean clone of commit c719237, with the model, the sequencer's
       benches and flow, and three faults
   * - landing run
     - ``.ci/run`` on a clean clone of commit 4dc4be0, which adds the model bench's checks
       on a failed block run, with the same figures
   * - read-path CI run
     - ``.ci/run`` on a clean clone of commit 51b527d, with the read path's repairs, the
       sequencer as standard cells and the shorter benches
   * - last CI run
     - ``.ci/run`` on a clean clone of commit da4b0b3, the same with a pattern stored in the
       ``hold``, ``setup`` and ``power`` benches; the README and the datasheet give its
       figures

Clamp window
------------

The clamp is one diode-connected pfet, W = 0.42 um and L = 1 um, from ``vdda`` to ``vvdd``.
Its two ends were run first, before anything else was tuned:

.. list-table::
   :header-rows: 1

   * - Run
     - Rail
     - Figure
   * - ``sleep`` at ff, 1.98 V, 85 C (first run)
     - 1.228 V, a drop of 0.75 V
     - sleep ratio 5.93%, but the ``vdd`` pin drew 7.81 uA in sleep against 6.97 uA in
       hold, so the figure does not stand (see the sense amplifier below)
   * - ``sleep`` at ff, after the sense amplifier fix
     - 1.228 V
     - sleep ratio 7.67% (75 nA against 981 nA), ``vdd`` pin 5.99 uA in sleep against
       7.57 uA in hold
   * - ``hold_snm`` at ss, 1.62 V, 0 C, no mismatch
     - 1.019 V
     - hold SNM 428 mV
   * - ``hold_snm`` at ss, 30 mismatch samples (final CI run)
     - 1.019 V
     - hold SNM 402.9 mV at the worst sample

The ``hold_snm`` bench finds its rail from the header leaf and an equivalent of the array
in sleep, to stay short. Its rail at ss without mismatch (1.0194 V, ``signoff sim``) is
within 1 mV of the whole macro's operating point at the same corner (1.0188 V, ``macro`` at
ss in the final CI run).
With mismatch the equivalent's rail moves with each sample (1.031 V in sample 1 of CI run
2), and the ``sleep`` bench's rail at ff (1.2283 V) equaled the ``macro`` bench's there
(``signoff sim`` runs of both with the 4 um header).

With the 16 um header of the third wake-recovery attempt (below), the ``sleep`` bench at ff
reads 8.42% at a rail of 1.267 V, and ``hold_snm`` at ss still reads 428 mV at 1.0195 V.

The window is wide at both ends. The ratio is far below 40% because the cell pull-ups are
reverse-biased from the n-well on ``vdda`` and the clamp drops 0.71 V (final CI run), and the hold SNM at
the lowest rail is five times the 80 mV limit, so the first cut of the clamp was kept.

Bring-up failures
-----------------

Co-simulation time reversal
   The first ``macro`` runs stopped at every clock edge with ``time reversal ... in Icarus
   Shim VPI``. ``d_cosim`` truncates the analog step when the co-simulator's output
   arrives later than its ``delay`` (10 ps) after the input, and the analog solver then
   backs up behind Icarus. The sequencer's ``delay`` is now 300 ps, which stands for the
   flop's clock-to-output delay and keeps every output inside the step.

Operating point lost its nodesets
   At tt, 27 C the first operating point in sleep fell to dynamic gmin stepping, which
   discards the nodesets, and every cell came out at q = qb = 0.36 V with ``vvdd`` at
   0.78 V. ``option itl1=400`` let the direct Newton iteration converge from the
   nodesets (``vvdd`` 1.206 V and the checkerboard held at tt, 27 C). This did not last,
   and ``.ic`` replaced it (see the settled start below).

One analysis a deck
   ``d_cosim`` can run only in the first analysis of an ngspice process. A second analysis
   prints ``This VVP simulation has already run`` and a mismatched input count, which
   signoff counts as an error. Every bench that holds the macro therefore runs a single
   transient, so the ``sleep`` bench takes both currents from one transient and the
   ``startup`` bench takes its reference level from the same run's operating point.

Source dc values
   A source written ``dc X pwl(...)`` gives the transient's operating point the dc value.
   The bench sources carry no dc value.

Sense amplifier floating in sleep
   With the bitline pass devices cut, nothing held the latch nodes ``sl`` and ``sr`` in
   sleep. The operating point in sleep at tt, 0 C left them near 0.9 V, the output
   inverters and output latches conducting, and the ``vdd`` pin drawing 147 uA. A
   transient would drift to the same state over a long sleep. At ff the ``vdd`` pin drew
   more in sleep than in hold, which voids the sleep ratio. A minimum nfet gated by
   ``sleep`` now holds ``sl`` low, so the latch's own pull-up holds ``sr`` high and every
   node of the sense path is at a rail. The output latches also get nodesets in the
   benches that start in sleep.

Settled start of the macro bench
   The ``macro`` bench samples the rail and all 32 bitlines at its operating point in sleep
   and pulls them back to those levels for 4 ns when the sleep begins. Four attempts were
   needed before the start could be judged:

   1. The pull's current just before release over the ``vdda`` pin's current at that
      moment read 203% to 419% at tt, 0 to 85 C. The rail's transmission gate (W = 4 um)
      had not settled the 1.1 pF rail in 4.5 ns, the ``vdda`` current was still carrying
      the transient, and the bitline pulls carried the floating sense latches and the write
      drivers' data, which still held the last word written.
   2. Wider gates (W = 40 um on the rail, 4 um on each bitline) settled the rail, but the
      bitline pulls still read 124 to 395 nA, and at tt, 0 C the operating point fell to
      gmin stepping, which drops the nodesets (128 wrong cells). The benches now also
      nodeset the rail and the bitlines.
   3. A unity buffer behind each pull gave the same figures. The pull currents swing by
      microamperes between steps during the pull, so a current read at one instant is
      integration noise, and ``i(vdda)`` 0.5 ns into the run differed from the operating
      point (54 nA against 1.1 nA at ss). The residual is now the drift of each node between
      50 ns and 950 ns after release times its capacitance (the charge that the pull moved
      over the step it made), over the ``vdda`` current at the operating point. With this,
      the rail read 4.7% to 7.3%, all of it the transmission gates' turn-off kick: 5 mV on
      the rail and, with fast edges, 90 mV on the floating bitlines.
   4. The pulls are now bench-only voltage-controlled switches, which inject no charge.
      The rail residual is 0% to 0.25% at tt and ss, and the bitlines read 0.003% to 3.6%,
      except 32% at tt, 85 C, where the write drivers' stacked nodes were still charging
      from the bitlines (``macro`` runs at tt and ss, ``signoff sim``). ``din`` now returns
      to its operating-point level with the first read of the checkerboard, 80 ns before
      sleep, instead of at the request.

   The benches also stopped reaching the operating point directly at tt, 0 C once the
   strong pulls were added, and fell to gmin stepping, which discards the nodesets and left
   every cell at the same level. Keeping the pull open in the operating point did not
   help. ``option rshunt=1e15`` (1 fS on every node) made the direct iteration converge at
   tt, 0 C (``vvdd`` 1.1752 V), but in CI run 1 the same iteration failed at tt,
   27 C instead, in both the ``macro`` and the ``startup`` bench. The convergence of the
   direct iteration is not something to rely on. The benches now hold the 0 node of every
   cell and output latch at 0 with ``.ic`` through the operating point, which survives gmin
   stepping, and leave the shunt out. The held node's true level is microvolts above 0,
   so the operating point is not moved by it.

   The bitline residual is still missed at some corners: 8.15% at tt after the header was
   widened (CI run 3 and the final CI run; 0.18% before it in CI run 2), 29% at tt, 85 C
   (``signoff sim``) and 85% at ss, 85 C (CI run 3, a corner no row judges it at), while
   ff and fs read 2.0% and 0.16% (final CI run). A run of the ``macro`` bench at tt that saved the write
   drivers' internal nodes found the cause. The node between the top device (gate
   ``wen``) and the off data device keeps the charge of the last write, at -0.12 V or
   0.84 V against 0.04 V at the operating point, and relaxes by about 2 mV in 300 ns. The
   bitlines follow it, by about 1 mV in 600 ns at tt. The effect on the sleep current is a
   fraction of a nanoampere, but the start is not settled by the row's measure, so
   ``settled_bitlines`` stays on the pending list. Holding both data devices on in sleep
   would tie these nodes to ground, at the cost of more bitline leakage, and has not been
   tried.

Wake recovery
   The wake budget wants the rail and the bitlines back within 50 mV of ``vdda`` within
   3.3 ns of E0, the edge that closes the header. Attempts, all from ``macro`` at ss:

   1. First cut: 4.69 ns at 0 C and 4.39 ns at 85 C (CI run 2). The bitlines, which settle
      near 0.3 V at ss in sleep, were recharged only from the falling edge of E0's cycle.
   2. The precharge now runs through the whole wake state, clock high or low, since no
      access is accepted there. The bitlines were back within 2 ns of E0, but the figure
      stayed at 4.70 ns (``signoff sim``): the 4 um header took that long to bring the
      1.1 pF rail back within 50 mV.
   3. The header is now 16 um wide. Recovery is 1.82 ns at 0 C and 1.96 ns at 85 C, and the
      peak ``vdda`` current on wake rose from 1.6 mA to 3.4 mA (``signoff sim``). The wider
      header leaks more in sleep, so the rail at ff rose from 1.228 V to 1.267 V and the
      sleep ratio from 7.66% (CI run 2) to 8.42% (final CI run). The hold SNM at ss is
      unchanged at 428 mV (``signoff sim``, no mismatch).

Start-up wait
   The first ``startup`` runs compared the rail with its operating-point level 150 us after
   the supply ramp. At ss, 0 C it was 6.3% away (full run 1), which puts the
   clamp-held rail's time constant there near 54 us. The bench now waits 400 us, about
   seven time constants, and reads 2.96% at ss (``signoff sim`` at ss), or 3.29% with the
   16 um header (final CI run).

Time-step tolerance
   ngspice lowers the transient's ``trtol`` from 7 to 1 whenever XSPICE devices are in the
   circuit, which the sequencer's bridges are. The first cut set ``xtrtol=7``, and a
   comparison of the ``read`` bench at ss, 0 C (schematic column, ``signoff sim``) showed
   that its figure moved with the tolerance and the step limit together:

   .. list-table::
      :header-rows: 1

      * - ``xtrtol``, step limit
        - read access
      * - 7, 2 ns
        - 1.8975 ns
      * - 7, 50 ps
        - 1.8155 ns
      * - 7, 12.5 ps
        - 1.8010 ns
      * - 1, 2 ns
        - 1.8063 ns
      * - 1, 200 ps
        - 1.8086 ns
      * - 1, 50 ps
        - 1.8066 ns

   With ``xtrtol=1`` the figure stands within 0.3% of the finest run at a 2 ns step limit,
   so every bench now sets ``xtrtol=1`` and keeps its 2 ns limit. Halving the limit to 1 ns
   on the extracted column (``signoff sim`` of the circuits of commit acfb560) moved no
   figure by 1%:

   .. list-table::
      :header-rows: 1

      * - Bench and figure
        - 2 ns limit
        - 1 ns limit
        - Change
      * - ``read``, ss, 0 C, read access
        - 1.7812 ns
        - 1.7913 ns
        - 0.56%
      * - ``macro``, ss, 0 C, wake
        - 16.56 ns
        - 16.56 ns
        - 0
      * - ``macro``, ss, 0 C, wake recovery
        - 2.082 ns
        - 2.082 ns
        - 0
      * - ``macro``, ss, 0 C, peak ``vdda`` current on wake
        - 1.98255 mA
        - 1.98255 mA
        - 0
      * - ``power``, tt, total
        - 1.1488 mW
        - 1.1488 mW
        - 0

   The tolerance itself still matters. The ``macro`` bench at ss, 0 C with the repaired
   write wordline (``signoff sim``) read a wake recovery of 2.178 ns and an in-rush of
   1.722 mA at ``xtrtol=7`` against 2.082 ns and 1.983 mA at ``xtrtol=1``, with 11.5
   against 17.9 CPU-minutes. Halving the step at ``xtrtol=7`` changed nothing, because
   the tolerance, not the limit, sets the step there. The benches keep ``xtrtol=1``.

Review repairs
--------------

Each finding of the first cut's review (``doc/design_review.rst``, F1 to F8) was fixed at
its cause. Figures are from ``signoff sim`` runs of one bench at one corner unless a run
of the table above is named.

Hold at the pins (F1)
   The input latches closed about two gate delays after ``clk``, so inputs launched at
   the clock edge passed into the access. The ``hold`` bench, which launches every input
   at the clock's 50% point, read 40 wrong bits at ff before the fix. Each latch now has
   a two-inverter input delay of long-channel devices (L = 0.5 um) ahead of its input
   gate, so the next input arrives after the gate has closed, and ``lclk`` and ``lclkb``
   carry 20 fF spine estimates. The ``hold`` row reads 0 wrong bits at ss and ff.

Header and precharge drivers on ``vdda`` (F2)
   The last stage of the header's gate driver and of the precharge driver now run from
   ``vdda``, so their pfets are off in sleep with ``vdd`` below ``vdda``. The sleep ratio
   at ff with ``vdd`` at 1.88 V read 3.90% against 22.4% in the review, and 4.27% in the
   column CI run.

Write driver after the precharge (F7)
   The write enable is a NAND3 of the clock, the latched write access and ``pre_b``, so
   the driver turns on only once the precharge is off, and ``pre_b``, ``wen_b`` and
   ``cut`` carry spine estimates (see the estimates below).

Sense path in sleep (F8)
   The sleep hold held ``sl`` at 0 while the cut pass pfet connected it to a floating
   bitline near the supply. Two long, weak pfets from ``vdd`` now hold both latch nodes
   high in sleep, at the precharge level, so no rail lies across a pass device. The
   ``sleep`` bench simulates a replica column on a supply of its own and prints its
   ``vdd`` current as the sense path's share.

Bitline residual at the start of sleep
   The stacked node of the first write driver kept the last write's charge through sleep,
   and the bitlines drifted with it (8.15% at tt, final CI run of the first cut). The
   driver is now two NOR2 gates of ``wen_b`` and the data, each driving the gate of the
   bitline's pull-down nfet, so no stacked node touches a bitline. The residual read
   0.087% at tt and 1.59% at ss before the power repairs below, and 1.31% at tt and
   1.43% at ss, its worst corner, in the column CI run.

Sense enable against the offset (F3, ``sense_offset``)
   The ``sense_offset`` bench runs one column with the row decoder's real sense-enable
   chain; the other 15 columns are stand-ins of their gates on the shared controls, their
   wire from the column's capacitance extraction, and their cells on word 0. A trial
   cycle with both wordline groups off finds the amplifier's input offset by a bracketing
   search on a bench current sink on one bitline (offset search, below), and the same
   sample then writes and reads 0 and 1.
   The row takes the smaller split at ``sae`` 50% less the offset. Its limit of 50 mV
   covers what the bench does not hold: the decoder stubs are estimates, and a 50% error
   in them moves ``sae`` by about 10 ps, or 9 mV of split at ss, 0 C, where the split grows
   by 0.9 mV/ps; the time step's error is under 1%, about 6 mV; and 30 samples reach about
   two standard deviations of a spread of about 20 mV, where 16 columns in many macros need
   one more.

   The first cut's eight-inverter chain fired at a split of 1.63 V (ss, 0 C, in the
   review). A two-stage chain with L = 0.5 um pull-down nfets read margins of 138.7 mV
   (ss, 0 C), 210.6 mV (ss, 85 C), 220.5 mV (sf, 0 C), 301 mV (sf, 85 C), 130.6 mV (fs,
   0 C), 231 mV (ff, 85 C) and 190 mV (tt) in sample 1, and 82.7 to 127 mV in samples 2
   to 7 at ss, 0 C; with L = 0.3 um it read 43.6 mV at ss, 0 C and was dropped.

   These runs modelled the other columns' wordline wire as 12 fF, while the macro's
   extracted wordline carries 1.39 fF a column. With the bench's wordline made equal to
   the macro's (22.9 fF), sample 2 at ss, 0 C fell to a margin of 1.1 mV, and 30 of the 60
   runs at ss missed 50 mV: the 2 um wordline pfet brought the wordline up only just before
   ``sae``. Attempts on that sample (hand runs of the bench):

   1. Longer chain pull-down, L = 0.6, 0.7, 0.8 and 0.9 um: 8.5, 19.8, 34.3 and 52.2 mV;
      ``sae`` moved by only 63 ps in all.
   2. Two chains in series: 463.8 mV, a 0.47 V split, so read energy and 0.18 ns of access
      spent for nothing.
   3. A faster wordline. A 4 um wordline pfet gave 144.3 mV at the same ``sae`` time, and
      the whole row then read at least 144.3 mV at ss and 255.2 mV at sf (``signoff sim``),
      but ``power`` rose from 0.993 to 1.022 mW, because the faster wordline gives every
      read at tt a larger split than it needs. 3 um gave 72.5 mV and 1.007 mW; 4 um with a
      shorter chain (L = 0.3 um) 62.2 mV and 1.014 mW.
   4. The 2 um wordline pfet and a still longer chain pull-down, which slows ``sae`` most
      where the nfets are slow: L = 1.0, 1.2 and 1.4 um gave 74.3, 140.1 and 219.1 mV, and
      ``power`` read 1.005 mW at L = 1.0 um and 1.010 mW at L = 1.2 um. L = 1.0 um was
      taken, with the power trims of attempt 5 below.

   The attempts were tried on that one sample and the power runs at tt. In the column CI
   run the row read no wrong read and a smallest margin of 90.8 mV, in that sample, and
   read access at ss, 0 C was 1.80 ns.

Write trip (``write_margin``)
   One selected cell storing 1, ``blb`` at ``vdda``, ``bl`` swept down: the trip level is
   the ``bl`` voltage at which the cell flips, 548.6 mV to 798.6 mV over 30 samples at
   sf, 0 and 85 C (column CI run). Its limit of 300 mV, a sixth of the supply, keeps the flip inside the
   fast part of the bitline's fall: below it the cell would depend on the tail of the
   discharge, where the pull-down's current collapses, and on the tens of millivolts that
   ground drop and wordline coupling leave on ``bl``.

Spine and wordline estimates
   The first cut carried 20 fF on ``pre_b``, ``wen_b``, ``sae`` and ``cut`` and 12 fF on
   every wordline for the wire across the array. That wire is now drawn in the tiled
   columns and comes with their extraction (1.24, 1.84, 1.97, 1.44 and 1.39 fF a column),
   so the estimates were double counts. They are now 5 fF and 2 fF for the undrawn stubs
   from the decoder to the first column. The clock and latch-clock spines in the undrawn
   decoder keep their 20 fF.

Power on the extracted column
   With the extracted column the ``power`` bench read 1.149 mW at tt against 1 mW
   (0.837 mW with the schematic column, whose wire was no longer estimated). A run with
   each block on a supply of its own (hand run of the bench) put 110 uW in the header,
   and its waveforms showed the cause: on a write the wordline rose about 0.4 ns before
   the driver, so the cell read the bitline that should stay high down to 0 V, and once
   the cell flipped it pulled that bitline back up through its own pull-up from ``vvdd``.
   Attempts, ``signoff sim`` at tt unless named:

   1. A write's wordline waits for the driver: the wordline enable takes a NAND2 of the
      read access and the write enable's first stage. 1.036 mW; the header's share fell
      from 110 uW to 29 uW.
   2. Cutting the sense amplifier's pass devices before ``sae`` (``sae`` taken from
      ``cut``): 1.033 mW, but read access at ss, 0 C rose from 1.77 ns to 2.37 ns,
      because the isolated latch regenerates slowly; with three inverters instead:
      1.033 mW and 2.30 ns; a faster ``cut`` alone: 1.046 mW. All three were dropped.
   3. The double-counted estimates dropped (above): 1.015 mW.
   4. Precharge pfets 0.6 um instead of 1 um and the sense tail 1 um instead of 2 um:
      hand runs with the extracted netlist edited read 1.0070 mW and 0.9933 mW, and a
      further trim of the sense output inverters, the write driver's enable pfets and the
      output latch's ``sae`` nfets read 1.0286 mW and was dropped. Drawn and extracted,
      the two changes read 0.9928 mW, and read access at ss, 0 C 1.744 ns.

   5. The sense-offset repair (above) then cost 12 uW, and four trims in the undrawn
      periphery won it back: a write's wordline waits for ``wen_b`` instead of the first
      stage of the write enable, the precharge driver's last stage is 2 um instead of 3 um
      now that ``pre_b`` is lighter, the ``sae`` inverter is 3/6 um instead of 4/8 um for
      the lighter tails, and the input-delay pfets of the latches are 0.42 um instead of
      0.84 um. 0.9894 mW. The ``hold`` row at ff still read no wrong bit.

   The column CI run read 0.989 mW, 0.630 mW of it from ``vdd`` and 0.360 mW from ``vdda``.

Run time of the macro bench
   With the extracted column the ``macro`` bench at ss, 0 C takes 17.9 CPU-minutes
   (``signoff sim``, one thread), against the architecture's budget of 8 for the longest
   run. The schematic column took at most 6.2 minutes in the first cut's final CI run, at
   ``xtrtol=7``. ``xtrtol=7`` would bring the extracted run to 11.5 minutes but moves
   the in-rush by 13% (above), so the budget is missed. The column CI run ran the bench
   eleven times and took 272 CPU-minutes in all against CI's budget of 100 (64 minutes on 8
   cores); both misses are on the pending list.

   ``make`` now runs the bench at tt and 27 C alone, since ``make test`` runs the rows that
   name 0 and 85 C at their own corners. That leaves nine runs in CI: one in ``make``, seven
   in ``signoff run`` (ss at 0 C twice, once for the rows at every corner and once for the
   rows at both temperature ends, which ``signoff`` names apart), and the decoder-alias
   fault. The landing run, with the ``model`` bench (about 5 CPU-minutes a corner), the
   sequencer's benches and flow (about a minute) and the new fault (two ``read`` runs)
   added, took 250 CPU-minutes and 63 minutes 50 seconds on 8 cores (first landing run), and
   230 CPU-minutes and 57 minutes 8 seconds in the landing run.

CI in an empty environment
   The first ``.ci/run`` of the drawn column, with nothing in the environment but
   ``PATH``, stopped at ``make layout``: the kit's ``sky130A.magicrc`` takes the kit's
   path from the environment variable ``PDK_ROOT`` and otherwise looks under ``HOME``,
   which CI leaves empty, so Magic found no technology file. The Makefile now exports
   ``PDK_ROOT`` (default ``/opt/pdk``) to every tool that it runs.

Model and logic
---------------

Block runs of the model
   The ``model`` bench builds the model's parameters from two block runs of its own: a read
   path (row decoder and one extracted column, the other fifteen columns as the fingers of
   one device per leaf type on the shared controls, with their wire from the column's
   extraction) and the whole macro from its settled sleep operating point through wake into
   hold. The first read path put the other fifteen cells of the selected word on the
   decoder's ``vdda`` source, so their steady read current counted as supply charge: the
   model read 1.73 mW at tt against the ``power`` bench's 0.989 mW, with 3.95 pC a write
   cycle on that pin. Those stand-ins are now on a source that is not counted, and the
   model reads 0.945 mW (``signoff sim`` at all five corners, on commit 55696df with that
   fix). The same run gave the model's read access within 1.5% of the whole-macro read at
   every corner (largest at fs: 1.450 ns against 1.472 ns), sleep and hold currents of the
   array at ff of 62.7 nA and 1246.5 nA against the ``sleep`` bench's 63 nA and 1241 nA,
   and a wake of 16.58 ns at ss, 0 C against the ``macro`` bench's 16.60 ns.

Charge of the first read
   The first ``make characterise`` run gave an active power over supply that jumped by up
   to 15% between neighbouring supplies (tt: 0.741, 0.765, 0.830 and 0.945 mW from 1.62 V
   to 1.80 V). The read path's first read could swing ``dout`` or not, because the output
   latch starts where the operating point leaves it: column 0 drew 69 fC from ``vdd`` in that
   read at 1.62 V and 27 fC at 1.68 V, against 50 fC and 70 fC in the two later reads, and
   the sixteen columns multiply the difference. The charge per cycle is now taken from the
   second and third writes and reads alone, whose ``dout`` swing is known, and the table
   rises smoothly (tt: 0.733, 0.797, 0.864 and 0.935 mW; ``make characterise`` on commit
   c719237). Read access did not move.

Run time of the model bench
   The sleep-to-hold block run takes about 3.5 CPU-minutes a corner, almost all of it in
   the operating point of the whole macro in sleep: 522 iterations of gmin stepping, of
   which 187 s of 188 s are spent loading the matrix (a hand run of the bench's deck at ss
   with ``rusage all``). Sleep and hold windows of 4 and 10 ns in place of 6 and 15 ns moved
   the figures at tt by at most 0.7% (the recovery time) and are kept. A maximum time step
   of 0.2 ns in place of 0.1 ns moved the hold current at ss by 10% and saved seconds, so it
   was dropped. The read path takes 10 s and the whole-macro read about a minute.

Output latch of the model
   The sequencer bench on a parameter case with equal rise and fall sense times
   (``tests/cases/model/parameters_equal_sense.txt``, ``make sequencer``) failed 7359 of
   26496 checks: the model's two sense branches each wrote the whole output latch, and in
   one time slot the falling branch landed last and cleared every rising bit. Each branch
   now writes only the bits of its own polarity, and the case passes with no failed check.

Sense-chain fault
   The planted circuit fault (``tests/faults/sense_chain_bypassed.patch``) feeds the
   ``sae`` NAND3 the clock in place of the delay chain's output. ``signoff sim`` of the
   ``read`` bench at ss with the patch read 16 wrong bits at 0 C and at 85 C, so no access
   time stands and ``read_access`` fails. In the ``model`` bench at ss the patch moves the
   read path's clock-to-``sae`` time from 0.82 ns to 0.58 ns, and ``dout`` then never
   changes, so the bench stops with no figure.

Sequencer power
   The flow's power report of the routed sequencer at the typical Liberty corner with its
   default activity reads 0.081 mW (``scripts/sequencer_flow.sh``), against the
   architecture's budget of 0.02 mW. Attempts, each on the flow's routed result:

   1. The smallest clock buffer and no dummy load in the clock tree: 0.130 mW fell to
      0.081 mW, with no loss of slack.
   2. The ``power`` bench's own workload, with ``sleep_req`` and ``rst_n`` held and only
      the clock toggling (an OpenROAD session on ``6_final.odb`` and ``6_final.spef`` with
      ``set_power_activity -input -activity 0``): 0.0447 mW, of which the three flops'
      clock pins take 0.0242 mW and the three clock buffers 0.0205 mW.

   With the ``power`` bench's 0.989 mW the macro with its sequencer then reads 1.034 mW
   against 1 mW. Gating the flops' clock until a state change is due would still leave a
   latch and a gate on the free-running clock. Taking their share as about 0.01 mW (an
   estimate from the clock-pin figures above, not a run) the sum stays at about 1.00 mW with
   no margin, so the remedy lies in the macro's own power as well. The case is on the
   pending list.

Sequencer, read path and CI time
--------------------------------

Figures in this section are from ``signoff sim`` runs of one bench at one corner on a
machine shared with other runs, unless a run of the table at the top is named. CPU times
are the user time of the whole ``signoff sim``, and moved by up to about 20% with the load.

Sequencer at transistor level (F16)
   ``scripts/sequencer_cells.py`` (``make rtl``) maps ``rtl/sleep_sequencer.sv`` with Yosys
   and the kit's typical Liberty to eight ``sky130_fd_sc_hd`` cells (two ``dfstp_1`` for
   ``sleep`` and ``iso``, one ``dfrtp_1`` for ``ready``, and ``clkinv_1``, ``mux2i_1``,
   ``nand2_1``, ``a211oi_1`` and ``o21ai_0``) and types them as the kit's transistor-level
   subcircuits, connected by pin name. It checks from the Liberty that ``rst_n`` low alone
   puts every flop in the sleep state. Every analog bench now simulates these cells, and no
   XSPICE device is left. Against the co-simulated RTL, at tt the ``read`` bench read
   1.2232 and 1.2641 ns at 0 and 85 C (1.1866 and 1.2240 ns before) and ``power`` 1.005 mW
   (0.989 mW), both at ngspice's default tolerance; the three flops' clock adds about 15 uW
   on ``vdd``. At ``trtol=1`` the read moved by 0.2% at most, so the rest of the difference
   is the tolerance (below). The ``macro`` bench at tt read the same rows, with the wake
   recovery at 1.487 ns against 1.548 ns.

Time-step tolerance without XSPICE
   With the bridges gone ngspice no longer lowers ``trtol`` to 1. At its default of 7 the
   ``read`` bench at ss read 1.8680 and 1.8107 ns at 0 and 85 C, against 1.7942 and
   1.7669 ns at ``trtol=1`` and 1.7972 and 1.7675 ns at the default with a 50 ps step limit,
   so the default reads 3.9% slow. Halving the 2 ns step limit moved nothing at either
   tolerance, because the limit never binds there, so the halving test alone cannot see
   this error. The benches that print a time (``read``, ``wake``) therefore set
   ``trtol=1``; the others keep the default, at which ``power`` at tt moved by 0.3%
   (1.00537 against 1.00246 mW).

Operating point by gmin stepping
   Every whole-macro bench set ``itl1=400`` so that the direct Newton iteration could reach
   the operating point from the nodesets. Since the cells are held by ``.ic`` it never
   converged, and its 400 iterations cost minutes before dynamic gmin stepping took over
   and converged in about 90. The benches now set ``noopiter`` and start with gmin
   stepping. The ``wake`` bench at ss, 0 C took 401 s against 164 s and printed the same
   figures to every digit (rail 1.01963 V, in-rush 1.33991 mA, wake 16.68 ns, recovery
   2.55 ns), and ``power`` at tt read 1.02491 mW both ways.

Wake bench
   The ``wake`` row now comes from a bench of its own, which starts in sleep at its DC
   operating point with the checkerboard stored, so the rail is settled by construction.
   The clock restarts two cycles before the request, which falls 0.2 ns after an edge, and
   the read held from before the sleep is accepted at E2, after which every word is read.
   ``scripts/macro_check.py`` reads its waveforms as it does the ``macro`` bench's, with no
   residual to check. At ss, 0 C it read 16.68 ns and a recovery of 2.55 ns with the
   sequencer as cells, against 16.61 and 2.45 ns with the co-simulated RTL, and an in-rush
   of 1.34 mA on ``vdda`` and 0.51 mA on ``vdd``.

Setup time (F11)
   The ``setup`` bench writes words 4, 5, 11 and 10 and reads them back, with every input
   launched 1 ns before the edge that takes it. It read no wrong bit at ss at 0, 27 and
   85 C with the co-simulated sequencer. The ports' setup time is stated as 1 ns.

Decoder-alias fault
   The alias leaves word 5 unselected. The ``hold`` bench, which writes and reads word 5,
   read 8 wrong bits at ss with the patch (130 s), so the fault was aimed at ``hold`` in
   place of ``function_tt``, which reran the whole ``macro`` bench. The ``setup`` bench
   writes and reads word 5 as well, and its ``setup_fast`` row, one run at ff, read 8 wrong
   bits with the patch, so the fault now runs that row alone in place of the two ``hold``
   runs.

Sense-chain fault
   With ``sae`` taken from the clock, the column configuration's ``sense_offset`` bench at
   ss read a margin of -1.39 mV and one wrong read (``signoff sim signoff/column.toml``),
   so the fault is aimed at that row, three one-column runs, in place of two whole-macro
   ``read`` runs.

Neighbour coupling (F12)
   The column cell now carries a copy of its right neighbour's ``vss`` strap at its edge,
   with its vias and rail stubs, which coincides with the neighbour's own strap at the
   pitch. Against the middle column of an extracted three-column tile, the single column's
   ``blb`` reads 14.426 fF against 14.545 fF (11.685 fF before), ``bl`` 13.780 against
   13.759 fF, ``cut`` and ``wen_b`` within 1.1%, the wordlines 2.9% and ``sae`` and
   ``pre_b`` about 6.5% heavy, which was so before as well. The ``sense_offset`` rows at
   ss with 30 samples read a smallest margin of 84.00 mV at 0 C and 170.34 mV at 85 C,
   against 90.81 and 185.63 mV before. The wider ``blb`` raised ``power`` at tt from 1.005
   to 1.025 mW.

Start-up step limit
   The ``startup`` bench held a 100 ns step limit through its 400 us wait. At ss it read a
   rail distance of 3.980% with it (222 s), 4.006% with 1 us (103 s) and 3.999% with
   0.5 us (110 s), so the limit is now 1 us.

Read wordline end (F9)
   A read's wordline stayed above 50% for about 0.33 ns after ``sae``, so the cell took the
   low bitline almost to ground. The wordline drivers' output pfets now take their source
   from one 12 um pfet header, and each driver has a 1 um pull-down on ``wloff``, an
   inverter on ``sae_b`` beside the ``sae`` inverter. When ``sae`` rises the header opens
   and the selected wordline falls, while ``cut`` keeps rising with ``sae``. The output
   pfet grew from 2 to 3 um to make up for the header's drop, and the sense chain's
   pull-down from L = 1.0 to 0.7 um, since the wordline now rises sooner against ``sae``.
   A write's wordline still ends with ``wlen``, because ``sae`` fires only on a read.

   The ``read`` bench prints ``sae_split_mv``, the smaller split at ``sae`` 50% of its two
   reads, and ``read_swing_mv``, the larger fall of the low bitline below ``vdda`` in the
   high phase. ``signoff sim`` of ``read``, ``power``, ``sense_offset`` and ``hold``:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Access
        - Split at ``sae``
        - Read swing
      * - tt, 27 C
        - 1.1887 ns
        - 295.8 mV
        - 457.6 mV
      * - ss, 0 C
        - 1.7787 ns
        - 155.7 mV
        - 186.2 mV
      * - ss, 85 C
        - 1.7406 ns
        - 252.8 mV
        - 388.3 mV

   At tt the swing is about 1.5 times the split at ``sae``, against a swing of about 1.5 V
   before. ``power`` at tt read 0.9670 mW (0.361 mA on ``vdd``, 0.176 mA on ``vdda``)
   against 1.0249 mW, with the sequencer's cells. The smallest ``sense_margin`` of 30
   samples at ss, 0 C read 84.41 mV (84.00 mV before), with no wrong read, and ``hold`` at
   ss and ff read no wrong bit.

Shorter macro bench
   The ``macro`` bench no longer reads the checkerboard back before the sleep. One read,
   accepted at the request's edge, still checks the drain, and the sixteen reads after the
   wake count in ``function_errors`` as well as in ``retention_errors``. ``din`` returns to
   its operating-point level right after the last write. At tt, 27 C every row was met,
   with a bitline residual of 2.13% (1.16% before) and a run of 509 s.

Output path (F10)
   At ss, 0 C a rising ``dout`` crossed 50% 0.81 ns after the sense latch decided (``sr``
   at 50%): 0.20 ns in the ``rd`` inverter, 0.08 ns in the set gate, 0.30 ns in the two
   nodes of the SR latch and 0.23 ns in the output NOR with the pin load. The falling
   ``dout`` took 0.71 ns (hand run of the ``read`` deck at ss, 0 C with the internal nodes
   saved). The read access read 1.799 ns at 0 C and 1.768 ns at 85 C, and ``power`` at tt
   1.0249 mW (``signoff sim``).

   ``dout`` is now driven from the set and reset path while ``sae`` is high. A 1.2 um pfet
   on ``set_b`` pulls it up, and two 0.64 um nfets in series, on ``rd0`` at ``dout`` and on
   ``sae`` at ``vss``, pull it down, so the decision passes the ``rd`` inverter and at most
   the set gate before the output stage. The SR latch stays as the stored bit, with
   minimum nfets, and holds ``dout`` between reads through a minimum NOR of ``qb`` and
   ``iso``. The NOR's pull-down is cut by a series nfet on ``set_b``, so it does not fight
   the driver while ``qb`` is still high. ``iso`` cuts the NOR's pull-up and pulls ``dout``
   to 0. The driver is off then, because ``sae`` fires only on an accepted read and
   ``ready`` is low whenever ``iso`` is high. The reset gate's nfets are minimum as well,
   since it no longer drives the output. The stack sits under the reset gate and takes its
   gates from that gate's ``sae`` and ``rd0`` poly, and the driver sits under the q gate's
   ``set_b`` pfet, gate joined in poly.

   Attempts 1 and 2 are hand runs in which the extracted output latch was replaced by its
   schematic, in the ``read`` deck at ss, 0 C and the ``power`` deck at tt. The later ones
   are ``signoff sim`` runs of the drawn column:

   1. The holder a plain NOR of ``qb`` and ``iso`` with 1 um channels to keep it weak, and
      a 1.0 um driver: 1.507 ns and 1.0247 mW. The holder's pull-down fought the driver
      until ``qb`` fell, 0.15 ns after ``dout`` had crossed 50%. A 2 um driver read
      1.403 ns but 1.0357 mW.
   2. The holder's pull-down cut by the nfet on ``set_b``, minimum holder devices, a 1.2 um
      driver and a 1 um stack: 1.452 ns and 1.0163 mW, with the set and reset gates at
      0.84 um and the SR latch's nfets at 0.42 um. The SR latch's nfets at 0.84 um as before
      read 1.457 ns and 1.0303 mW.
   3. Drawn with the stack at the bottom of the latch, fed from the top on metal3 lanes:
      1.611 ns at 0 C, now set by the falling ``dout``, and 1.0481 mW. The lanes added
      3.0 fF to ``rd0``, 2.9 fF to ``sae`` in every column, 1.5 fF to ``set_b`` and 1.6 fF to
      ``dout`` (extracted wire capacitance against the previous layout's).
   4. The stack under the reset gate, gates in poly: 1.4946 ns and 1.0335 mW, with
      ``set_b`` still on a 6 um metal1 run to the driver.
   5. The driver under the q gate's ``set_b`` pfet, and the reset gate's nfets and the
      stack at 0.84 um: 1.4532 ns at 0 C, 1.4387 ns at 85 C and 1.0249 mW, no lower than
      before.
   6. The stack at 0.64 um: 1.4423 ns at 0 C and 1.4539 ns at 85 C, where the falling
      ``dout`` is the slower, and 1.0209 mW. Hand runs on the fifth's extracted netlist
      with the widths edited put the stack's 0.2 um at 3.7 uW against 0.036 ns on the
      falling ``dout``, and a 1.0 um driver at 0.7 uW saved against 0.023 ns on the rising
      one, so the driver stays at 1.2 um.

   With the sixth, the path from ``sr`` at 50% to ``dout`` at 50% is 0.446 ns rising and
   0.437 ns falling (hand run as above), ``signoff/column.toml`` passes (DRC, LVS, and a
   smallest ``sense_offset`` margin of 189.7 mV at ss), ``sense_offset`` with 30 samples
   at ss, 0 C reads a smallest margin of 103.52 mV (84.00 mV before) and no wrong
   read, and ``macro`` at tt, 27 C reads no wrong bit (``signoff sim``). The column's
   size is unchanged.

Power breakdown at tt
   The shares below come from a hand run of the ``power`` bench at tt (the deck of
   ``signoff sim signoff/solsleepram.toml power --corner tt``, with every block's supply
   pins on a 0 V source of its own, averaged over the bench's window from 25 to 105 ns). It
   read 963.6 uW in all, against 967.0 uW from ``signoff sim``, and the blocks add up to the
   pins within 0.1 uW. The column figures are the sum of the 16 columns, and the extracted
   column's devices were assigned to their leaf by net name.

   .. list-table::
      :header-rows: 1

      * - Block
        - Supply
        - Power
      * - Clock buffer (``xck1``, ``xck2``)
        - ``vdd``
        - 35.5 uW
      * - Latch clock (delay inverters, ``lclk`` and ``lclkb`` drivers)
        - ``vdd``
        - 72.7 uW
      * - Input latches, ``en``, ``we``, ready and address (7)
        - ``vdd``
        - 15.3 uW
      * - Input latches, ``din`` (16)
        - ``vdd``
        - 61.0 uW
      * - Access qualifiers
        - ``vdd``
        - 7.3 uW
      * - Predecoders
        - ``vdd``
        - 8.2 uW
      * - Wordline enable (``xwgo``, ``xwle1``, ``xwle2``)
        - ``vdd``
        - 34.1 uW
      * - Wordline drivers, their header and ``wloff``
        - ``vdd``
        - 45.0 uW
      * - Sense-enable chain (delay chain, ``xsae1``, ``xsae2``)
        - ``vdd``
        - 55.1 uW
      * - Bitline pass cut (``xcut``)
        - ``vdd``
        - 24.4 uW
      * - Write enable (``xwen1`` to ``xwen3``)
        - ``vdd``
        - 40.3 uW
      * - Precharge driver (``xiso`` and ``xpor``, ``xpre``)
        - ``vdd``, ``vdda``
        - 5.8 uW, 41.9 uW
      * - Sequencer cells
        - ``vdd``
        - 10.4 uW
      * - Sequencer output buffers, sleep inverter
        - ``vdd``
        - below 0.1 uW
      * - Array through the header
        - ``vdda``
        - 25.4 uW
      * - Columns, precharge
        - ``vdda``
        - 250.1 uW
      * - Columns, write driver
        - ``vdd``
        - 36.6 uW
      * - Columns, sense amplifier
        - ``vdd``
        - 68.5 uW
      * - Columns, output latch with its pin load
        - ``vdd``
        - 126.1 uW

   The largest share, the precharge, is 99 fJ a column in a write cycle and 60 fJ in a
   read cycle (hand run of the same deck with column 0's currents saved). A write's bitline
   goes to 0 V and the other one falls by about 0.4 V before the cell flips, and a read
   restores the sense node that the latch took to 0 V through the bitline as well. In a
   write the sense nodes followed the driven bitline down to about 0.8 V through the pass
   devices, so the sense amplifier's output inverters drew current with their input near
   mid-rail for the whole wordline pulse (275 fJ a write for the 16 columns). The precharge
   turns on only after the write driver and the wordline are off, so no overlap was found
   there. Most of the periphery's shares are the charge of their spines and gate loads.

   Attempts to reach 0.9 mW:

   1. The cut is held high through a write's closed phase: a NAND2 of the write access and
      ``pre_b`` is the third input of the cut driver, now a NAND3. The hand run read
      954.4 uW, with the sense amplifiers at 42.5 uW and the precharge at 232.5 uW, but the
      cut at 55.5 uW, since it now switches in writes as well. ``signoff sim
      signoff/solsleepram.toml power --corner tt`` read 0.9561 mW (0.364 mA on ``vdd``,
      0.167 mA on ``vdda``). Kept.
   2. The 16 ``din`` latches clocked only in writes, from a NAND2 of ``lclk`` and the
      latched ``we``, so that they stay transparent through a read. The hand run read
      968.4 uW. The latch clock fell by about 11 uW with its new gates, but a ``din`` edge
      in a read cycle now reaches ``d`` and ``db`` in the column while it senses, and the
      array, precharge, sense and output shares rose by 16 uW. The closing edge is also one
      gate later, which takes from the hold time. Dropped.
   3. One wordline enable per group of four rows, a NOR2 of ``wlen_b`` and the inverted
      high predecode, so that only four drivers' gates switch. The hand run read 958.6 uW.
      With attempt 1, ``signoff sim signoff/solsleepram.toml read --corner ss`` read
      1.7912 ns at 0 C and a split at ``sae`` of 116.9 mV against 155.5 mV, because
      ``wlen_b`` now drives four NOR2 gates and the wordline rises later against ``sae``.
      Dropped.

   The macro reads 0.956 mW, so 0.9 mW was not reached. What is left lies mostly in the
   column (precharge, sense amplifier and output latch, 481 uW) and in the latch clock,
   whose load is the spine and 23 latches. With attempt 1, ``read`` at ss read 1.7769 and
   1.7319 ns at 0 and 85 C, with splits at ``sae`` of 155.5 and 251.5 mV and read swings of
   184.5 and 387.3 mV. ``hold`` at ss and ff and ``setup`` read no wrong bit, and the
   smallest ``sense_margin`` of 30 samples at ss, 0 C read 88.09 mV. The ``macro`` bench at
   tt, 27 C met every row, with a bitline residual of 2.11%.

Sense statistics and the chain (F13)
   ``make sense-statistics`` runs the ``sense_offset`` bench at ss, 0 C with 200 fixed-seed
   samples. With the output path of F10, the power trims above and the chain's pull-down at
   L = 0.7 um, which the wordline repair of F9 had taken from 1.0 um, it read:

   .. list-table::
      :header-rows: 1

      * - Figure, 200 samples
        - Mean
        - Sigma
        - Smallest
      * - Split at ``sae``, smaller polarity
        - 148.2 mV
        - 32.5 mV
        - 55.0 mV
      * - Offset
        - -0.4 mV
        - 16.5 mV
        - -61.7 mV
      * - Margin
        - 136.1 mV
        - 34.2 mV
        - 52.6 mV

   The split spreads twice as much as the offset, and the margin stood only 4.0 of its
   own standard deviations from zero, with one sample of the CI's 30 at 52.6 mV. The
   wordline therefore gets more time before ``sae``. Attempts on the chain's pull-down,
   each with 30 samples at ss, 0 C, ``read`` at ss and ``power`` at tt (``signoff sim``):

   1. L = 0.7 um: smallest margin 52.6 mV, mean over sigma 4.7, access 1.430 ns,
      0.9511 mW.
   2. L = 0.85 um: 93.5 mV, 5.7, access 1.437 and 1.453 ns at 0 and 85 C, 0.9611 mW.
      Taken.
   3. L = 1.0 um: 142.9 mV, 6.5, access 1.476 ns at 85 C, 0.9698 mW, since the read swing
      at ss, 85 C grows to 598 mV.

   ``make sense-statistics`` with L = 0.85 um read a split of 206.7 mV (sigma 38.6 mV,
   smallest 91.2 mV), an offset sigma of 16.3 mV and a margin of 194.8 mV (sigma 40.0 mV,
   smallest 90.7 mV), 4.9 of its standard deviations from zero. Taking the split and the
   offset as independent, 4 standard deviations of both leave 38.7 mV. The margin of each
   sample already holds both spreads, since the split and the offset are drawn in the same
   sample, so a row of the project's own, ``sense_margin_spread``, asks its mean less three
   standard deviations over the 30 samples of each corner to be at least 50 mV, which puts
   the mean about 4.3 standard deviations from zero at today's spread. ``sense_margin``
   keeps its 50 mV on the smallest sample. With 30 samples at ss, 0 C the two read
   93.46 mV and 92.36 mV.

Time-step comparison without XSPICE
   With the sequencer as cells, at ``trtol=1`` for ``read`` and ``wake`` and the default
   for ``power``, halving the 2 ns step limit moved ``read`` at ss (1.79902 against
   1.79900 ns at 0 C, 1.76775 ns at 85 C both ways), ``wake`` at ss, 0 C (16.6116 ns),
   its recovery and in-rush, and ``power`` (1.02491 mW) by 0.0011% at most (commit 37ceafc).
   Since that limit never binds at ``trtol=1``, the read and wake benches of the current
   design also ran with a bound limit at the default tolerance, 50 ps and 25 ps. Halving
   moved the access at ss by 0.19% and the wake time by nothing, but the split at ``sae``
   by 2.3%, the read swing by 3.3%, the recovery by 1.5% and the in-rush by up to 1.5%,
   while ``trtol=1`` read within 1.2% of the 25 ps run on every figure (access 1.42818
   against 1.42998 ns, split 160.8 against 161.8 mV, swing 184.1 against 186.3 mV). The
   timing benches keep ``trtol=1``. The 50 ps run would have saved 18% of the wake bench's
   time.

CI time
   A profile ran every bench of ``signoff/solsleepram.toml`` with ``signoff sim`` at all its
   corners and samples, three runs at a time, on commit 318577c (user time, seconds):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU
      * - ``macro``
        - 5
        - 2226
      * - ``sense_offset``
        - 120
        - 1073
      * - ``model``
        - 5
        - 693
      * - ``wake``
        - 2
        - 474
      * - ``startup``
        - 5
        - 403
      * - ``setup``
        - 3
        - 193
      * - ``read``
        - 2
        - 158
      * - ``hold``
        - 2
        - 126
      * - ``power``
        - 1
        - 121
      * - ``sleep``
        - 2
        - 101
      * - ``read_snm``, ``hold_snm``, ``write_margin``
        - 240
        - 164
      * - ``sequencer_flow``, ``sequencer_bench``, ``sequencer_reset``
        - 3
        - 68
      * - ``sense_offset`` of ``signoff/column.toml``
        - 3
        - 25

   A ``macro`` run took 440 to 450 s, inside the 8 minutes a whole-macro run may take. Of a
   run at tt, 427.6 s were the transient: 5231 accepted and 662 rejected time points, 27576
   iterations, and 335 s of device evaluation. The operating point and the netlist took
   about 12 s. A ``.ci/run`` on a clean clone of commit 24a1bf3, with the decoder-alias
   fault on ``setup_fast`` and the ``macro`` bench's inputs at the falling edge, took
   106.4 CPU-minutes (6201 s user and 185 s system) and 17 minutes 53 seconds.

   Attempts, each on one run or a truncated copy of one (first 150 ns of the ``macro``
   bench at tt), kept or dropped:

   1. The ``macro`` bench's inputs leave the host at the falling edge instead of 0.5 ns
      after the rising edge, where they added a break point inside every access: 2040
      against 2201 time points in the first 150 ns, and every row met at tt. Kept.
   2. Device bypass (``option bypass=1``): 12% to 16% less time in the ``macro``,
      ``read`` and ``wake`` benches, but the ``startup`` rail at ss read 5.72% against
      4.0% and missed its row, the ``macro`` bench's residuals at ss moved from 0.60% and
      2.21% to 0.40% and 1.15%, and the wake in-rush on ``vdd`` by 5%. Dropped.
   3. ``reltol`` at 2e-3: 19% less transient time. Gear integration: 30% more. Sparse in
      place of KLU had not finished in twice KLU's time. All dropped. KLU in the ``sense_offset``
      bench, a smaller circuit, took 30.8 s a sample against 8.6 s with Sparse.
   4. A 10 ns step limit in the ``macro`` bench, which lets the microsecond of sleep pass
      in about 100 steps: the residuals at ss and at ff read the same to every printed
      digit (0.597068% and 2.2152% against 2.21314% at ss, 0.00511122% and 0.101908% at
      ff). Kept.
   5. A 2 us step limit through the ``startup`` bench's wait: the rail at ss read 3.999%
      against 4.006% at 1 us and 3.980% at 100 ns. Kept.
   6. The ``read``, ``setup``, ``hold`` and ``power`` benches start in the active state,
      with the sequencer's flops held there through the operating point by ``.ic`` on their
      slave nodes, so no cycle is spent waking from reset. The ``read`` bench also starts
      with 0000 and FFFF stored, so its three reads begin at the first edge, 25 ns against
      45 ns. At ss it read 1.43964 and 1.45091 ns at 0 and 85 C against 1.43692 and
      1.45265 ns, with the same split at ``sae`` within 0.7 mV, and ``hold``, ``setup`` and
      ``power`` (0.9565 mW against 0.9611 mW) met their rows. Kept. The same start in the
      ``macro`` bench voided its residual rows, whose denominator is the ``vdda`` current
      at the operating point in sleep, so the ``macro`` bench still starts in sleep.
      ``reltol`` at 2e-3 in the ``macro`` bench alone moved its residual at ss from 0.397%
      to 0.604% and its in-rush by 10%, and was dropped as well.
   7. Changing ``trtol`` between two parts of one transient (``stop``, ``option``,
      ``resume``): ngspice kept the first tolerance. A 1 ns step limit in the model's
      modes deck: 19% faster, but the hold current on ``vdd`` moved by 8% and the one on
      ``vdda`` changed sign; ``trtol=1`` with the 2 ns limit was slower and moved them by
      5% and 23%. All dropped.

   With attempts 1, 4, 5 and 6 a ``.ci/run`` on a clean clone of commit 51b527d took
   112.0 CPU-minutes (6481 s user, 238 s system) and 18 minutes 44 seconds on 8 cores, and
   ended in ``SIGNOFF PASS`` for both configurations. The run of commit 24a1bf3, with
   attempt 1 alone, had taken 106.4 CPU-minutes, 5% less, so the machine's spread from run
   to run is as large as what attempts 4 to 6 saved. One ``sense_offset`` sample took 7.3 s alone, 7.2 to 8.3 s
   two at a time, about 9.4 s four or six at a time and 8.1 to 12.3 s eight at a time, so
   on 8 cores every simulation takes about 35% more CPU time than alone. The same commit's
   ``.ci/run`` held to two cores by ``taskset`` took 90.3 CPU-minutes (5272 s user, 148 s
   system) and 46 minutes 42 seconds, with both configurations in ``SIGNOFF PASS``. A
   ``.ci/run`` of commit ef0b5bd, with the same benches, gave the same figures in
   104.2 CPU-minutes and 17 minutes 18 seconds on 8 cores, and one of commit da4b0b3, with
   the pattern stored in the ``hold``, ``setup`` and ``power`` benches (below), took
   117.6 CPU-minutes and 19 minutes 51 seconds, with ``power`` at 0.9632 mW and every other
   figure the same. That run's figures are the ones the README and the datasheet give. CPU times of the
   changed benches, by ``signoff sim`` on a loaded machine: ``read`` at ss 134 s for two
   runs, ``hold`` 131 s for two, ``setup`` 200 s for three, ``power`` 111 s, ``macro`` at
   ff 401 s. The budget stays open in ``signoff/pending``: the ``macro`` bench's five runs
   and the ``sense_offset`` bench's 120 samples, about half of the total, have no step or
   tolerance left to trade without moving a row's figure.

Cells at the symmetric point in the operating point
   The ``hold``, ``setup`` and ``power`` benches stored no pattern, so their operating point
   put every cell at its symmetric point: both nodes at 0.69 V at tt with the header closed,
   and at 0.36 V in sleep before these benches started active. A hand run of the ``power``
   deck showed the cells leaving it within 2 ns, all to the same state, and the benches read
   no wrong bit, but the start rested on the solver's rounding. They now store the
   checkerboard through the operating point like the other macro benches. ``power`` at tt
   read 0.9632 mW against 0.9565 mW, since the unselected cells now hold the checkerboard
   instead of all ones, and ``hold`` and ``setup`` read no wrong bit (``signoff sim``).

Sequencer pins (F17)
   ``sleep_req`` and the release of ``rst_n`` went straight into the three state flops,
   and from drain and from wake both successors differed in all three, so a late pin could
   leave a split state such as ``ready`` with ``iso``. No encoding decided at one edge can
   avoid it: the two successors of drain must differ in one bit, every output differs
   between them, and one successor also differs from drain in another bit. The pins are
   now registered at the rising edge, ``sleep_req`` into ``request`` and the release into
   ``released`` (whose output is the asynchronous set of the others), and the state moves
   at the falling edge in a Gray code, active 00, drain 01, sleep 11, wake 10, one bit a
   move. ``iso`` is ``mode[1]``, ``ready`` a NOR of ``mode[1]`` and ``request``, ``sleep``
   an AND of the three, so each output sees one changing input at a time and ``ready``
   high holds ``mode[1]`` low. A late flop only moves a decision by a cycle. A slow
   ``released`` is harmless too, since every flop it frees holds the value that it then
   takes. The entry still needs two rising edges; ``ready`` and ``iso`` move at E1's
   falling edge on wake, and the edge that takes the release stays in sleep.

   Yosys maps it to eight cells: ``dfrtp_1`` (``released``), three ``dfstp_1``, one
   ``clkinv_1`` shared by the two state flops (``opt_merge -share_all`` on the kit's
   Liberty read with ``-lib``; without it each had its own), ``nor2_1``, ``and3_1`` and
   ``maj3_1`` for the next ``mode[1]``. ``scripts/sequencer_cells.py`` now evaluates the
   reset through each flop's clear and preset and each gate's Liberty function, and
   rejects an output whose gate has an input that is not a flop.

   In Verilator, whose variables start at 0, ``released`` started low with the other flops
   clear, so asserting ``rst_n`` gave no falling edge of ``released`` and the bench saw
   active after reset until the first clock edges (three failed checks). The RTL's
   simulation-only start now sets ``released`` high when ``rst_n`` is high.

   The model samples ``ready`` and ``sleep`` through a transparent-low latch, as the
   macro's ready latch does, because both may now move at the falling edge, and its
   harness waits one more edge after reset. Its figures with ``tests/cases/model/
   parameters.txt`` are unchanged (access 1.6 ns, wake 16.4 ns, 1.00305 mW).

   ``sequencer_bench`` checks the outputs and the state after both clock edges and takes
   each state through each level of ``sleep_req`` set at six points of the cycle: 32906
   checks, 0 failures on both parameter cases (``signoff sim`` of ``sequencer_bench``, 31 s
   user time). The rewritten drain fault gave 274 failures on a patched copy.
   ``sequencer_reset`` releases ``rst_n`` at six points of the cycle: 127 samples, 0
   unknown outputs and 0 release errors (row ``sequencer_release``); with the flops reset
   by ``rst_n`` directly, as before, it counted 36 release errors.

Pin timing of the sequencer (F17)
   ``make pin-timing`` (``scripts/pin_timing.py``) runs the mapped cells alone with the
   macro's drive and loads: ``clk`` through 50 ohm loaded by the clock buffer's input,
   ``sleep_req`` and ``rst_n`` through 500 ohm, 100 ps edges, and each output loaded by its
   first buffer in the macro. A change counts as taken at an edge when the watched node
   (``ready``, ``sleep``, or ``released`` for ``rst_n``) has moved 0.1 ns before that
   edge's falling edge. Setup is the latest change before the edge that is taken, and hold
   the earliest change back after it that is not; for ``rst_n``, which asserts at once,
   hold is the earliest release after the edge that the edge does not take. Each search
   bisects to 5 ps, at a 5 ps step limit, with the times measured between the pins' 50%
   points. One run of the four corners made 308 simulations in 1114 s of CPU time:

   .. list-table::
      :header-rows: 1

      * - pin, change
        - ss, 0 C
        - ss, 85 C
        - ff, 85 C
        - tt, 27 C
      * - ``sleep_req`` rising, active to drain, setup / hold
        - 54 / -74 ps
        - 58 / -62 ps
        - 27 / -31 ps
        - 35 / -43 ps
      * - ``sleep_req`` falling, drain to active, setup / hold
        - 82 / -50 ps
        - 70 / -54 ps
        - 39 / -23 ps
        - 46 / -31 ps
      * - ``sleep_req`` falling, sleep to wake, setup / hold
        - 82 / -50 ps
        - 70 / -54 ps
        - 39 / -23 ps
        - 46 / -31 ps
      * - ``rst_n`` release, setup / hold
        - -317 / 321 ps
        - -301 / 305 ps
        - -137 / 141 ps
        - -196 / 200 ps

   ``sleep_req`` therefore needs at most 82 ps of setup and no hold. A release of ``rst_n``
   up to 0.3 ns after an edge is still taken at that edge, since ``released`` has its D
   tied high, so a host that wants the next edge to take it waits 0.4 ns.
   At a 2.5 ps step limit the ss, 85 C searches read the same figures but for the rising
   setup, 54 against 58 ps, inside the bisection's 5 ps (477 s). Two of those runs stopped
   on a time step too small and were repeated at 2 ps, which the script now does by itself.

Sequencer flow with the pins registered
   The flow's constraint asks both pins to arrive by their setup before the rising edge.
   With the 0.5 ns first taken for it, the routed block missed hold on ``sleep_req`` by
   0.15 ns at the slow corner: the clock tree delays its flops by about 0.45 ns there, and
   the hold buffers that make that up need setup room. Two more causes came first. The
   resizer's hold repair only offered a 1 ns delay gate for ``sleep_req``, which overran
   the setup budget, so it inserted nothing; with the long delay cells left out
   (``flow/sequencer/config.mk``) it inserts shorter ones. And the outputs, which now
   move at the falling edge, missed their output delay of a fifth of the period by
   0.84 ns at the slow corner, and a tenth of it by 0.41 ns (clock tree 0.5 ns, ``dfstp_1``
   clock to output 1.16 ns); since ``ready`` reaches its
   latch through two inverters and the latch closes after the latch clock's two gates, the
   output delay is now 0.1 ns. The setup stays at the port table's 1 ns. ``sh
   scripts/sequencer_flow.sh`` then ended with 0 violations and setup and hold slack of
   0.031 and 0.323 ns at the slow corner and 0.676 and 0.043 ns at the fast one (56 s
   user time).

Cut released after ``sae`` (F18)
   ``cut`` was released from ``sae_b``, one gate ahead of ``sae``, so the bitline pass
   devices reopened while the sense latch's tail still conducted, and the low bitline drained
   through the latch after the falling edge. ``cut`` became a NAND4 of ``sae_b``, ``sae_n``,
   ``sleep_b`` and ``wcut_b``, where ``sae_n`` came from an inverter on ``sae`` skewed low
   (0.84 um nfet, 0.42 um pfet), so it rose with ``sae_b`` and fell only once ``sae`` was
   near ground. The NAND4's pull-ups on its second and third inputs are 0.42 um, since
   neither edge is timed, while the other two keep 3 um. The cut keeper (below, "Active
   power over every address sequence") has since taken the place of ``sae_n`` and holds the
   cut until the precharge is back on.

   The ``read`` bench now also prints ``restore_mv``, the low bitline's lowest level below
   ``vdda`` over the whole cycle, which the precharge has to restore. ``signoff sim`` of
   ``read`` at ff, 85 C, on the circuit without the changes of F19 and F20:

   .. list-table::
      :header-rows: 1

      * - ``vdda``
        - ``restore_mv`` before
        - after
        - ``read_swing_mv`` (high phase) after
      * - 1.98 V
        - 902.8 mV
        - 797.9 mV
        - 797.9 mV
      * - 1.88 V (``vdd`` 1.98 V)
        - 867.2 mV
        - 784.7 mV
        - 784.7 mV

   After the change the bitline falls no further once the high phase ends. Read access at
   ff, 85 C moved from 0.76737 to 0.76491 ns and the split at ``sae`` from 488.7 to 465.7 mV,
   because ``sae_b`` now drives a smaller gate. ``power`` at tt read 0.9604 mW against
   0.9632 mW. A first version with all four pull-ups at 3 um read 0.9716 mW.

Decoder spine estimates (F19)
   ``wloff`` and ``wlvdd`` run the height of the sixteen wordline drivers and now carry
   20 fF estimates, like the clock and latch-clock spines. With ``xoff`` unchanged (4 um
   pull-up) the read wordline ended later: hand runs of the ``read`` deck at ss, 0 C gave
   a read swing of 486 mV with both estimates, 458 mV with the one on ``wloff`` alone and
   238 mV with neither, and ``power`` at tt read 0.9860 mW against 0.9604 mW (``signoff
   sim``). ``xoff``'s pull-up at 6 um gave 336 mV and 0.9758 mW, and at 8 um 272 mV and
   0.9714 mW (hand runs), so it is 8 um.

Read after a write (F20)
   The ``read`` bench's first access is now a write of 0000 to word 3, which starts with the
   checkerboard, and the timed read of FFFF from word 12 follows it, so the precharge has
   one bitline of every column to restore from the write's full swing. The read of word 3
   that follows is timed for the falling ``dout``. With F18 and F19, ``signoff sim`` of
   ``read`` at ss read 1.47741 ns at 0 C (rising ``dout``, after the write) and 1.47513 ns
   at 85 C, with splits at ``sae`` of 247.0 and 357.6 mV and read swings of 278.4 and
   485.6 mV.

Drain cancel and wake re-raise in the ``setup`` bench (F17)
   After its back-to-back writes and reads the ``setup`` bench raises ``sleep_req`` 1 ns
   before the edge of a read, which must still reach ``dout`` in drain, and drops it 1 ns
   before the next edge, which must return to active; a write and a read follow. It then
   raises the request again, lets the macro enter sleep with the clock running, drops the
   request for one edge (E0), raises it again before E1, which must reopen the header, and
   drops it once more, after which two reads are accepted at the second wake's E2. Every
   cycle of the two cases counts as an illegal state if ``ready`` is high with ``sleep`` or
   ``iso`` high at the sequencer's own outputs (``illegal_states``). With the registered
   sequencer the bench at ff read no wrong bit and no illegal state (``signoff sim``).

Settling pull with the header opening at the falling edge
   The first ``.ci/run`` of the registered sequencer with the staged header (commit 1aa5471,
   8 cores) missed ``settled_bitlines`` at tt with 5.24%, where the same row had read
   3.53% on the registered sequencer alone and 2.14% before it. The ``macro`` bench closed
   its settling pull 0.5 ns after the falling edge that opens the header, but ``sleep``
   rises about 0.8 ns after that edge at tt (0.9 ns at sf), so for a few hundred
   picoseconds the pull held the bitlines at their sleep level against the precharge,
   which lclk had just turned on. The charge it moved made the bitlines' capacitance read
   71.5 fF against 10.7 fF. The pull now closes 1.5 ns after the falling edge, and
   ``signoff sim`` of ``macro`` read 0.80% at tt and 4.71% at sf (4.80% in that run).

Offset search by interpolation
   The ``sense_offset`` bench found the offset by bisection: a trial at 0, a step out to
   32 and 128 mV until the read flipped, then halving until the bracket was 1 mV wide, seven
   trials in most samples and ten beyond 32 mV. A hand run of sample 14 at ss, 0 C spent
   6.1 s in the write and read run, 2 s reading the netlist and about 0.47 s a trial, of
   which 0.13 s was the trial's operating point, so the trials took about a third of a
   sample. The search keeps the step out, the bracket and every failure exit, and the
   offset is still the mean of the splits at the two ends, but each trial inside the
   bracket is now placed by regula falsi on the sense latch's differential
   ``v(xcol.xsa_sl) - v(xcol.xsa_sr)`` after ``sae``. An end kept twice in a row has its
   differential halved (the Illinois step), and the search ends when two trials of
   opposite read lie within 1 mV of split.

   No single delay after ``sae`` serves every corner. At ss, 0 C the differential's zero
   settles onto the read late: in sample 14 it lay about 6 mV from the read's flip 0.15 ns
   after ``sae`` and about 0.4 mV at 0.5 ns, and a trial within 0.4 mV of the flip still
   showed the wrong sign at 0.8 ns. At ff the differential 0.5 ns after ``sae`` is
   saturated for every trial more than about 2 mV from the offset, and a search at that
   delay alone took seven trials in the column configuration's ff run, as many as the
   bisection. The bench therefore reads the differential at 0.15, 0.3, 0.5 and 0.8 ns and
   draws the line at the latest delay at which both ends have their reads' signs and
   neither has passed 70% of the supply, or else at the earliest with the reads' signs.
   Each trial is kept 0.4 mV inside the bracket, so that an end whose differential has the
   wrong sign next to the offset cannot hold the search in place. Both searches on the
   same fixed-seed samples (``signoff sim``, two runs at a time on a machine shared with
   other work, user time):

   .. list-table::
      :header-rows: 1

      * - Run
        - Trials
        - CPU
        - Largest offset difference
        - Smallest margin
      * - ss, 0 C, 30 samples
        - 219, now 156
        - 326.7 s, now 302.4 s
        - 0.87 mV (sample 4)
        - 93.46 mV, now 93.24 mV
      * - sf, 0 and 85 C, 30 samples each
        - 435, now 312
        - 665.6 s, now 560.7 s
        - 0.71 mV
        - 185.71 mV, now 186.16 mV
      * - ``signoff/column.toml``, tt, ss and ff
        - 21, now 10
        - 35.8 s, now 25.5 s
        - 0.36 mV (ff)
        - 227.18 mV, now 227.46 mV

   The offsets differ by 0.08 mV on average at ss and 0.03 mV at sf, inside the 1 mV
   bracket of either search, no sample read wrong, and ``sense_margin_spread`` at ss read
   92.04 mV against 92.36 mV. Run side by side, one sample at a time each, the two searches
   took 287.2 s and 261.0 s for the 30 samples at ss, 0 C, 9% less, since the write and
   read run and the netlist stay. Forcing each failure in a hand run (a read that never
   flips, three trials at most, a differential read after the trial's end) stopped the run
   with no offset.

Start-up settle
   A hand run of the ``startup`` deck at ss, stopped at each phase for ``rusage all``,
   spent about 10 s reading the netlist, 20 s in the operating point in sleep (94
   iterations of gmin stepping), 1.6 s in the power-down and the 2 us off, 3.4 s in the
   10 us ramp, 7.5 s in the 400 us wait (206 steps at the 2 us limit) and 31 s in the 40 ns
   of wake, writes and reads (314 steps). The operating point is the rail's reference and
   the accesses are the ``startup`` row, so only the wait is left to cut.

   A step limit of 4 to 40 us for the whole run read the rail at ss within 0.004% of the
   2 us run, but at ff 4 and 8 us read 29.1% against 0%, and 20 us read 31.4% at fs. With
   the coarser steps through the ramp one cell at ff (word 1 of column 0) came up at its
   symmetric point, 0.43 V on both nodes, and its crowbar current held the rail at 0.899 V
   for the whole wait, while with 1 and 2 us steps the rail came back to its
   operating-point level. The ramp therefore keeps 2 us steps, now from bench-only break
   points every 2 us up to 14 us, and the wait after them runs at a 5 us limit. With 10 and 20 us in the wait, tt read 0.3929% and 0.3805% against
   0.3994%, so 5 us is the longest limit tried that keeps every corner within 0.01%
   (``signoff sim`` at each corner):

   .. list-table::
      :header-rows: 1

      * - Corner
        - 2 us limit
        - Break points, 5 us in the wait
      * - tt
        - 0.3994%
        - 0.3978%
      * - ss
        - 3.9994%
        - 3.9973%
      * - ff
        - 0%
        - 0%
      * - sf
        - 2.4732%
        - 2.4700%
      * - fs
        - 0.0075%
        - 0.0001%

   No corner read a wrong bit either way. The hand run at tt took 2863 iterations against
   3094, and the five ``signoff sim`` runs 336 s against 398 s of user time, measured under
   different loads. The bench draws no mismatch, so at ff its pass rests on the solver's
   rounding breaking the cells' symmetry at power-up.

Operating point of the model bench
   The ``model`` bench's sleep-to-hold block run already starts as the macro benches do:
   its deck takes the generator's checkerboard ``.ic`` and nodesets and ``noopiter``. A
   hand run of that deck at ss with ``rusage all`` took 46 s: 12 s reading the netlist,
   17 s in the operating point (94 iterations of gmin stepping) and 20 s in the transient
   (410 steps). The 522 iterations and 3.5 CPU-minutes under the model bench's run time
   above were counted before the benches set ``noopiter``. The whole bench took 119 s at
   ss and 120 s at tt (``signoff sim``), about half of it the whole-macro read, and was left
   as it is.

Profile of a macro run
   A hand copy of the ``macro`` deck at tt, stopped at each phase for ``rusage all``, took
   329 s of user time; a copy without the stops, run beside it, took 330 s and read the
   rail residual at 0.2001% in both. Reading the netlist took 12.5 s and the operating
   point in sleep 17.7 s (95 iterations). The transient took 304 s over 4402 accepted and 698
   rejected steps and 25465 iterations, 76% of it in loading the matrix (device
   evaluation), 12% in factoring it and 3% in the truncation check:

   .. list-table::
      :header-rows: 1

      * - Phase
        - Steps
        - Iterations
        - Time
      * - 1 to 95 ns: wake and 16 address-unique writes
        - 1099
        - 6513
        - 78.0 s
      * - 95 to 175 ns: 16 reads
        - 917
        - 5447
        - 62.4 s
      * - 175 to 262.5 ns: checkerboard writes, the read at the request, sleep entry
        - 1070
        - 6327
        - 75.6 s
      * - 262.5 to 265 ns: the settled-start pull
        - 40
        - 181
        - 2.2 s
      * - 265 to 1265 ns: 1 us of sleep with the clock stopped
        - 108
        - 239
        - 2.9 s
      * - 1265 to 1290 ns: clock restart and wake
        - 216
        - 1143
        - 13.1 s
      * - 1290 to 1375 ns: 16 reads after the wake
        - 962
        - 5688
        - 67.9 s

   About 4.2 s go to each 5 ns cycle with an access, and the microsecond of sleep costs
   less than one cycle, so the run's time is the count of accesses: 65 of them.

CI time held to two cores
   The budget is now 100 CPU-minutes with ``.ci/run`` held to two cores (``taskset -c
   0,1``) and 30 minutes of wall time on 8 cores, on this machine an AMD EPYC (``lscpu``:
   family 25, model 1). Attempts of this release, with every row, corner and sample kept:

   1. The interpolating offset search in ``sense_offset`` (above): 9% of that bench.
   2. The start-up wait at a 5 us step limit with break points through the ramp (above):
      about 7.5% of a ``startup`` run's iterations.
   3. A 40 ps step limit, in place of 20 ps, in ``sense_offset``'s write and read run: the
      30 samples at ss, 0 C read a ``sense_margin_spread`` of 54.0 mV against 61.2 mV
      (``signoff sim`` against the run of commit 1aa5471), so it was dropped.
   4. The ``wake`` bench reads two words after the held read instead of fifteen, since the
      ``macro`` bench reads every word back after its wake and no row reads the others,
      and the ``setup`` bench raises its second request at the access after the cancel,
      three cycles fewer. ``signoff sim`` of both gave the same figures (``wake`` at ss,
      0 C: 16.27 ns, 3.284 ns, 0.8346 mA; ``setup`` at ff: no wrong bit, no illegal state).

   With attempts 1 and 2 and the new cases of the ``setup`` bench, a ``.ci/run`` of commit
   1aa5471 on 8 cores took 20 minutes 57 seconds and 121.6 CPU-minutes (it failed
   ``settled_bitlines``, above), and one of commit ba0147a held to two cores took 55 minutes
   57 seconds and 107.5 CPU-minutes (6283 s user, 170 s system), both configurations in
   ``SIGNOFF PASS``; simulations on the other six cores shared the machine for its last
   minutes. With attempt 4, commit d0ec3b4 held to two cores took 57 minutes 0 seconds
   and 110.0 CPU-minutes (6432 s user, 169 s system), again with both configurations in
   ``SIGNOFF PASS``: its ``wake`` bench took 218 s against 436 s, but its five ``macro``
   runs 2240 s against 1940 s, so the spread between runs exceeds what the trims saved. The ``macro`` bench's five runs and ``sense_offset``'s 120 samples
   are half of the total, and each whole-macro run spends about 30 s reading its netlist
   and finding its operating point, so the budget stays open in ``signoff/pending``.

Wake in-rush
------------

The first cut closed its 16 um header at once on a rail clamped 0.6 to 0.7 V below ``vdda``,
and about 1 ns later the precharge closed on 32 bitlines that float near 0.3 V at ss and
sf, 0 C. The ``vdda`` pin then peaked at 1.35 mA at ss, 0 C in the ``wake`` bench, 1.82 mA at
tt, 0 C and 1.52 mA at ff, 85 C. Three rows of the project's own now hold the peak to 1 mA:
``inrush`` on the ``macro`` bench at every corner, ``wake_inrush`` on the ``wake`` bench at
ss, 0 and 85 C, and ``startup_inrush`` on the ``startup`` bench at every corner. The
``macro`` and ``startup`` benches print the ``vdd`` pin's peak beside it.

Budget
   At ss, 0 C a wake takes about 1.3 pC from ``vdda``, 0.7 pC into the rail and 0.6 pC into
   the bitlines, and ``wake_recovery`` wants both back within 3.3 ns of E0, of which the
   sequencer and its buffers take 0.45 ns: 0.5 mA on average if the current is flat. Every
   current that a device sets here rises 1.5 to 1.6 times from ss, 0 C to tt, 0 C, where
   the bitlines still float at 0.7 V, so the current at ss, 0 C can be at most about
   0.6 mA. Both recharges therefore run at a nearly constant, mirrored current, and the
   full-strength devices close only once most of the charge has moved.

Header (``cells/header.sch``)
   A 16 um weak stage and the 16 um strong stage, with the clamp. From the wake until
   ``awake`` the weak stage's gate is held at the level of a diode-connected 0.75 um
   reference pfet fed by a sink, so the rail takes about 0.37 mA at ss, 0 C and 0.6 mA at
   tt, 0 C. A kick of two series nfets, on for one delay stage, brings that gate from
   ``vdda`` to near the reference level at once. ``awake`` rises about 1.5 ns after the wake
   at ss, 0 C and 0.9 ns at tt, 0 C, from four inverters with L = 1.15 um nfets and a slow
   last stage; it then takes both gates to 0 over 0.5 to 0.8 ns. A switch joins the reference
   to the gate only during the wake, so nothing draws current in sleep or in active cycles.
   The header gives ``awake`` to the row decoder.

Precharge (``rd_precharge`` in ``spice/row_decoder.spice``)
   The same scheme on ``pre_b``: a 2.4 um reference pfet and a sink mirror onto the 19.2 um
   of precharge pfets, and a kick of five inverter delays brings ``pre_b`` near the
   reference level. When ``awake`` rises the reference lets go and the sink ramps ``pre_b``
   down, and ``late``, a slow copy of ``awake``, then closes the pull-down stack. In active
   cycles and in sleep the driver is the 2 um nand2 of before, of ``pre_on`` and a level
   that is high in active cycles and low in sleep. ``pre_b`` carries three more drains
   (the 1 um switch, the sink and the kick's off device).

Figures, ``signoff sim`` of the commit that adds this section's circuits (bench, corner,
CPU seconds of the run):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Peak ``vdda``
     - Peak ``vdd``
     - Recovery
     - Wake
   * - ``wake``, ss, 0 C (454 s for both temperatures)
     - 0.853 mA
     - 0.510 mA
     - 3.089 ns
     - 16.26 ns
   * - ``wake``, ss, 85 C
     - 0.343 mA
     - 0.545 mA
     - 3.014 ns
     - 16.25 ns
   * - ``wake``, tt, 27 C (229 s)
     - 0.806 mA
     - 0.829 mA
     - 2.126 ns
     - 15.79 ns
   * - ``wake``, tt, 0 C (239 s)
     - 0.978 mA
     - 0.828 mA
     - 2.028 ns
     - 15.78 ns
   * - ``wake``, ff, 85 C (244 s)
     - 0.801 mA
     - 1.229 mA
     - 1.681 ns
     - 15.57 ns
   * - ``macro``, ff (379 s)
     - 0.754 mA
     - 1.162 mA
     -
     -
   * - ``macro``, tt (381 s)
     - 0.779 mA
     - 0.835 mA
     -
     -
   * - ``startup``, ss (83 s)
     - 0.739 mA
     - 0.869 mA
     -
     -
   * - ``startup``, ff (89 s)
     - 0.718 mA
     - 2.093 mA
     -
     -
   * - ``macro``, ss (390 s)
     - 0.708 mA
     - 0.506 mA
     -
     -
   * - ``macro``, sf (424 s)
     - 0.872 mA
     - 0.541 mA
     -
     -
   * - ``macro``, fs (389 s)
     - 0.536 mA
     - 0.679 mA
     -
     -
   * - ``startup``, tt (93 s)
     - 0.810 mA
     - 1.305 mA
     -
     -
   * - ``startup``, sf (95 s)
     - 0.884 mA
     - 0.993 mA
     -
     -
   * - ``startup``, fs (99 s)
     - 0.536 mA
     - 1.002 mA
     -
     -

The ``macro`` runs met every row, and the ``startup`` runs read no wrong bit and the rail
within 4.27% of its operating point at ss. ``power`` at tt read 0.9664 mW (107 s) against
0.9632 mW. ``hold_snm`` at ss read 394.9 mV at its worst of 30 samples (73 s). The ``sleep``
bench at ff read 8.87% and, with ``vdd`` at 1.88 V, 6.79% (118 s), against 5.07% and 4.27%:
113 nA in sleep against 63 nA, since the weak stage doubles the header's width in sleep and
the rail at ff sits at 1.323 V against 1.267 V.

Halving the step limit to 1 ns in the shortened copy of the ``wake`` deck (below) moved the
peak ``vdda`` current by under 0.0001% at ss, 0 C and tt, 0 C and the rail's and the
bitlines' last crossings of the 50 mV band not at all, as the limit never binds at
``trtol=1``.

The ``startup`` bench reads its peaks from the end of the ramp to the edge that accepts
the first access. Up to the end of the run the window held the first writes, whose access
current reached 2.46 mA on ``vdda`` at ff (0.87 mA at ss), which is not in-rush.

Attempts, each on a shortened copy of the ``wake`` deck that stops 1 ns after E2, run by
``signoff sim`` at ss, 0 C, tt, 0 C and ff (peak ``vdda`` at the three, then the recovery
of the rail and of ``bl`` at ss, 0 C; the copy reads the recovery against each node's
level just before E2, 0.1 to 0.2 ns later than ``scripts/macro_check.py``):

1. First cut: 1.354, 1.816 and 1.571 mA; 1.73 and 2.64 ns.
2. A 4 um weak stage with its gate at 0, the strong stage about 1 ns later, and the
   precharge mirror: 1.424, 1.778 and 1.422 mA. The strong stage met the rail 0.4 V low.
3. The weak stage's gate on ``pre_b``'s reference: 0.988, 1.455 and 0.939 mA, recovery
   4.1 ns. At a gate drive just above threshold a 16 um stage with 0.6 V across it carried
   0.1 mA where the bitlines' 0.6 um pfets carried their share, so the header got a
   reference of its own.
4. Its own reference and kick: 1.07, 1.27 and 0.98 mA. Phase one held 0.4 to 0.6 mA at ss,
   0 C, but the strong stage and the full pull-down of ``pre_b`` at 2.4 ns met 0.25 V of
   rail and 0.5 V of bitline. A slow ``awake`` (L = 2 um) removed the step but came after
   3.3 ns.
5. Sinks whose gates sit at two stacked nfet thresholds, to cut the current's rise from
   ss to tt: the ratio stayed at 1.6 in the macro, since the sinks run with little voltage
   across them. Dropped.
6. The weak stage switched off at ``awake`` left a gap in the rail's current; its gate now
   goes to 0 instead. With soft gates on both stages: 0.936, 1.009 and 0.78 mA; 3.04 and
   3.33 ns.
7. ``pre_b`` ramped down by the sink before ``late`` closes the stack: 0.61, 0.945 and
   0.78 mA, recovery 3.62 ns; ``awake`` earlier and a 0.5 um sink: 0.843, 0.960 and
   0.814 mA; 2.92 and 3.22 ns.
8. The sink and the kick below the stack's first nfet, to keep their drains off ``pre_b``:
   1.008, 1.131 and 0.825 mA. Dropped.
9. With the kick's on device on ``pre_b`` and a 2 um switch, ``power`` at tt read 0.9827 mW
   (106 s); with the off device on ``pre_b`` and a 1 um switch 0.9706 mW, and with a 1.5 um
   kick 0.9664 mW and 0.853, 0.978 and 0.801 mA, the circuit above. The same copy read
   0.343 mA at ss, 85 C, 0.806 mA at tt, 0.944 mA at sf and 0.581 mA at fs, against
   0.776, 1.189, 1.377 and 1.206 mA for the first cut.

Leakage with ``vdd`` below ``vdda``
   The first version of the header made its ``vdda`` level of the wake from ``sleep``, and its
   start gate ran on ``vdda`` with ``sleep`` and ``awake`` as inputs. In sleep both had a pfet
   with its gate at ``vdd``, 0.1 V below its source, and the ``sleep`` bench at ff read
   10.26% and 14.09% with ``vdd`` at 1.88 V (114 s). The ``vdda`` level now comes from
   ``sb`` in two stages, each with its input low or at ``vdda`` in sleep, and the start
   gate, which drives nfets only, runs on ``vdd``: 8.86% and 6.79% (126 s).

Active power over every address sequence
----------------------------------------

The power budget names no addresses, so it holds for every address sequence of
alternating reads and writes. The ``power`` bench runs two traffics in one transient,
each after cycle pairs that set its words and ``dout``: words 0 and 1 read in turn with
word 2 written between them (row ``power``), and words 0, 15 and 5 in turn, each written
with the complement of what it holds and read back with ``din`` complemented in the read
cycle (row ``power_busy``). Inputs leave the host at the falling edge before the edge
that takes them. Each window holds six cycle pairs in which every write flips its word and
every read toggles every ``dout`` bit, and ends at an edge whose inputs the traffic's next
pair has launched.

The windows' averages move with ngspice's time-step control more than with the step
limit. Hand runs of the deck at tt, on the circuit before the cut keeper below:

.. list-table::
   :header-rows: 1

   * - Settings
     - ``power``
     - ``power_busy``
   * - default ``trtol`` of 7, step limit 2 ns or 1 ns
     - 1.0066 mW
     - 1.0080 mW
   * - the same, 0.1 ns
     - 1.0074 mW
     - 1.0084 mW
   * - the same, 0.05 ns
     - 1.0019 mW
     - 1.0020 mW
   * - ``trtol=1``, 2 ns
     - 0.9985 mW
     - 1.0004 mW
   * - ``trtol=1``, 0.1 ns
     - 0.9991 mW
     - 1.0002 mW
   * - ``trtol=1``, 0.05 ns
     - 1.0003 mW
     - 1.0003 mW
   * - ``reltol=1e-4``, ``trtol=1``, 2 ns
     - 0.9987 mW
     - 0.9987 mW

The bench integrates at ``trtol=1`` with a 0.1 ns step limit, where halving the limit
moved the figures by 0.12% at most. Both traffics then drew 1.000 mW within 0.15%, so
the macro met its budget with no margin for any address sequence.

Cut keeper
   A hand run of the same deck with each block's supply pins on a 0 V source of its own
   (``trtol=1``, 0.1 ns) put 247 uW in the columns' precharge, 206 uW in the columns on
   ``vdd``, 70 uW in the 16 ``din`` latches and 374 uW in the decoder and control. The
   largest share there, 51 uW, was the bitline pass cut. ``cut`` carries the gates of the
   32 pass pfets with their wire, about 90 fF, and it swung twice a cycle pair: with
   ``sae`` in the read, and through the write, which needs its sense nodes off the driven
   bitline. A keeper, a NAND3 of ``cut``, ``pre_b`` and ``iso_b``, now holds the cut from a
   read's ``sae`` until the precharge is back on, and the latched write access holds it
   from there, so a write that follows a read costs no swing of its own. A read still
   finds the cut low, since nothing holds it once the precharge is on and the next access
   is a read. The keeper is off while ``iso`` is high, so at wake the cut falls with
   ``sleep`` as before. Its NAND4 keeps the input order of the one it replaced: with
   ``sleep_b`` on a 3 um pull-up and the write access on a 0.42 um one, ``wake_recovery`` at
   ss, 0 C read 3.288 ns against 3.251 ns with the order kept.

   The same hand run with the keeper put the cut at 28 uW and the whole macro at 0.9715 mW,
   0.657 mW from ``vdd`` and 0.315 mW from ``vdda``; the columns' precharge fell by 6 uW as
   well, since the sense node that a read leaves at 0 V is restored once a pair. ``signoff
   sim`` at tt read 0.9715 mW for both traffics. Beside it, ``signoff sim`` read at ss,
   0 and 85 C: ``read`` 1.4721 and 1.4715 ns, ``wake`` 16.27 ns, ``wake_recovery`` 3.251
   and 3.239 ns, ``wake_inrush`` 0.837 mA; ``sense_offset`` with 30 samples a smallest
   ``sense_margin`` of 133.1 mV and a ``sense_margin_spread`` of 60.7 mV at 0 C (135.0 and
   61.2 mV before) and 225.6 and 137.7 mV at sf, 0 C; no wrong bit in ``setup`` and
   ``hold``, and every row of ``macro`` at all five corners. The ``wake`` bench at ff,
   1.98 V, 0 C still peaks at 1.218 mA (``signoff/pending``).

Crossings
---------

``make crossings`` ran once, outside CI, on commit 39aff02, every block's shortest bench
without mismatch at four corners beside the specification's: ss at 1.98 V, 0 C
(``ss_hv_cold``), ff at 1.62 V, 85 C (``ff_lv_hot``), ss at 1.62 V, 0 C with low resistance
and capacitance (``ss_low_rc``), and ff at 1.98 V, 85 C with high (``ff_high_rc``). The
resistance and capacitance corners move only the kit's resistor and capacitor models,
which the macro does not use; the extracted wire is the same at every corner, so
``ss_low_rc`` repeats ss and ``ff_high_rc`` repeats ff. The ``read`` bench ran at 0 and
85 C at each corner, the ``sleep`` bench also with ``vdd`` at 1.88 V, which is 0.1 V below
``vdda`` only at the 1.98 V corners.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ss_hv_cold
     - ff_lv_hot
     - ss_low_rc
     - ff_high_rc
   * - ``read_snm``, SNM (at least 90 mV)
     - 508.2 mV
     - 370.6 mV
     - 437.2 mV
     - 408.2 mV
   * - ``hold_snm``, SNM at the settled rail (at least 80 mV)
     - 534.3 mV at 1.325 V
     - 393.5 mV at 0.953 V
     - 428.3 mV at 1.020 V
     - 519.6 mV at 1.267 V
   * - ``write_margin``, trip (at least 300 mV)
     - 666.6 mV
     - 568.7 mV
     - 476.6 mV
     - 755.7 mV
   * - ``sense_offset``, margin (at least 50 mV), wrong reads
     - 317.0 mV, 0
     - 337.6 mV, 0
     - 195.3 mV, 0
     - 407.7 mV, 0
   * - ``hold``, wrong bits (0)
     - 0
     - 0
     - 0
     - 0
   * - ``read``, access at 0 and 85 C (at most 3.5 ns)
     - 1.177, 1.236 ns
     - 1.243, 1.239 ns
     - 1.802, 1.764 ns
     - 0.865, 0.912 ns
   * - ``sleep``, ratio (at most 40%)
     - 30.8%
     - 5.63%
     - 41.8% (missed)
     - 5.07%
   * - ``sleep`` with ``vdd`` at 1.88 V, ratio (at most 40%)
     - 26.9%
     - 1.19%
     - 45.0% (missed)
     - 4.27%

The one miss is the sleep ratio at ss, 1.62 V, 0 C: 1.10 nA in sleep against 2.64 nA in
hold, where the clamp drops only 0.60 V and the cold cells' leakage hardly falls with the
rail. The ratio is specified at ff, 85 C, where the same currents are 50 to 500 times
larger. Lowering the rail further with a longer clamp would cut into the hold SNM at this
corner and slow the start-up rail, so the case is listed in ``signoff/pending`` rather
than mended. The ``hold_snm`` bench was run again after its generator took the 0.6 um
precharge pfets, with the same figures.
