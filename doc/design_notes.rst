Design notes
============

Failures met while bringing up the first cut, each with its cause and fix, and the record
of every limit that needed more than one attempt. A figure names the run that made it: a
``signoff sim`` of one bench at one corner while designing, or one of these whole runs:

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
     - ``.ci/run`` of commit 11cd41e, whose figures the README gives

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
   circuit, which the sequencer's bridges are. The benches set ``xtrtol=7``, the analog
   default that the leaf cells were sized with. No run compared the macro's figures at the
   two tolerances, so the effect of this setting is not known.
