Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second reading
of the plan added one case (DR8). Each finding below was worked by hand through the plan, and the
plan was changed to fix it. The last column names the test or run that covers the finding and its
state in this tree. Each figure names the run that made it.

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
     - Closed. The loop and noise benches print OUT, IN and SUM at the operating point, and the
       project rows op_reset, op_integrate, op_cds, op_noise and op_noise_cds fail when an output
       is more than 50 mV from its reference level. All are met at every corner.
   * - DR2
     - 0.8 pC at CF = 0.5 pF and x1 trips past count 1023. A trip at 1022 or 1023 is captured after
       the counter wraps, and a charge of the wrong sign reads like saturation.
     - serious
     - The coded range ends near 0.77 pC at CF = 0.5 pF and x1. No trip by the 1024th strobe gives
       1023 with OVR, a trip at the first strobe gives 0 with UNR, the synchroniser latency is
       removed and the count stops at 1023.
     - The Icarus range-end test of the control logic, run by ``make test``: trips at strobes 1,
       2, 103, 1022, 1023 and 1024, already tripped and never tripped, and lines that start with
       COMP still high from the line before, with the comparator answering 3 or 18 ns after each
       strobe. On transistors, the range bench converts a 0.78 pC line and a -30 fC line at tt
       (rows range_over_code, range_over_flag, range_under_code, range_under_flag and
       range_stray_flags). On the extracted integrator the CI run on commit 75261ef read 1021
       without OVR for 0.78 pC, because the layout's charge gain was 0.5 % lower. With CF0 drawn
       1 % under the bank units, the range bench at tt read 1023 with OVR and 0 with UNR
       (``signoff sim`` on the tree of commit b4ecf55), and the CI run of commit b04a9c1 met all
       five range rows and the bright line (103 codes). The self-checking logic bench around the model checks
       both range ends, and a line that starts with COMP still high, on the clock-gated control.
   * - DR3
     - Noise at ss, 85 C with bcs passives. With 7 nV/rtHz at 27 C the sum is about 2750 e-.
     - serious
     - Ctot counts the canceller array and the OTA input. The integrator OTA is sized for
       6.5 nV/rtHz or less at ss and 85 C.
     - Closed. The noise bench prints the OTA's white noise, and the project row ota_noise holds
       it to 6.5 nV/rtHz at ss_hot. The crossing x_ss_bcs_hot (ss, 85 C, bcs passives, 3.0 V)
       gave 2086 e- rms and 5.84 nV/rtHz with the integrator extracted (``make crossings``, recorded in
       Crossing corners, Results).
   * - DR4
     - Gate-off edge at ss_hot, dark line, x8. A fast canceller edge drives OUT about 0.8 V down and
       clips it, and S2 leaves too little settling.
     - serious
     - The canceller drive slews over about 1 us. S2 is 350 counts and the conversion starts 350
       counts after the gate falls.
     - Closed. The feedthrough bench prints the lowest and highest OUT around both gate edges
       of a dark and a 0.08 pC line (out_min_v, out_max_v), and the reset-loop bench sweeps OUT
       with IN held at VREF_INT and prints where the OTA's gain falls 20 dB below its peak
       (swing_low_v, swing_high_v). The project rows out_swing_low, out_swing_high,
       ota_swing_low and ota_swing_high hold OUT inside 0.65 to 2.5 V and the OTA's gain over
       that band at every corner, and dark_x8_swing holds the held CDS output of a dark line at
       x8 inside its swing.
   * - DR5
     - CI time with about 40 whole-chain lines is about twice the 30-minute aim.
     - serious
     - Whole-chain runs stop once VALID is asserted, only STROBE crosses into the analog, gain drift
       uses block benches and planted faults aim at block benches.
     - The conversion and range benches stop 10 ns after the last VALID. CI prints its wall time,
       and the README records it with the longest bench. Open: with the model bench's transistor
       conversion at four corners added, the channel's sign-off took 3950 s in the CI run of
       commit b04a9c1, set by the range bench at tt (about 50 minutes, started 20 minutes in).
       The model bench itself stays inside its 60 minutes at ss_cold.
   * - DR6
     - The conversion error budget adds to 5.4 %, and 60 to 80 fF on the ramp node raises the code
       by up to 2 %.
     - minor
     - Cramp is sized net of the ramp-node load, the parasitics across CF are budgeted, and the
       Iramp mirror allowance is 1.5 %.
     - Closed. The ramp INL bench prints its slope against IBIAS/(32 Cramp) (slope_err_pct)
       and the mirror error, with Cramp sized at 3.94 pF of MIM net of about 60 fF on the ramp
       node. The conversion rows at every corner and in mismatch cover the sum.
   * - DR7
     - A latch that resets every half count leaves COMP valid for a few nanoseconds only, and the
       synchroniser can sample its reset level.
     - minor
     - The comparator holds each decision in an SR latch for a whole count.
     - The conversion bench (a captured trip in both lines) and the comparator's block bench,
       whose project row comparator_delay holds the strobe-to-COMP delay under one count at
       every corner, because the logic reads COMP one count after each strobe.
   * - DR8
     - A full-scale line followed by 0.08 pC at the slow corner. OUT and the LPF start the second
       line near 2.3 V, the integrator's output resistance with the line attached adds to the LPF
       resistor after reset, and about 7 codes are still decaying when the CDS samples.
     - serious
     - The reset phase is 300 counts instead of 100, and the later phases moved by 200 counts.
       After 6 us of reset and 4 us of S1 the residue is well under 1 LSB at the slow corner.
     - Closed. The range bench converts 0.08 pC directly after a 0.78 pC line (row bright_line,
       at tt, in CI). The same bench was run outside CI at both slow corners, in a trial
       configuration that allowed it 170 minutes (``signoff sim`` of the range bench with
       ``--corner ss_hot`` and ``--corner ss_cold``), on the schematics before the integrator was
       drawn. Both read a net code of 102 for the bright line, 1023 with OVR for 0.78 pC, 0 with
       UNR for -30 fC and no stray flag. They took 52 and 92 minutes while other simulations
       shared the machine, too long for CI.

Two watch items showed no fault but needed a run. The reset-loop phase margin at the fast cold
crossing (ff, wcs passives, -20 C, 3.6 V) is 69.6 degrees on the extracted integrator, and
ls_up from 1.08 V into 3.6 V falls in 2.83 ns at most over the crossings, against 5 ns. Both come
from ``make crossings`` and are recorded in Crossing corners.

A reading of the landed design
------------------------------

The landed channel (schematics, layout script, benches, model, logic and documents) was read again
as a design review, without simulation, and a review of the comparator change followed. The figures
below come from ``signoff sim signoff/bulroic.toml BENCH --corner CORNER`` on the schematics of the
tree that closed each finding, with the integrator extracted, unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - The comparator's NMOS and PMOS input pairs hand over inside the conversion range, so
       mismatch moves the trip level by several LSB between the halves of the range, and the
       comparator bench had no mismatch.
     - serious
     - VCDS and a rising ramp are coupled through two equal arrays of eight 55 fF MIM units onto
       one node, and an auto-zeroed preamp with one input pair decides at the level stored in AZ.
       The hold latch is cleared by the control's CLR phase.
     - The comparator bench converts five VCDS levels from 0.65 to 2.2 V, each after its own
       auto-zero, and fits the ramp level at the trip. Row comparator_line holds the departure
       from that line to 0.78 mV in each of eight mismatch samples (0.013 to 0.058 mV at tt), and
       the model's comparator takes its offset and slope from the same bench.
   * - DR10
     - A full-scale line then 0.08 pC at the slow corners on the drawn integrator, where only the
       whole-chain case at tt was run.
     - serious
     - A front-end bench (extracted integrator, LPF and CDS) reads 0.08 pC after a 0.78 pC line
       and after a dark line.
     - Row bright_line_residue holds the difference to 1 LSB at every corner: 0.019, 0.134,
       0.085 and 0.002 LSB at tt, ss_hot, ss_cold and ff_cold. The same deck with the reset phase
       of the first cut (RST to count 100) read 7.4 LSB at ss_hot, as DR8 predicted.
   * - DR11
     - The model's canceller was read from a TRIM 0 line, which clips the OTA, so its step read
       14.9 fC per code against the array's 19.3 fC.
     - serious
     - The model bench reads dark lines at trim codes 12 to 20 at CF = 4 pF, where OUT stays
       inside 0.65 to 2.5 V, fits a line, and stops when a run leaves that band.
     - The model bench's tests (band check in both directions, known step). A run of those
       decks alone gave 19.99 fC per code at tt against 19.95 fC per code from the feedthrough
       bench's residuals at codes 12 to 16.
   * - DR12
     - No planted fault moved a figure of the model, so a model with typed-in values would have
       passed.
     - serious
     - Row model_net_75 holds the model's dark-subtracted 75 % conversion to 768 codes within
       5 % at tt, and a slip in the ramp's bias (one of the four sink units of IBRAMP drawn at
       half its width, so the ramp runs about 13 % slower) is planted against it and
       against the conversion-gain row. The shorted CDS unit of the first cut could no longer
       reach the simulations once the CDS stage was drawn.
     - The faults ramp_bias_on_model, which reruns the model bench at tt, and ramp_bias_on_gain.
       Both were caught in the CI run of commit 1dc8bfe, where model_net_75 read 776 codes at tt
       without the fault (892 under it in a ``signoff sim`` of a patched copy).
   * - DR13
     - Two conversion mismatch samples stopped on "timestep too small" at the comparator's idle
       clear.
     - serious
     - The idle timer is gone and the control clears the hold latch with CLR. The decks start
       from an operating point with every reset phase high, because d_cosim holds its outputs at
       zero there and the harness now inverts the phases that are high in reset, and the logic's
       clock runs inside the cosim at a 10 ns tick with a 10 ns output delay (Design failures,
       sections Operating point at ff_cold and Cosim tick).
     - conversion_mismatch and the conversion at ff_cold. The CI run of commit 1dc8bfe read net
       106, 105, 103 and 104 in the four samples and 104 to 105 at the four corners, with the four
       drawn blocks extracted.
   * - DR14
     - out_swing_high judged only on small lines, ota_noise read through the gain from VREF_INT,
       the canceller's switched plates over part of the input pair, the bias bench loading 8 of
       the ramp's 32 input units, and CI over its time.
     - minor
     - The feedthrough bench adds a 0.78 pC line, the OTA noise is read with every CF bank on,
       the bias bench loads all 32 units, and the canceller and its drive capacitor lie over the
       resistor chain and the bias row, with the input pair under the VSS-plated capacitors and a
       VSS metal3 band over the pair where their pins cross. CI runs the over-range lines, the
       channel and the drawn blocks side by side.
     - Row out_swing_high (2.30 V at tt, 2.475 V at ff_cold against 2.5 V), row ota_noise (5.70
       nV/rtHz at ss_hot, 6.13 before), the bias rows, signoff/integrator.toml on the moved
       layout (DRC and LVS clean, pm_reset 69.2 to 75.2 deg), the extracted coupling of each trim
       bit (about 0.06 fF into IN and 0.12 fF into VREF beyond its own plate), and the README's CI
       time, which is still past its bound (69 minutes in the CI run of commit 39bfe1c).
   * - DR15
     - A row on the raw spread of the trip level would fail on the Ca/Cb ratio, which is only a
       gain term.
     - serious
     - The row holds the departure from a best-fit line, and the fitted slope is a gain term of
       its own (0.3 % in the conversion budget).
     - Row comparator_slope holds the slope to 0.997 to 1.003 in each of eight samples (0.99966
       to 1.00119 at tt).
   * - DR16
     - At 3.3 us and the slow corner a full-scale line leaves 6 to 12 LSB of residue when S1 scales
       with the setting and RST does not. A 3.3 us line needs more than the 12-bit count, and the
       3.3 us setting gives about 1200 e- rather than 1000 by the plan's own noise table.
     - serious
     - The lpf cell presets its capacitor to VREF_INT while RST is high, S2 scales with the LPF
       setting (350, 570, 1225 and 1445 counts) and the sequencer's count has 13 bits.
     - Row bright_line_residue_3p3 runs the bright-line front-end bench at LPF[1:0] = 11 with that
       setting's S2 at ss_hot and ss_cold (0.0006 and 0.0019 LSB in the CI run of commit 1dc8bfe).
       The logic bench covers every LPF code. Rows noise_lpf and noise_3p3_stretch record the
       noise at each setting (1384 e- at 3.3 us and tt in that run).
   * - DR17
     - CAL with no panel attached sees a feedback factor of 0.16 to 0.24 rather than about 0.01,
       so it misses the integrator's loop-gain error and reads about 1 % high.
     - moderate
     - A calibration line keeps the panel's line on IN with every gate low, and the canceller's
       bottom plates stay down from the gate-on count to the line's end.
     - Row cal_gain holds the calibration gain to that of a signal line of the same charge within
       0.5 % at every corner (-0.094 to -0.078 % in the CI run of commit 1dc8bfe). The same bench
       with the line cut off IN read only 0.09 to 0.13 % higher than with it (``signoff sim`` runs
       outside CI), so the drawn integrator's loop-gain error is far below the 1 % of the finding.
       Row cal_line_net converts one calibration line through the whole chain at tt (net 136
       codes in that run).
