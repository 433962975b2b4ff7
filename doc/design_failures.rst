Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and the fix that
closed it. Every figure comes from a schematic simulation, and each entry names the bench and
corner that gave it. A trial configuration is one that included the project's limits and added
a bench or a crossing for that run only.

Whole-chain transient too slow
------------------------------

The first whole-chain conversion deck ran ``tran 2n`` and had not finished one line after
14 minutes at tt (``signoff sim`` of the conversion bench in a trial configuration). ngspice bounds its largest step by the print step, so the 2 ns step held the
solver at about 500 points per microsecond even while nothing moved. The decks now use a 20 ns
print step. The count clock still sets a point at each of its edges, which bounds the step near
10 ns.

Pixel preset lost at the operating point
----------------------------------------

The panel model held each pixel at its preset through a 1 POhm resistor. That conductance is
below the solver's pivot threshold, so in the whole-chain deck, whose logic starts unknown, the
operating point fell back to gmin stepping and left the pixels near 0 V instead of their preset.
The preset is now a conductance of 1 uS that acts only during the first 100 ns, before any line
starts, so the operating point is well conditioned and no charge leaks during a line.

Whole-chain operating point with every switch open
--------------------------------------------------

d_cosim in ngspice 45 gives the logic's outputs only from the first time step, so at the
operating point every switch driven by the logic was open. The integrator input, the CDS summing
node and the CDS input plate had no DC path, and the operating point failed after gmin and source
stepping. The harness now sets these three nodes to their reset levels with ``.ic``, which holds
them only while the operating point is found. The logic closes the reset switches on its first
clock edge.

Co-simulation time reversal
---------------------------

The first whole-chain run that got through both lines converted correctly (net code 100 at tt,
``signoff sim`` of the conversion bench in a trial configuration)
but its log held nine "time reversal in Icarus Shim VPI" errors during the second conversion,
which void the run. ngspice had rejected a step after the logic had been advanced by up to
0.35 ns past the new analog time. The logic's time precision was 1 ps, so any step back counted.
The RTL now runs with a time precision of 1 ns, which is far finer than the 20 ns count and holds
the steps back within one tick, and the same deck ran with no such error and the same codes.

CDS phase margin at fast and hot
--------------------------------

With S1 closed at x8 the CDS loop had 60.4 degrees at ff MOS, 85 C and 3.0 V with bcs passives
(loop_cds bench in a trial configuration, ``--corner ff_cold --at temp=85 --at vdd=3.0``).
The nulling resistor put its zero on the second pole and gave too little lead. The resistor was
lengthened from 8 to 12 um (about 6.4 kOhm), which gives 70 degrees there and 75 degrees or more
at the four corners (``signoff sim signoff/bulroic.toml loop_cds`` at each corner).

Block benches that wrote to an ngspice variable
-----------------------------------------------

The CDS loop and ramp INL benches wrote their data under ``$SIGNOFF_DIR`` inside the control
section, where it is no ngspice variable, so neither ran. They now write into the run folder,
which is the deck's working directory.

Comparator clear drew a crowbar current
---------------------------------------

The comparator's idle clear is timed by a slowly charged node, which fed the reset gate of the
SR latch directly. Its slow edge held both devices of that gate on and drew up to 60 uA for about
80 ns at tt (comparator bench at tt). The node now passes through a squaring stage before it reaches the latch, which
keeps the crowbar under 1 uA.

Comparator clear released too slowly
------------------------------------

The first squaring stage pulled up through about 0.3 uA, so after an idle period the clear stayed
asserted for tens of nanoseconds past the first strobe. A high decision in the first counts was
then wiped at the precharge, which one mismatch sample showed as a lost decision. The stage now
pulls up through a PMOS gated by the timing node and pulls down through about 0.75 uA taken from
IB, and the comparator bench has a slice whose decision is high from the first strobe.

Bias mirror mismatch
--------------------

With 4 um by 8 um NMOS and 8 um by 4 um PMOS units, 8 mismatch samples at tt gave a sigma of 0.73 %
on the ramp's bias current (bias bench in a trial configuration, ``--samples 8``), so three sigma exceeded the 1.5 % allowance of the Iramp mirror. Longer
units in strong inversion (4 um by 20 um and 8 um by 12 um) give 0.29 %.

Time reversal at the first line of a mismatch sample
----------------------------------------------------

In the first full CI run, mismatch sample 1 of the conversion was voided by a 2.6 ns time
reversal at 0.51 us, just after the first START. Its operating point had converged only through
ngspice's transient fallback, so the circuit was still settling when the line began and a step
was rejected after d_cosim had advanced. The first line now starts at 2 us, after the logic's
reset and the analog settling, and the same sample then ran clean (net codes 99 to 103 over two
samples with ``signoff sim signoff/bulroic.toml conversion --corner tt --samples 2``).

Integrator layout, first DRC run
--------------------------------

The first drawn integrator had six violations in the kit's deck. Four were NBL.b notches between
two NWell taps placed side by side, because the tap spacing rule added a tap ahead of a device wider
than the spacing even at the start of a row, where one already stood. The other two were M4.d,
on Metal4 spines of nets that reach a single track, whose 0.4 um length left them under the
0.144 um2 minimum area. A row now starts with one tap only, and every spine extends 0.3 um past
its end tracks.

Comparator bench counting a start-up pulse as a strobe
------------------------------------------------------

At the crossing x_ff_hot_low the comparator bench reported nine lost decisions, one in every
slice (``make crossings``). The circuit lost none. The bench starts from zero with the supplies
at full value, the shifter's CLK output pulses to 2.26 V in the first 0.3 ns, and the strobe
measure counted that pulse as the first strobe, so at every corner the bench examined a start-up
edge and 18 strobes instead of 19. At x_ff_hot_low OUTL also rises to DVDD at power-up and falls
back by 19 ns, which the hold check read as a lost decision. The strobe edges are now counted
from 150 ns, and the rerun at x_ff_hot_low (``signoff sim crossings/crossings.toml comparator
--corner x_ff_hot_low --samples 0``) gave no lost or wrong decision and a delay of 1.69 ns.

Noise script on the extracted integrator
----------------------------------------

With the integrator drawn, the noise bench's script found no OTA device (``make crossings``, noise
at every crossing). It picked the OTA's devices by their schematic names (xm*), and the
extracted netlist numbers its devices instead. The script now sums every MOS device of the
integrator. The switches and inverters are static while the line integrates and add little, so
the figure moved from 6.08 to 5.84 nV/rtHz at x_ss_bcs_hot with the extracted layout's own
junctions and wiring.

Whole chain slowed by the extracted integrator
----------------------------------------------

With the integrator simulated from Magic's extraction, the two-line conversion bench at tt had
not finished after 17 minutes, against about 7 minutes on the schematic (``signoff sim
signoff/bulroic.toml conversion --corner tt --samples 0``, stopped by hand). Magic writes every
finger of a PCell as a device of its own, so the cell held 366 MOS devices instead of 74, and
every one is a PSP evaluation at every time point. layout/merge_fingers.py now merges the
fingers that share their nets and length into one multi-finger device with summed width and
junctions, and drops the shorted dummy capacitors, keeping every parasitic capacitor. The same
bench then took 10 minutes and read a net code of 102 (dark 32). The rest of the slowdown comes
from the 860 extracted capacitors.
Most of the time per line goes into the PSP model evaluations, about 170 accepted time points
for each comparator strobe. Raising xtrtol, the time-step tolerance of decks with XSPICE
devices, from 7 to 35 cut the two-line conversion bench at tt from 436 to 316 s of CPU on the
schematics, with the same codes and trip times within 0.01 ns (trial configurations of that
bench). A larger maximum step failed with a time step too small at the first strobes, and
reltol 5e-4 failed on the 0.78 pC line, so both stay as they were.

xtrtol 35 at the slow, cold corner
----------------------------------

In the CI run on commit 3a04816 the conversion at ss_cold stopped with a time step too small at
90.6 us, as the second line's ramp began to strobe, on the extracted integrator. Run alone at
ss_cold in trial configurations, xtrtol 7 had not finished after the bench's 30 minutes and
xtrtol 15 read a net code of 102 (dark 36). The whole-chain benches now use xtrtol 15, and the
conversion bench is allowed 60 minutes.

Range end on the extracted integrator
-------------------------------------

In the CI run on commit 75261ef, the first with the integrator simulated from its layout, the
0.78 pC line of the range bench read 1021 without OVR at tt, where the schematic had read 1023
with OVR (CI run on b1970a4). The feedthrough bench at tt gives a charge gain of 1.981 V/pC on
the extracted layout against 1.991 V/pC on the schematic, 0.5 % lower, and 0.5 % of the 1.55 V
step of a 0.78 pC line is about 8 mV at VCDS, more than the margin that the schematic left
below the ramp's end at count 1023. The 0.08 pC conversions still read 102 codes. That was the
first recorded attempt.

The second attempt sized CF0 net of both errors. The 0.5 pF fixed unit is drawn 18.11 um square
against 18.2 um for the bank units, 1 % smaller, which takes back the loop-gain error of the line's
1 % feedback factor (about 0.5 %) and the extracted capacitance across CF (about 0.5 %). The other
units keep their size, so the 1, 2 and 4 pF settings are within 0.5 % of nominal. On the extracted
layout at tt the feedthrough bench then gave a charge gain of 2.0005 V/pC and the gain_drift bench
1280.9 codes/pC, and the range bench (`signoff sim signoff/bulroic.toml range --corner tt`) read
1023 with OVR for 0.78 pC, 0 with UNR for -30 fC, no stray flag and a bright-line net of 103 codes.
Both rows left signoff/pending.

Time reversal in d_cosim with the kit's cell models
---------------------------------------------------

With STROBE's gate taken as the kit's sg13g2_lgcp_1, the cosim build compiled the kit's Verilog
cell models with the control, and the whole-chain conversion at tt was voided by 14 "time
reversal in Icarus Shim VPI" errors. The cell models set Icarus's precision to 10 ps, and d_cosim
reports an error whenever SPICE steps back by more than one simulator tick. The cosim build now
takes a copy of the cell models with their timescale set to 1 ns, the precision of the RTL
(build/rtl/cells_1ns.v, made by the Makefile), and names its top module. The conversion at tt then
read dark 32, signal 135 and net 103 with no error.

Control power over its budget
-----------------------------

The first routed control drew 0.205 mW at typical over one line, against its 0.1 mW budget
(flow/logic_flow.py, OpenSTA's report_power with the activity of one line of the routed netlist).
About three quarters of it was 54 flip-flops taking the 50 MHz clock on every cycle, and a fifth the
clock tree. The strobe counter was dropped, since the line counter already counts through the
conversion, and the registers that load rarely (the static configuration, DOUT and the flags, the
synchroniser, the phase registers and the upper count bits) were put behind the kit's clock gates
with enables equal to their load conditions. An Icarus comparison of every output against the
previous control over 2800 lines, with starts during a line and resets anywhere, found no
difference. The control now has 42 flip-flops and 7 clock gates and draws 0.071 mW, and the
whole-chain conversion at tt reads the same codes.

Conversion mismatch samples stopped on a time step
--------------------------------------------------

In the CI run on commit b04a9c1, two of the four mismatch samples of the whole-chain conversion at
tt gave no value. Sample 2 stopped on "timestep too small" at 35.899 us, about 200 ns after the
dark line's last strobe, where the comparator's idle clear resets its SR latch. Sample 4 stopped at
90.031 us, the first strobe of the 0.08 pC line. Samples 1 and 3 read net codes of 104 and 103, and
all four samples had been met in the CI run on commit 75261ef. The only analog change between the
two runs is CF0, 1 % smaller, so the stops follow the simulator's step sequence at the comparator's
regenerative edges rather than a change of function. Three option trials at tt
(`signoff sim` of the conversion bench with a copy of the configuration) did not clear them.
With rshunt=1e12 only sample 2 stopped, at the signal line's first strobe (90.031 us), and samples
1, 3 and 4 read 103, 102 and 101. With maxord=2 both samples stopped as before, and with itl4=50
sample 2 stopped at 35.899 us again. That was the first recorded
attempt.

The second attempt gave the comparator's SR latch and idle-clear nodes (q, qb, ra, sb, tb and clr),
whose edges were set by device capacitance alone, wire-load estimates of 2 fF each. Standalone
reruns of the two stopped decks then ran through, with net codes of 100 (sample 2) and 101
(sample 4). In a whole `signoff run` on the working tree, however, the ff_cold conversion, met
before, stopped on "timestep too small" at 35.887 us, again at the idle clear after the dark line,
so the change was taken back. The stops follow the idle clear's slow timer ramp into a starved
inverter, which hands a fast edge to the SR latch while the analog steps are long. The third
attempt is at that circuit itself rather than its loads.

The third attempt is the comparator that decides at one level: its hold latch is cleared by the
control's CLR phase after the last strobe, and the idle timer, with its slow ramp into a starved
inverter, is gone.

Cosim stalled on a 33-bit output vector
---------------------------------------

With the AZ and CLR phases added, the control's d_cosim output vector grew from 31 to 33 bits, and
every whole-chain deck stalled at the first time step: a conversion at tt and a single line both
ran 50 minutes without leaving t = 0. A deck holding only the control, its clock and its bridges
stalled the same way, and ran 4 us in 0.07 s once one output was dropped to leave 32 bits. The
cosim wrapper now has two output vectors (the eight switch phases and the 25 other outputs), which
d_cosim maps in order onto the same bridge list, and the same deck runs in 0.06 s with every phase
at its count.

Canceller characterised while clipped
-------------------------------------

The model read the canceller from a dark line at TRIM 0, which needs OUT near 0.10 V while the OTA
clips near 0.27 V, so its step read 14.9 fC per code against the array's 19.3 fC. It now reads dark
lines at the chain's trim code and four codes either side at CF = 4 pF, where OUT stays between
0.674 and 0.743 V at every corner, fits a line, and stops when a run leaves 0.65 to 2.5 V. The step
(19.99 fC per code at tt, from a characterisation-only run of those decks) agrees with the
feedthrough bench's residuals within 1 %.

OTA noise read high
-------------------

VREF_INT also drives the idle CF banks' plates, so its gain to VCDS is below the OTA's noise gain,
and the OTA noise referred through it read about 7 % high. The noise bench now reads the OTA noise
with every CF bank on: 5.70 nV/rtHz at ss_hot against 6.13 before (``signoff sim`` of the noise bench
at ss_hot).

Operating point at ff_cold with the auto-zeroed comparator
---------------------------------------------------------

With the new comparator the whole-chain decks' operating point no longer converged at ff_cold,
and the transient fallback stopped on "timestep too small" at t = 0 (``signoff sim`` of the
conversion at ff_cold). At tt the operating point too was found only by the transient fallback,
after gmin and source stepping failed. The cause was d_cosim, which holds every output at zero
at the operating point whatever the bridges' out_undef level, so RST, S1, SIN, RRST, AZ and CLR
were low there and every reset switch was open. The comparator's summing node then had no DC
path, the hold latch was bistable and the integrator input, the CDS summing node and the CDS
input plate were held only by ``.ic``. The cosim wrapper now gives those six phases inverted and
d_inverter models in the harness turn them back, so the operating point has every reset switch
closed, the comparator auto-zeroed and its latch cleared. Dynamic gmin stepping then converged at
ff_cold, the ``.ic`` lines went, and the conversion read net 103 at ff_cold (``signoff sim`` of
the conversion in a trial worktree, no mismatch).

Comparator: kickback, polarity and a slow preamp output
-------------------------------------------------------

The first cut of the auto-zeroed comparator put the StrongARM latch's inputs directly on the
preamp's high-impedance output and on its reference. Each strobe pulled the output down by about
1.8 V and moved the reference by 4 mV, so the comparator decided about 10 mV early. A second stage
with diode loads now sits between the preamp and the latch, and since it inverts, the latch's
input gates were swapped. The preamp output's time constant, near 40 ns, then made the trip depend
on the ramp's recent history (a line residual of 0.86 mV at tt), so the pair's length went from 1 to
0.45 um and the second stage's pair was made smaller. On the bench side, five comparators side by
side drew five mismatch instances and read their differences as nonlinearity (1.27 and 1.31 mV in
two samples), so one comparator now converts the five levels in turn, and a fast ramp segment that
coupled through Ca into the 10 kOhm CDS source was replaced by a three-rate ramp. All from
``signoff sim`` of the comparator bench at tt while the cell was designed.

Ramp: Cramp unit
----------------

With MIM units of 14.33 um the ramp's slope was 0.21 % high at tt against IBIAS/(32 Cramp) with the
comparator's load counted. Units of 14.35 um bring it to -0.05 % (``signoff sim`` of the ramp INL
bench at tt).

Cosim tick and the first line's code
------------------------------------

The 10 ns tick that cleared the time reversals at the first strobes made the first line of every
whole-chain deck read about 7 codes early (dark 29 at tt against 36 with the 1 ns tick, at the same
analog trip time, in the CI run on commit 8b9b509). The waveforms of a dark line showed 30 strobes
between the ramp's release and COMP against 37 at the 1 ns tick. The clock came from a d_osc in
SPICE with its edges on the 10 ns tick grid, and d_cosim hands each input to the logic at the last
whole tick, so where rounding put an edge a hair early, its rise and fall fell in one tick and the
logic lost that cycle. Going back to the 1 ns tick kept the strobes on time but a time reversal of
about 2 ns at the first strobe voided most lines: SPICE takes a long step over the first strobe
after the quiet ramp release and rejects it after d_cosim has advanced. Breakpoints 0.5 ns before
every clock edge did not stop it.

The clock is now made inside the cosim wrapper at the 10 ns tick, which tolerates the 2 ns steps
back, and d_cosim's output delay is one tick (10 ns). With the 1 ns default, an output that the
logic made more than 1 ns behind SPICE's time had to be placed by cutting SPICE's step, which put
strobes up to 4.7 ns late and at ff_cold cut a step down to 2.5e-20 s at the first strobe, where the
run stopped. With the 10 ns delay every output leaves exactly one tick after its event, the strobe
period reads 20.0 to 20.5 ns, and a dark line at tt reads 35. Trial runs with the clock in the
wrapper had no time reversal: a dark line at tt and the conversion at ff_cold (net 103) with the
10 ns delay, and the conversion at ss_cold (net 102) and a -0.8 pC line (0 with UNR) with the 1 ns
delay.

CDS layout: the Miller capacitor over the input pair
----------------------------------------------------

The first placement of the CDS stage put the 30 um Miller capacitor CC 0.8 um over the top of the
input pair's row, because CC was aligned to the top of the transistor rows. CC is now aligned to
the top of the capacitor array and lies over the tail and output rows only. The first summing-node
plate was a full 229 um2 rectangle on TopMetal1 and loaded SUM with 46.8 fF. It was cut to a bar
with branches over a grounded Metal5 shield, which brought SUM to VSS to 41.9 fF (``signoff extract``
of the CDS stage). The array's stock top-plate exit below the array would have crossed the Metal5
tracks under it, so the CDS script drops it and leaves on the left.

Ramp layout: track spacing, track area and the ramp node's route
---------------------------------------------------------------

The first DRC of the ramp found a metal3 square of a port label 0.13 um from the VSS track beside it
(M3.b), because the label stack put a 0.4 um pad on a 0.24 um track. The label pad now puts only a
via on the track, with the metal4 pad above. The RRSTB track, with a single pin, had 0.072 um2 of
metal3 against the 0.144 um2 minimum (M3.d), so every switch track is now at least 0.6 um long.
With the transistor rows aligned to the left, the ramp node's track ran 94 um from the output
cascode beside the bias tracks, and the extraction gave it 22 fF to the bias line and 21 fF to AVDD.
Aligning the rows to the right against the spines brought these to 2.0 and 1.4 fF.

Integrator layout: the canceller over the input pair
----------------------------------------------------

The first drawn integrator put the canceller array over part of the input pair, unevenly between its
halves, so a trim bit's bottom plate coupled 0.3 to 2.5 fF into IN and 0.3 to 2.6 fF into VREF, and
the canceller drive DRV 5.9 fF into IN against 0.46 fF into VREF. The canceller and the bias
capacitor now lie over the resistor chain and the bias row, the pair lies under the VSS-plated
capacitors, and a VSS metal3 band covers the pair where their pins cross it. Swapping only the two
capacitor rows would have put the canceller's tracks over the pair's gate tracks, and ordering the
upper row as CC then CS ran DRV over half of the pair (1.7 fF to IN), so both were dropped. Each trim
bit now couples about 0.06 fF into IN and 0.12 fF into VREF beyond its own plate, and DRV 0.74 and
0.35 fF (``signoff extract`` of the integrator, coupling capacitors read from its netlist).

Comparator layout: wiring load on the preamp and latch nodes
------------------------------------------------------------

The first extracted comparator failed its line and slope rows. At tt the bench counted five window
errors (two at ss_cold), the strobe-to-COMP delay rose from 0.94 to 6.6 ns against the schematic,
the current from 30.6 to 54.2 uA, and OUTL sagged to 1.04 V while held. The wiring ran the
preamp output, the second stage's outputs and the latch nodes on long neighbouring tracks and
spines, which gave the preamp output 29 fF (3 fF estimated) and the latch nodes 75 and 65 fF, with
35 fF between them. The slow preamp output made each first-pass trip land 2.4 counts late, so the
second pass found the trip more than 2 mV lower and rejected it. Spacing the preamp's nets alone
left two window errors, because the latch nodes stayed loaded. Every sensitive net (X, the preamp
and second-stage outputs and the latch's internal nodes) now has a free track on each side and a
spine of its own with an empty one beside it, and its devices sit at the row ends nearest the
spines. The preamp output then carries 10.9 fF and the latch nodes about 20 fF, and the comparator's
own configuration passed at every corner and in eight mismatch samples.

Whole-chain decks with KLU
--------------------------

KLU took about a fifth off a whole-chain line at tt, but with it the operating point of the third
mismatch sample of the conversion failed after gmin and source stepping and the transient
fallback, where ngspice's default solver found it by dynamic gmin stepping (an ``op`` of that
sample's deck with and without the option). The channel's configuration uses the default solver.

Planted ramp-bias fault against the model row
---------------------------------------------

The first planted slip of the ramp bias (one of the four sink units of IBRAMP with its drain on
VSS) was caught by the conversion-gain row but not by model_net_75 in the CI run of commit 57c433e.
It moved every code by a third, so the model's 75 % line passed code 1023 and the model bench
stopped with "the model's 75 % line is out of range", and signoff counts a stop as no catch. The
planted slip is now that sink unit drawn at half its width. In ``signoff sim`` of the model bench at
tt on a patched copy the ramp's slope fell from 1.547 to 1.344 mV a count, the 75 % line read code
931 and model_net_75 read 892 codes (729.6 to 806.4), and gain_drift at tt read 1486 codes/pC
against the conversion-gain row's 1216 to 1344.

Comparator bench window on the drawn comparator
-----------------------------------------------

With the drawn comparator the model bench stopped at ff_cold (a run of the channel's configuration
on commit e289ea0, outside CI), because its comparator run counted a window error. The drawn
comparator's preamp output is slower than the schematic's, so the coarse pass trips 1 to 3 mV late
and the fine pass, which started 3.5 mV short of the coarse trip, found some trips in its first
15 counts and rejected them. The fine pass now starts 6 mV short of the coarse trip, and each line
of the bench lasts 2.9 us instead of 2.46 us so that the slower approach still trips before the
line's clear. Trial runs at tt, ss_hot and ff_cold then had no window error, and the CI run of
commit 57c433e met the comparator's rows in all eight samples and at every corner.

Comparator bench strobe after the fast ramp
-------------------------------------------

The comparator bench now strobes only near the trip, so that a run takes about a third of its
former time. In its first form the gate opened as soon as the ramp's fast part (5 V/us) ended, and
at ff_cold the fine pass of the second line tripped on that first strobe, with the ramp 16 mV short
of the trip and the CDS output lifted by 8 mV (``signoff sim signoff/comparator.toml comparator
--corner ff_cold --samples 0``). The preamp was still recovering from the fast part. The fast part
ended 18.5 mV short of the coarse trip there, the same margin as in the fine pass that started
3.5 mV short in the entry above, and the coarse trip lay only 0.5 to 1.2 mV above the fine trip at
tt, ff_cold and ss_cold with the bench of commit 57c433e. The gate now opens 9 mV past the end of
the fast part, and the fine pass again starts 3.5 mV short of the coarse trip.

LPF time constants outside 10 % at the process corners
------------------------------------------------------

The LPF's time constant is an rppd resistance times the cap_cmim capacitance of its own 1 pF and
the CDS input's 2 pF, and the kit moves both the same way at its wcs and bcs corners (rppd 234,
260 and 286 ohm per square, MIM about 10 %). A fixed RC therefore spans -20 to +22 %. Before the
trim the four settings read 0.812, 1.300, 2.801 and 3.281 us at tt, but 0.995, 1.590, 3.418 and
4.004 us at ss_hot and 0.653, 1.047, 2.261 and 2.647 us at ff_cold (``signoff sim`` of the lpf_tau
bench at each corner and code, commit bc7cb46, outside CI), outside every 10 % window.

The fix is a resistor trim that is set once per part at test. Each of the three strings of the cell
is cut in twelve parts of its nominal value. Eight are fixed, and LPFT2, LPFT1 and LPFT0 each
switch in a segment of four, two and one parts, so LPFT[2:0] selects 8 to 15 parts (-33 to +25 % in
steps of 8.3 %). Every string scales alike, so one code serves all four settings, and code 100 is
nominal at tt. The trim switches are sized as those of the setting select (4/0.45 um and 8/0.4 um,
1.5 kOhm or less over the 0.65 to 2.5 V swing at ss_hot), against a part of about 21.5 kOhm in the
0.8 us string. The lpf_tau bench sets the code as a test would. It reads the 0.8 us setting at code
100, takes the code nearest 0.8 us from that ratio, runs the neighbouring codes until the nearest
code has both neighbours run (six runs at most), and then reads the asked setting at that code.

.. list-table:: LPF time constants at the chosen code (us)
   :header-rows: 1

   * - Corner
     - 00 at LPFT 100
     - LPFT code
     - 00
     - 01
     - 10
     - 11
   * - tt
     - 0.800
     - 100
     - 0.800
     - 1.300
     - 2.800
     - 3.292
   * - ss_hot
     - 0.982
     - 010
     - 0.819
     - 1.328
     - 2.840
     - 3.342
   * - ss_cold
     - 0.959
     - 010
     - 0.800
     - 1.298
     - 2.779
     - 3.271
   * - ff_cold
     - 0.644
     - 111
     - 0.790
     - 1.284
     - 2.752
     - 3.237

The figures come from ``signoff sim signoff/bulroic.toml lpf_tau --corner X --at lpf_code=N -j 1
--samples 0`` at every corner and code, commit c340f9b, outside CI. Every setting lies within 2.4 %
of its value. Note that ff_cold takes the highest code, so a part beyond the kit's bcs corner
cannot be trimmed further. At code 100 and tt the bright_line, inl_cds and noise benches read as
before the trim (``signoff sim`` of each at tt, commit c340f9b against commit f4ac977). The
residue was 0 against 0.007 LSB, the INL 0.0025 % FS in both, and the noise 1741.5 against
1739.7 e-.

A control vector named after a node
-----------------------------------

The first trim search in the lpf_tau bench named its code step ``step``, which is also the name of
the bench's input node. After the first transient that name read the node's waveform, so the first
guess was wrong and the search reached the nearest code only by walking through its neighbours. In
the bench's own test with an ideal RC at 0.8 times its nominal value, it took five runs instead of
three to reach code 111. The step is now ``part``, and no vector of the bench's control shares a
name with a node.

A deck parameter named after a cell
-----------------------------------

The tau bench first took its setting as ``.param lpf``, and every run stopped with "Cannot compute
substitute", because ngspice's expression parser fails on a parameter that has the name of a
subcircuit in the deck. The setting is now ``lpf_code``.

Reset-loop bench with the LPF preset closed
-------------------------------------------

With the LPF preset driven by RST, as in the channel, the reset-loop bench at tt read an OTA gain
of 55.4 dB instead of 101.4 dB and an output swing of 0.30 to 3.09 V instead of 0.56 to 2.91 V,
while the phase margin moved only from 75.2 to 74.9 degrees. The closed preset loads OUT with the
267 kOhm resistor to VREF_INT, and the bench's swing sweep reads that load as lost OTA gain. The
bench now leaves the preset open, so its swing figures still describe the OTA as it integrates.

CI past its 60 minutes
----------------------

The CI run of commit 57c433e took 78 minutes against the bound of 60. Its runs summed to about
470 minutes of one core, and three kinds of run held most of it. The two over-range lines took 50
and 43 minutes, the twelve comparator runs about 9.5 minutes each, and the model bench 18 to 26
minutes at each corner, of which 9 went to its comparator slice and 7 to its whole-chain
conversion. A whole-chain line costs in proportion to its strobes, about 3 s of one core each at
tt, since ngspice took about 120 accepted time points a strobe at steps of 10 to 130 ps: the kit's
MOS charges lie far below the default charge floor of 10 fC, which then sets the step at every
edge of the latch, the shifters and the buffers. The comparator bench strobed for the whole of
each line, about 60 % of its 1144 strobes after the trip.

The whole-chain harness now sets a floor of 20 fC, which read the same codes as the default in
two-line conversions at tt, ss_cold and ff_cold in about 60 % of the time (``signoff sim`` of the
conversion bench at each corner, outside CI). A floor of 30 fC was faster still but stopped at
ss_cold on a time step too small at the first strobes, and the trapezoidal method stopped at
ff_cold in the same way. A largest step of 100 ns in place of 20 ns before the conversion cut a
dark line's points by a third at tt, but at ff_cold the second line's run stopped on "too many
iterations without convergence" just after its START, so the step stays at 20 ns. The comparator bench strobes only near each trip and takes about a third
of its former time. CI gives the channel five threads, the over-range lines two and the drawn
blocks two.

With those cuts the CI run of commit 1dc8bfe still took 91 minutes. Its whole-chain runs took
fewer time points than before (22,264 against 28,223 for the conversion at tt) but more time for
each, because the LPF settings, the LPF trim and their level shifters had added about a fifth to
the channel's MOS, and in all the runs summed to about 515 minutes of one core. Sixteen of the
channel's 24 level shifters, each twelve MOS behind a four-MOS buffer, carried static
configuration bits. They now use ls_static, a six-MOS shifter without a buffer, which took a
two-line conversion at tt from 545 to 389 s of ngspice time with the same codes (``signoff sim``
runs outside CI). The CI run of commit 39bfe1c, with ls_static, took 69 minutes and about
420 core-minutes, still past the bound. Its longest runs were the two over-range lines of 1024
strobes (41 and 35 minutes) and the model bench at ss_cold (25 minutes).
