Design notes
============

Failures met while bringing up the first cut, each with its cause and fix, and the record
of every limit that needed more than one attempt. A figure names the run that made it: a
``signoff sim`` of one bench at one corner while designing, or the CI run of ``make test``.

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

The window is wide at both ends. The ratio is far below 40% because the cell pull-ups are
reverse-biased from the n-well on ``vdda`` and the clamp drops 0.75 V, and the hold SNM at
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
   0.78 V. ``option itl1=400`` lets the direct Newton iteration converge from the
   nodesets (``vvdd`` 1.206 V and the checkerboard held at tt, 27 C).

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

Settled start residual
   The first ``macro`` runs at tt, 0 C, 27 C and 85 C passed the function, retention and
   wake checks, but the residual of the 33 pulls at release was 203% to 419% of the
   ``vdda`` current, so retention and wake were void. At tt the ``vdda`` current in sleep is
   only about 2 nA, and the pulls on the bitlines carried the difference between the
   operating point and the state at sleep entry: the floating sense latches and the write
   drivers' data inputs, which still held the last word written. The bench now returns
   ``din`` to its level at the operating point before sleep, and the sense latch is held
   as above.
