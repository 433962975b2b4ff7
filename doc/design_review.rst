Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
was worked by hand through the plan, and the plan was changed to fix it. The last column names the
test or run that covers the finding and its state in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Loop and noise benches with the reset switch or S1 open. IN and the CDS summing node have
       no DC path, so OUT rails and Tian's probe and .noise read nothing useful.
     - serious
     - A noiseless 1 GH inductor, in the bench only, bridges each open feedback switch. The cds
       cell has a SUM port for it. .ac and .noise start at 100 Hz and the loop gain is read at 1 kHz.
     - The loop and noise benches print OUT, IN and SUM at the operating point. The project rows
       op_reset, op_integrate, op_cds and op_noise fail when OUT is more than 50 mV from its
       reference level.
   * - DR2
     - 0.8 pC at CF = 0.5 pF and x1 trips past count 1023. A trip at 1022 or 1023 is captured after
       the counter wraps, and a charge of the wrong sign reads like saturation.
     - serious
     - The coded range ends near 0.77 pC at CF = 0.5 pF and x1. No trip by the 1024th strobe gives
       1023 with OVR, a trip at the first strobe gives 0 with UNR, the synchroniser latency is
       removed and the count stops at 1023.
     - The Icarus range-end test of the control logic (trips at strobes 1, 2, 103, 1022, 1023 and
       1024, already tripped, never tripped), run by ``make test``. The transistor runs of a 0.78 pC
       and a -30 fC line are not made yet and stand in signoff/pending.
   * - DR3
     - Noise at ss, 85 C with bcs passives. With 7 nV/rtHz at 27 C the sum is about 2750 e-.
     - serious
     - Ctot counts the canceller array and the OTA input. The integrator OTA is sized for
       6.5 nV/rtHz or less at ss and 85 C.
     - Open. The noise bench at tt and ss_hot prints the figure. The crossing run at ss, 85 C with
       bcs passives belongs to the corners work and is not made yet.
   * - DR4
     - Gate-off edge at ss_hot, dark line, x8. A fast canceller edge drives OUT about 0.8 V down and
       clips it, and S2 leaves too little settling.
     - serious
     - The canceller drive slews over about 1 us. S2 is 1100 to 1450 counts and the conversion
       starts at 1450.
     - Open. The feedthrough bench prints the lowest and highest OUT around both gate edges. The
       row that holds OUT inside its swing and the x8 dark line at ss_hot belong to the corners work.
   * - DR5
     - CI time with about 40 whole-chain lines is about twice the 30-minute aim.
     - serious
     - Whole-chain runs stop once VALID is asserted, only STROBE crosses into the analog, gain drift
       uses block benches and planted faults aim at block benches.
     - The conversion bench stops a few nanoseconds after the second VALID. CI prints its wall time,
       and the README records it with the longest bench.
   * - DR6
     - The conversion error budget adds to 5.4 %, and 60 to 80 fF on the ramp node raises the code
       by up to 2 %.
     - minor
     - Cramp is sized net of the ramp-node load, the parasitics across CF are budgeted, and the
       Iramp mirror allowance is 1.5 %.
     - Open. The conversion rows, and the ramp INL bench, which prints its slope against
       IBIAS/(32 Cramp). Closed with the corners work.
   * - DR7
     - A latch that resets every half count leaves COMP valid for a few nanoseconds only, and the
       synchroniser can sample its reset level.
     - minor
     - The comparator holds each decision in an SR latch for a whole count.
     - The conversion bench (a captured trip in both lines) and the comparator's block bench.

Two watch items showed no fault but need a run: the reset-loop phase margin at ff_cold on the
extracted layout, and ls_up from 1.08 V into 3.6 V at ss and ff. Both belong to the crossing runs,
which are not made yet.
