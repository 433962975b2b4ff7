bulroic
=======

bulroic is one readout channel for an amorphous-silicon flat-panel X-ray detector, in IHP SG13G2.
It integrates the charge of one TFT data line, cancels the TFT gate feedthrough at the integrator
input, band-limits the signal with an RC low-pass, removes the reset level by switched-capacitor
correlated double sampling (CDS) and converts the held result with a single-slope ramp into a 10-bit
Gray code. The analog blocks run from AVDD (3.3 V, 3.0 to 3.6 V) and the conversion control from
DVDD (1.2 V, 1.08 to 1.32 V), with one ground VSS, from -20 to 85 C. The analog chain uses only
sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd. The architecture follows the reference ROIC of
"High Performance, Low-Noise, 128-Channel Readout Integrated Circuit for Flat Panel X-ray Detector
Systems" (sections 2 and 3), with an on-chip feedthrough canceller added.

Design
------

::

    pixel      line 1k, 50p              LPF 0.8 us           CDS x1 x2 x4 x8
     --/ TFT --+--/\/\--+-- IN [integrator] OUT --/\/\--+-- [cds] -- VCDS ------------+
     gate --||-+        |     CF 0.5 1 2 4 pF          = Clpf                          +-- [comparator] -- COMP
                        +-||-- canceller, 5-bit trim   [ramp] IBIAS/32 into Cramp -- VRAMP -+         |
                                                                               [logic] sequencer, Gray counter -- DOUT[9:0]

Electron collection is assumed. Signal charge leaves the integrator input, so OUT rises from
VREF_INT (0.70 V) by Q/CF. The LPF passes OUT to the CDS stage, which samples the reset level and
then gives VCDS = VREF_CDS - (C1/C2) dV, where dV is the change of the LPF output since that sample.
VCDS therefore falls from VREF_CDS (2.20 V) with the signal.

The comparator couples VCDS and VRAMP through two equal capacitor arrays, Ca and Cb, onto one node
X. Its preamp is auto-zeroed while the CDS output sits at its reset level and the ramp is held at
VRAMP0 (0.65 V), which stores the level of X. After the release the ramp rises by a fixed step per
count, and the comparator, strobed on every count, trips once the ramp stands
(Ca/Cb) (VREF_CDS - VCDS) above its held level, where X is back at its stored level. Every trip therefore happens at one
input level of the preamp, and its offset is stored with that level. At the release the ramp first
steps about 50 mV below VRAMP0, which gives every line a pedestal of about 32 codes, so a dark line
never trips at the first strobe. The count at the trip is the code::

    code = pedestal + (Ca/Cb) (VREF_CDS - VCDS) / slope

The conversion gain depends only on capacitor ratios, IBIAS and the clock frequency. It is
G_cds / CF x Ca/Cb x f_clk x Cramp / Iramp with Iramp = IBIAS/32, which is 2 V/pC x 640 counts/V =
1280 codes/pC at CF = 0.5 pF and x1 with Ca = Cb.

Blocks
------

Every leaf cell is an xschem schematic, and four of them are drawn (see Layout). The channel
subcircuit wires them with estimated routing capacitance on OUT, VLPF, VCDS and VRAMP (10 to 15 fF
each).

.. list-table::
   :header-rows: 1
   :widths: 14 62 24

   * - Block
     - Circuit and key sizes
     - Budget at 3.3 V
   * - integrator
     - PMOS-input folded cascode. The input pair is 2400/0.5 um per side in weak inversion for
       noise, on a 160 uA tail. The folding sinks carry 90 uA each through 126/8 um devices of low
       gm. A 40 x 40 um MIM capacitor compensates the reset loop. CF is a fixed 0.5 pF plus a
       thermometer bank of 0.5, 1 and 2 pF, built from 0.5 pF units, and a CMOS reset switch
       (1/2 um and 2/2 um) closes across it. The fixed capacitor is drawn 1 % under the unit to
       take back the loop-gain error and the extracted capacitance across it. The white noise
       target is 6.5 nV/rtHz or less at the input at ss and 85 C.
     - 200 uA, 0.66 mW
   * - lpf
     - An rppd string of about 258 kOhm into a 1 pF MIM capacitor. The CDS input adds 2 pF, which
       gives tau = 0.8 us. Two more strings lie between OUT and that string, 2.0 us switched in by
       LPF1 and 0.5 us switched in by LPF0, so LPF[1:0] selects 0.8, 1.3, 2.8 or 3.3 us. Each of
       the two is shorted by a CMOS switch (4/0.45 um and 8/0.4 um, 1.5 kOhm or less over the
       0.65 to 2.5 V swing of OUT) when its bit is low. All three strings are cut in twelve parts
       of their nominal value. LPFT2, LPFT1 and LPFT0 switch in four, two and one parts beside
       eight fixed ones, through switches of the same size, so LPFT[2:0] scales every setting
       alike from -33 to +25 % in steps of 8.3 %. Code 100 is nominal, and the code is set once
       per part at test. A CMOS switch of 1/0.45 um and 2/0.4 um presets the capacitor to
       VREF_INT while RST is high, so that a bright line leaves no residue at any setting.
     - none
   * - cds
     - Two-stage Miller OTA with an NMOS input pair (24/2 um, gm near 120 uS on 20 uA) and a
       60 uA second stage, compensated by a 30 x 30 um MIM capacitor and a 6.4 kOhm nulling
       resistor. C1 is eight 250 fF units (2 pF). C2 is one fixed 250 fF unit plus banks of 1, 2
       and 4 units, which gives 2, 1, 0.5 or 0.25 pF for x1, x2, x4 and x8.
     - 100 uA, 0.33 mW
   * - ramp
     - Cascoded PMOS source of IBIAS/32 = 312.5 nA. A mirror of 32 repeated input units and one
       output unit (3/12 um, sized for 0.52 % sigma of the ratio) sets the current, and
       low-voltage cascodes have their gates 0.2 V below the units' gate. The source charges
       Cramp, twelve 0.311 pF MIM units (3.73 pF, and 4.00 pF on OUT at tt with the comparator
       and wiring), for a slope of 1.5625 mV per count. An NMOS switch holds OUT at VRAMP0 while
       RRST is high. One of the twelve units is the step capacitor. Its bottom plate is held at
       VRAMP0 during reset and pulled to VSS at the release, so OUT steps down by
       VRAMP0 x 0.311 / 4.0 = 50 mV before it rises. The step follows VRAMP0, not AVDD.
     - 30 uA, 0.10 mW
   * - comparator
     - VCDS drives Ca and VRAMP drives Cb, each eight repeated 55 fF cap_cmim units (440 fF), onto
       node X (about 935 fF in all). kT/C on X referred to the ramp is about 155 uV at 85 C,
       under 0.1 LSB (156 uV). The preamp has one NMOS input pair, X against an internal
       reference vr near 1.58 V, with a PMOS mirror load and a gain of about 35. While AZ is high
       an NMOS switch closes the preamp output onto X, and a half-size dummy driven by AZB takes
       back its channel charge. A second stage with diode loads (gain about 4) keeps the
       StrongARM latch's kickback off the preamp. The latch is strobed on every count and sets a
       NOR hold latch, which holds COMP high until the control's CLR phase clears it. An
       inverter on DVDD gives COMP.
     - 60 uA, 0.20 mW
   * - ls_up
     - Shifter from DVDD to AVDD for every switch phase, with pull-downs six times as strong as
       the pull-ups at 1.08 V gate drive and a weak, long cross-coupled PMOS pair.
     - edges only
   * - ls_static
     - Shifter from DVDD to AVDD for the sixteen configuration bits (CFEN, CDSEN, TRIM, LPF, LPFT),
       driven from their pins with no kit buffer. A DVDD inverter gives the complement, and two
       2/0.45 um NMOS pull-downs flip a cross-coupled pair of 0.5/2 um PMOS, whose nodes are the
       outputs. Both outputs settle within 23 ns into 50 fF (ls_static bench at tt, ss_hot, ss_cold and ff_cold, both supplies at both ends).
     - leakage only
   * - bias
     - IBIAS (10 uA) into cascoded mirrors of 2.5 uA units, with one 10 uA output for each of
       the integrator, CDS, ramp and comparator. The ramp's output is a cascoded NMOS sink,
       which takes the current of the ramp's PMOS input mirror. No block is self-biased.
     - 0.03 mW
   * - logic
     - Conversion control in sg13g2_stdcell, with kit buffers driving the phase and strobe shifters.
     - 0.10 mW (0.071 mW routed, at typical over one line, logic_flow bench of the CI run of
       commit b04a9c1, on the control before AZ and CLR were added)

The budgets add to 1.42 mW against the specification's limit of 3.0 mW at typical. The noise
budget at Cdet = 50 pF and 27 C is about 2000 e- rms, led by the integrator OTA's white noise
(1550 e-) and the line resistance (1000 e-).

The figures of the drawn comparator and ramp below come from their own configurations
(signoff/comparator.toml and signoff/ramp.toml, extracted layouts) in the CI run of commit 57c433e,
except where the last column names another run. The comparator bench converts five lines on one
comparator, with VCDS held at 0.65, 1.0, 1.4, 1.8 and 2.2 V, each after its own auto-zero, and
resolves the ramp level at each trip to 0.1 mV. The trip, taken as the ramp's rise above its held
level, follows (Ca/Cb) (VCDS at auto-zero - VCDS) plus an offset of 0.9 to 2.8 mV in trial runs at
tt, ss_hot and ff_cold.

.. list-table:: Comparator and ramp, drawn blocks
   :header-rows: 1
   :widths: 38 28 14 20

   * - Figure
     - Result
     - Limit
     - Bench and corner
   * - Trip level against VCDS, largest departure from the best-fit line, eight mismatch samples
     - 0.016 to 0.048 mV
     - 0.78 mV
     - comparator, tt
   * - Slope of that line (Ca/Cb), eight mismatch samples
     - 0.99946 to 1.00168
     - 0.997 to 1.003
     - comparator, tt
   * - Strobe to COMP delay
     - 3.95 to 9.18 ns
     - 20 ns
     - comparator, each corner
   * - Comparator supply while strobed, the 10 uA of IB included
     - 36.2 to 38.9 uA
     - 60 uA
     - comparator, each corner
   * - Hold latch set early, lost before the clear or left after it
     - 0
     - 0
     - comparator, each corner
   * - Comparator load on VRAMP during the conversion
     - 287 to 331 fF
     -
     - comparator, tt, ss_hot and ff_cold, trial runs of commit 57c433e's bench
   * - Ramp INL, 10 to 90 % of its span, best-fit line
     - 0.00014 to 0.00020 % FS
     - 0.25 % FS
     - inl_ramp, each corner
   * - Ramp slope
     - 646.6 counts per volt (1.547 mV per count)
     -
     - ramp_slope, tt, extracted ramp (trial run)
   * - Pedestal step at the release
     - 50.2 to 51.0 mV (about 32 codes at tt, 29 to 36 over the corners)
     -
     - inl_ramp, each corner, ramp schematic before it was drawn
   * - Ramp supply current
     - 10.3 uA
     -
     - ramp benches, ramp schematic before it was drawn
   * - Conversion gain from the block benches
     - 1280.4 to 1283.1 codes/pC
     - 1216 to 1344 codes/pC
     - gain_drift, each corner, schematics before the CDS stage and ramp were drawn
   * - Drift of that gain from its 27 C, 3.3 V value
     - 0.034 % or less
     - 2 %
     - gain_drift, each corner, schematics before the CDS stage and ramp were drawn

The pedestal in codes moves with the MIM corner, because the step is a capacitor ratio while the
slope follows the absolute value of Cramp.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Pin
     - Domain
     - Function
   * - IN
     - analog
     - Integrator input, connected to the TFT data line
   * - IBIAS
     - analog
     - 10 uA bias current into the channel
   * - VREF_INT
     - analog
     - Integrator reference level, 0.70 V
   * - VREF_CDS
     - analog
     - CDS reference level, 2.20 V
   * - VRAMP0
     - analog
     - Ramp reset level, 0.65 V. It sinks the ramp's 312.5 nA while RRST is high.
   * - VPOS, VCAL
     - analog
     - Canceller drive levels, 1.70 V and 0.50 V
   * - AVDD, DVDD, VSS
     - supply
     - 3.3 V analog supply, 1.2 V logic supply, common ground
   * - CLK
     - logic in
     - 50 MHz count clock
   * - RST_N
     - logic in
     - Asynchronous reset, active low
   * - START
     - logic in
     - Line request, sampled while the sequencer is idle
   * - GAIN[1:0], CDSG[1:0], TRIM[4:0], LPF[1:0], CAL
     - logic in
     - Static configuration, sampled at each line's start
   * - LPFT[2:0]
     - logic in
     - LPF time-constant trim, set once per part at test and held static (100 is nominal). It
       goes to the lpf cell through its level shifters, not through the control.
   * - GATE
     - logic out
     - TFT gate request to the panel's gate driver
   * - DOUT[9:0]
     - logic out
     - Conversion result in Gray code
   * - VALID
     - logic out
     - DOUT holds the result of the last line
   * - OVR, UNR
     - logic out
     - Over range and under range

The reference levels are pins because chip-level references are outside this IP. Every logic pin
is in the DVDD domain.

Configuration
-------------

GAIN, CDSG, TRIM, LPF and CAL are taken when START is accepted and hold for the whole line. The
control decodes GAIN into CFEN[2:0] and CDSG into CDSEN[2:0], passes TRIM to the canceller as
TRIMO[4:0] and LPF to the lpf cell as LPFO[1:0], and sets the line's timing from LPF and CAL. CFEN0, CFEN1 and CFEN2 switch in the 0.5, 1 and 2 pF feedback banks. CDSEN0, CDSEN1 and
CDSEN2 switch in the 0.25, 0.5 and 1 pF banks of C2.

.. list-table:: GAIN decode
   :header-rows: 1

   * - GAIN
     - CFEN[2:0]
     - CF (pF)
     - Charge gain at OUT (V/pC)
   * - 0
     - 000
     - 0.5
     - 2
   * - 1
     - 001
     - 1
     - 1
   * - 2
     - 011
     - 2
     - 0.5
   * - 3
     - 111
     - 4
     - 0.25

.. list-table:: CDSG decode
   :header-rows: 1

   * - CDSG
     - CDSEN[2:0]
     - C2 (pF)
     - CDS gain
   * - 0
     - 111
     - 2
     - x1
   * - 1
     - 011
     - 1
     - x2
   * - 2
     - 001
     - 0.5
     - x4
   * - 3
     - 000
     - 0.25
     - x8

TRIM is binary weighted. TRIM0 to TRIM4 switch 1, 2, 4, 8 and 16 canceller units of 16.1 fF onto
the canceller drive, beside the base capacitor of 83 fF, which is always driven. The injected charge
is Q = C (VPOS - VCAL), with VPOS - VCAL = 1.2 V.

.. list-table:: TRIM decode
   :header-rows: 1

   * - TRIM
     - Canceller capacitance (fF)
     - Injected charge (pC)
   * - 0
     - 83
     - 0.100
   * - 1
     - 99.1
     - 0.119
   * - 16
     - 340.6
     - 0.409
   * - 31
     - 582.1
     - 0.698

One TRIM step is 19.3 fC.

Line timing
-----------

A line starts at the clock edge that accepts START and takes 2700 counts of the 50 MHz clock
(54 us). The phase outputs are registered, so each edge below falls on the clock edge at which the
count reaches the value given. The counts are the parameters of the sequencer in the RTL, and the
testbenches take their phase times from the same parameters.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Phase
     - Counts
     - Operation
   * - reset
     - 0 to 300
     - RST closes the integrator reset and the line settles to VREF_INT. The CDS stage is in unity
       feedback (S1), the ramp is held at VRAMP0 (RRST) and the comparator is auto-zeroed (AZ).
   * - sample
     - 300 to 500
     - RST is released and the LPF settles. AZ falls at count 480, while the CDS output still
       sits at its reset level, and the comparator stores the level of X. S1 opens at count 500
       and the CDS holds the reset level.
   * - gate
     - 500 to 1300
     - GATE is high for 16 us (5.7 time constants of the 4 MOhm TFT into 0.7 pF) and CAN moves
       the canceller drive from VPOS to VCAL.
   * - settle
     - 1300 to 1650
     - GATE and CAN fall, and the LPF and CDS settle. SIN opens the CDS input at count 1650 and
       VCDS is held.
   * - conversion
     - 1650 to 2700
     - RRST releases the ramp and CLR falls at count 1650. STROBE runs once per count until the
       code is captured or 1024 strobes have passed, and CLR rises again at the capture.

The table is the line at LPF[1:0] = 00. The settle phase scales with the LPF setting, so that the
LPF settles as far as it does at 0.8 us, and the conversion keeps its 1050 counts after SIN_END. A
longer setting therefore makes a longer line, and the sequencer's count has 13 bits.

.. list-table:: Line length per LPF code
   :header-rows: 1

   * - LPF[1:0]
     - Time constant (us)
     - Settle phase (counts)
     - SIN_END (count)
     - Line (counts)
   * - 00
     - 0.8
     - 350
     - 1650
     - 2700
   * - 01
     - 1.3
     - 570
     - 1870
     - 2920
   * - 10
     - 2.8
     - 1225
     - 2525
     - 3575
   * - 11
     - 3.3
     - 1445
     - 2745
     - 3795

A calibration line (CAL high) keeps GATE low for the whole line, so no pixel is read. CAN rises at
count 500 as for a gate and stays high until RST closes at the line's end, so the canceller's charge
C(TRIM) (VPOS - VCAL), 0.10 to 0.70 pC, enters the input with the signal's sign and is converted like
a signal. The drive returns inside the next reset and never moves the held CDS output. The panel's
line stays on IN, so the integrator works at the feedback factor of a signal line.

The whole-chain conversion deck of commit 258ccf7 was run at tt in ngspice, outside CI, with
lpf1 = lpf0 = 1. It read 42 for the dark line and 147 for 0.08 pC, a net code of 105 as at
LPF[1:0] = 00. With cal = 1 and TRIM 0 the same deck read 169 for one calibration line, 130 codes
over the dark line at LPF[1:0] = 00, where the model with the parameters of its tt bench of commit
e2c138f gives 128.

AZ and CLR are high while the sequencer is idle. CLR is high whenever no strobe can come, so the
comparator's hold latch is cleared before every conversion and after its capture. The reset phase
is 300 counts so that a full-scale line leaves less than 1 LSB of residue in the next line at the
slow corner.

Coded range
-----------

At CF = 0.5 pF and x1 one code is 0.78 fC (4880 e-), and 0.08 pC reads 102 codes above the dark
level. The pedestal step puts the dark level near 32 codes, with the comparator's offset on top,
so the coded range ends near 0.77 pC, short of the 0.8 pC full scale of the integrator. In a
the CI run of commit 57c433e, with the four drawn blocks extracted, the whole chain read 39 for the
dark line and 144 for 0.08 pC at tt, a net code of 105 (104 and 105 at the other corners). A line that has not tripped the comparator by the
1024th strobe reads 1023 with OVR set. A comparator that has already tripped at the first strobe (a
charge of the wrong sign) reads 0 with UNR set, so that a saturated pixel never reads dark.

Feedthrough canceller
---------------------

The TFT gate edge couples about 0.4 pC into the data line through Cgd (20 fF) on its 20 V swing,
which at CF = 0.5 pF moves OUT about 0.8 V against the signal. The canceller takes this charge back
at the integrator input. Its capacitor array has its top plates on IN and its bottom plates on a
drive node that rests at VPOS and falls to VCAL while CAN is high, which is for the gate pulse.
The drive slews through 3 x 62.5 kOhm of rppd into 2.4 pF (a 2 pF MIM capacitor swamps the
selected array), a time constant of 0.45 us that matches the 1 us edges of the panel's gate
driver. A fast canceller edge against a slow gate edge would drive OUT about 0.8 V down at the
gate-off edge and clip it.

The array covers 0.1 to 0.7 pC in 32 steps of 19.3 fC. The residual feedthrough, referred to the
input, must be 15 fC or less with the best trim code. That code is found with a dark line by a
search over the 32 codes, as the feedthrough testbench does at each corner and mismatch sample.

Modes
-----

LPF[1:0] selects the LPF time constant, and a longer setting trades line time for noise. The LPF
capacitor is preset to VREF_INT while RST is high, so a bright line leaves no residue at any
setting. The time constant is an rppd resistance times MIM capacitance, which the kit's corners
move together by about 20 %, so LPFT[2:0] trims the whole string in twelfths and is set once per
part at test. The tau bench picks the code on the 0.8 us setting, as a test would, and every
setting is read at that code. The figures below are from the CI run of commit 1dc8bfe, on the LPF
schematic.

.. list-table:: LPF time constant at the trim code chosen at each corner (us)
   :header-rows: 1

   * - LPF[1:0]
     - Nominal
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 00
     - 0.8
     - 0.800
     - 0.819
     - 0.800
     - 0.790
   * - 01
     - 1.3
     - 1.300
     - 1.328
     - 1.298
     - 1.283
   * - 10
     - 2.8
     - 2.800
     - 2.840
     - 2.779
     - 2.752
   * - 11
     - 3.3
     - 3.292
     - 3.342
     - 3.271
     - 3.237

The line length at each setting is in the table of Line timing. White noise falls with the
time constant, but the integrator's 1/f noise, the CDS stage and the sampled kT/C do not, so the
3.3 us setting reads 1384 e- rms at tt against 1742 e- at 0.8 us, not the 1000 e- of the reference
ROIC. A breakdown of the noise bench's terms at tt (a scratch run of the noise bench with each
device's share printed, on the lpf cell of commit bc7cb46, outside CI) gave the CDS stage about
1040 e- at every setting, the largest term at 3.3 us.

.. figure:: noise_lpf.png

   Input-referred noise at each LPF setting, Cdet = 50 pF, CI run of commit 1dc8bfe.

CAL makes a calibration line (figures on the extracted integrator and CDS stage, with the LPF as a
schematic): GATE stays low and the canceller's drive stays down from count 500 to
the line's end, so the charge C(TRIM) (VPOS - VCAL) enters the input with the signal's sign while
the panel's line stays on IN. The cal bench reads that charge through the front end's measured
gain. It lies 2 to 3.4 % above the MIM value, because the array's bottom-plate nets couple to IN
in the extracted layout, and it follows the MIM corner.

.. list-table:: Calibration charge (fC), CI run of commit 1dc8bfe, extracted integrator and CDS
   :header-rows: 1

   * - TRIM
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - 101.3
     - 111.1
     - 111.1
     - 91.5
   * - 8
     - 261.0
     - 285.7
     - 285.7
     - 236.3
   * - 16
     - 419.8
     - 459.5
     - 459.4
     - 380.1
   * - 24
     - 579.6
     - 634.2
     - 633.9
     - 524.9
   * - 31
     - 720.2
     - 787.9
     - 787.6
     - 652.5
   * - step a code
     - 19.95
     - 21.82
     - 21.81
     - 18.08

The five points depart from their best-fit line by at most 0.094 % of the 0.6 pC span, and the
calibration gain agrees with that of a signal line of the same charge within 0.094 % at every
corner. One calibration line at TRIM 16 and CF = 2 pF converts through the whole chain at tt to a
net 136 codes.

Layout
------

The integrator, the CDS stage, the ramp and the comparator are drawn, each by a short KLayout
script under layout/ that places the kit's PCells one at a time and draws its own wiring with the
few primitives of layout/draw.py. Magic's extraction of each, with the fingers of each device
merged, is that block's netlist in every testbench of the channel. The LPF, the bias and the level
shifters are schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Own configuration
   * - Integrator
     - 282.8 x 104.0
     - 29,412
     - signoff/integrator.toml
   * - CDS stage
     - 135.1 x 101.4
     - 13,699
     - signoff/cds.toml
   * - Ramp
     - 210.6 x 92.4
     - 19,449
     - signoff/ramp.toml
   * - Comparator
     - 111.0 x 91.7
     - 10,177
     - signoff/comparator.toml

Integrator
~~~~~~~~~~

The integrator's KLayout script gives a cell of 282.8 x 104.0 um (29,412 um2). The feedback capacitors are a 4 x 2 array of 0.5 pF units
in common centroid (the fixed unit, one unit of the 0.5 pF bank, two of the 1 pF bank and four of
the 2 pF bank). The 31 canceller units of 16.1 fF are an 8 x 4 array in common centroid whose
32nd place is a dummy. Each array is surrounded by a ring of dummy units.

The bottom plates of the canceller units and of the base capacitor move with the canceller drive,
so these capacitors are placed over the resistor chain and the bias row, away from the input pair.
The input pair lies under the 2 pF drive capacitor and the capacitor on OUT, whose bottom plates
are tied to VSS, and a VSS band on Metal3 covers the pair row that their pins and wiring cross,
along its whole length. In the extraction every canceller bank couples less than 0.14 fF to IN
(apart from its own plates) and to VREF.

The fixed 0.5 pF unit is drawn 18.11 um square against 18.2 um for the bank units, 1 % smaller,
which takes back the loop-gain error of the line's 1 % feedback factor and the extracted
capacitance across CF, so that the charge gain at CF = 0.5 pF is 1.9976 V/pC at tt on the
extracted layout (feedthrough bench on the layout of commit 3ed29bb, best trim code 15 with a
residual of 0.005 fC, and at most 1.22 fC over eight mismatch samples).

The integrator's own configuration (``signoff run signoff/integrator.toml`` on the tree of commit
3ed29bb) passed the kit's DRC with no violation and LVS with a match, met the reset-loop phase
margin at every corner on the extracted layout (69.2 to 75.2 deg), and caught its planted layout
fault (one unit of the 1 pF feedback bank wired to the 0.5 pF bank). Magic's extraction, with the
fingers of each device merged, is the integrator netlist in every testbench that contains the
integrator.

.. figure:: integrator_layout.png
   :width: 100%

   Integrator layout, the drawn cell rendered from its GDS by ``make plot``.

CDS stage
~~~~~~~~~

C1 (eight units) and C2 (FB one unit, P0 one, P1 two and P2 four) are 12.86 um MIM units in one 4 x 4
common-centroid array inside a ring of VSS dummies, so that each gain setting's C2 shares C1's
centroid (x8, whose C2 is one unit, sits half a pitch off it, which a 4 x 4 grid cannot avoid). The
OTA's input pair and its mirror are interdigitated, and the 30 um Miller capacitor lies over the
tail and output rows, not over the pair. The summing node runs on TopMetal1 as a bar with branches
over a Metal5 plate tied to VSS, which shields it from the switch wiring, and it couples 0.04 to
0.08 fF to S1, S1B and the CDSEN lines. The stage's own configuration (``signoff run
signoff/cds.toml``) passed DRC with no violation and LVS with a match, met pm_cds on the extracted
layout at every corner (70.1 to 77.3 deg, worst at x8 with S1 closed) and caught its planted layout
fault (one C1 unit wired to the P2 bank).

.. figure:: cds_layout.png
   :width: 70%

   CDS stage layout, rendered from its GDS by ``make plot``.

Ramp
~~~~

The mirror's 32 input units and its output unit (each 3 x 12 um) sit in one common-centroid array of
seven rows, with the output unit at the centre, two dummies in opposite corners and a dummy at each
end of every row. Cramp's eleven units and the pedestal step unit are 14.35 um MIM units in a 4 x 3
array inside a ring of eighteen dummies. The reset switches lie under the array, and the step
unit's switched plate rises under a grounded dummy, so no switched wire crosses the mirror or the
ramp node. The extracted ramp node carries 51 fF, against the 10 fF estimate of the schematic, which
gives 1.2 % more counts per volt than the schematic at tt (646.6 against 638.7). The ramp's own
configuration (``signoff run signoff/ramp.toml``) passed DRC with no violation and LVS with a match,
and met inl_ramp on the extracted layout at every corner (0.00014 to 0.00020 % FS).

.. figure:: ramp_layout.png
   :width: 80%

   Ramp layout, rendered from its GDS by ``make plot``.

Comparator
~~~~~~~~~~

Ca and Cb are sixteen 6 um MIM units in a checkerboard, so both centroids lie at the centre, inside
a ring of twenty dummies with both plates on VSS. The summing node X leaves the array on TopMetal2
over a dummy and has the spine nearest the transistors to itself, and every wire that crosses it
carries a steady net, so no shield is needed. The preamp's input pair is drawn as four halves in
the order A B B A. The preamp output, the second stage's outputs and the latch's internal nodes
each have a free track on both sides and a spine of their own, because their wiring load set the
delay and the current (see the design failure notes). The extracted comparator takes 3.7 to 9.2 ns
from strobe to COMP over the corners, against 0.9 to 2.2 ns on the schematic, and 36 to 39 uA. Its
own configuration (``signoff run signoff/comparator.toml``) passed DRC with no violation and LVS with
a match, and met its rows on the extracted layout at every corner and in eight mismatch samples at
tt: line residual 0.018 to 0.050 mV against 0.78 mV, slope 0.99944 to 1.00168, no hold error.

.. figure:: comparator_layout.png
   :width: 60%

   Comparator layout, rendered from its GDS by ``make plot``.

Real-number model
-----------------

A real-number SystemVerilog model of the analog chain runs with the RTL of the conversion control.
It carries the records that are too long for transistor simulation in CI: the conversions at 25
and 75 % of full scale, their gain ratio and the dark offset. Every parameter of the model comes
from transistor simulations of the blocks at the corner of the run, namely the front end
(integrator, LPF and CDS with the panel line) at each GAIN and CDSG, dark lines at nine trim codes
for the canceller, calibration lines at three trim codes, the LPF alone at each LPF code, the ramp
slope bench and the comparator bench.

The integrator output is::

    OUT = VREF_INT + A[GAIN] (q_pixel(t) + q_ft(t))

and is held at VREF_INT during reset. While GATE is high the pixel charge rises as
q_pixel(t) = Q (1 - exp(-t / tau_tft)), with t from the gate-on edge, and it is held once GATE
falls. The feedthrough charge q_ft steps by ft_on + TRIM ft_step at the gate-on edge and returns to
ft_net at the gate-off edge. Of that step, the canceller's share::

    q_can = (C_base + TRIM C_unit) (VPOS - VCAL)

moves with CAN and the rest with GATE. A calibration line, whose GATE stays low, thus sees q_can
alone, from the rise of CAN to the line's end. VLPF is VREF_INT during reset and otherwise follows
OUT with the time constant tau_lpf[LPF] of the line's LPF code. The CDS output is::

    VCDS = V_reset[CDSG] - G[CDSG] (VLPF - VLPF at the fall of S1)

and is held once SIN falls. The ramp is held at V_held while RRST is high, and after its release
it is::

    VRAMP = V_start + slope (t - t_release) / 20 ns

The step from V_held down to V_start is the pedestal. The comparator stores VCDS and VRAMP as
VCDS_az and VRAMP_az when AZ falls. At each strobe while CLR is low it sets its hold latch if::

    VRAMP - VRAMP_az >= offset + gain_cmp (VCDS_az - VCDS)

and COMP shows the hold latch after the comparator delay until CLR clears it.

.. list-table:: Model parameters
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Symbol
     - Block simulation
   * - int_gain_v_per_pc_0 to _3
     - A[GAIN]
     - front end, OUT step of a known charge at each GAIN
   * - tft_tau_us
     - tau_tft
     - front end, OUT while GATE is high
   * - ft_on_fc, ft_step_fc
     - ft_on, ft_step
     - front end at CF = 4 pF, dark lines at TRIM 12 to 20, a line fit of the OUT step 8 us after
       the gate-on edge against the code, referred through A[3]
   * - ft_net_fc
     - ft_net
     - front end, dark line, OUT at the end of the line
   * - lpf_tau_us_0 to _3
     - tau_lpf[LPF]
     - LPF with the CDS input as load, at each LPF code
   * - can_base_ff, can_unit_ff
     - C_base, C_unit
     - front end at CF = 4 pF, calibration lines at TRIM 0, 16 and 31, a line fit of the OUT step
       8 us after the rise of CAN against the code, referred through A[3] and divided by
       VPOS - VCAL of the front-end testbench
   * - cds_gain_0 to _3, cds_reset_v_0 to _3
     - G[CDSG], V_reset[CDSG]
     - front end at each CDSG
   * - ramp_held_v, ramp_start_v, ramp_slope_v_per_count
     - V_held, V_start, slope
     - ramp slope bench, the held level during reset and the line over counts 100 to 900 taken
       back to the release
   * - cmp_offset_v, cmp_gain, cmp_delay_ns
     - offset, gain_cmp, delay
     - comparator bench, the trip at VCDS = 2.2 V (the stored level), the slope of the trip line
       and the strobe to COMP delay

The canceller runs are at CF = 4 pF, where OUT stays inside 0.65 to 2.5 V at every one of the
nine codes, and the model bench stops if a run leaves that band, because a clipped step would
bias the fit.

The model is compared with a whole-chain transistor conversion on the dark-subtracted code of
0.08 pC, which must agree within 2 LSB at every corner. The model bench also prints net_75, the
dark-subtracted conversion of 75 % of full scale, which the row model_net_75 holds to 768 codes
within 5 % at tt. A ramp-bias sink unit drawn at half its width is planted against that row, so a
fault in a block that sets a parameter must move a figure of the model. These figures and the
model's records are rows of the electrical characteristics. The model runs a line in about 0.25 s
in Icarus.

The model bench runs the blocks and the whole-chain conversion at the corner of its run. Its
parameters at tt, from the model bench of the CI run of commit 1dc8bfe (the four drawn blocks
extracted, the LPF and bias as schematics), are given below.

.. list-table:: Model parameters at tt, CI run of commit 1dc8bfe
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Value
   * - A[0], A[1], A[2], A[3]
     - 2.0063, 0.9997, 0.4991, 0.2494 V/pC
   * - tau_tft
     - 2.899 us
   * - ft_on, ft_step, ft_net
     - -298.2 fC, 19.82 fC per code, 0.77 fC
   * - tau_lpf[0] to tau_lpf[3]
     - 0.800, 1.300, 2.800, 3.292 us (LPFT at 100)
   * - C_base, C_unit
     - 82.47 fF, 16.65 fF
   * - G[0] to G[3]
     - 0.9996, 1.9388, 3.6812, 7.3348
   * - V_reset[0] to V_reset[3]
     - 2.1933, 2.1868, 2.1752, 2.1511 V
   * - V_held, V_start, slope
     - 0.6506 V, 0.5998 V, 1.5466 mV per count
   * - offset, gain_cmp, delay
     - 1.64 mV, 1.00073, 5.70 ns

ft_on is the line's value at code 0, extrapolated from codes 12 to 20, and is not the residual of a
line run at TRIM 0.

Full-range records
~~~~~~~~~~~~~~~~~~

``make model-sweep`` runs the model over 0 to 0.8 pC in 41 steps at every GAIN, with CDS x1 and
TRIM 16, from the parameters of the model bench at tt, and at GAIN 0 at every LPF code. It writes
the transfer curves to build/model/sweep.csv and sweep_lpf.csv and their INL over 10 to 90 % of
each coded range to sweep_inl.txt and sweep_lpf_inl.txt. The figures below come from the sweep
script run on the tt parameter file of the CI run of commit 1dc8bfe (outside CI). The four LPF
codes gave the same curve, 1292.3 codes/pC and 0.049 % INL, since every setting settles fully.

.. list-table:: Model sweep at tt
   :header-rows: 1

   * - GAIN
     - CF (pF)
     - Codes per pC
     - INL (% of 1023 codes)
   * - 0
     - 0.5
     - 1292.3
     - 0.049
   * - 1
     - 1
     - 644.2
     - 0.047
   * - 2
     - 2
     - 321.4
     - 0.043
   * - 3
     - 4
     - 160.6
     - 0.048

In that sweep the 0.78 pC line at GAIN 0 read 1023 with OVR and 0.76 pC read 1017. The model's blocks
are linear, so its INL is the quantisation of the code alone. The nonlinearity of the transistors is
given by the INL rows at the CDS output and on the ramp.

Conversion control
------------------

The conversion control is synthesisable SystemVerilog in sg13g2_stdcell. A line sequencer counts the
50 MHz clock from START and drives RST, AZ, S1, SIN, CAN, RRST and GATE from registered compares
against the count table above. STROBE is the count clock gated to the conversion by the library's
clock gate (sg13g2_lgcp_1), so it stops at the capture and never runs outside the conversion phase.
CLR is the inverse of that gate's enable. COMP is synchronised by two flip-flops. The line counter
also numbers the strobes, and the capture removes the synchroniser's latency, so a trip at the k-th
strobe after the ramp's release reads k - 1. The captured count is converted to Gray code
(b xor b >> 1) on DOUT and VALID is set, and the count stops at 1023 with OVR as described under
Coded range. VALID, OVR and UNR are cleared when the next line starts. A START during a line is
ignored, and RST_N returns every register to idle at once.

Registers that load rarely take the clock through their own clock gates, whose enables are their
load conditions. Every gate but STROBE's is also open while RST_N is low.

.. list-table:: Registers
   :header-rows: 1
   :widths: 28 12 60

   * - Register
     - Bits
     - Clock
   * - count, low nibble
     - 4
     - every cycle
   * - count, upper bits
     - 9
     - gated, on a carry out of the low nibble or at the line's end
   * - running and phase outputs
     - 8
     - gated, when any of them changes
   * - COMP synchroniser
     - 2
     - gated, during the conversion until the capture
   * - VALID, OVR, UNR
     - 3
     - gated, at START and at the capture
   * - DOUT
     - 10
     - gated, at the capture
   * - GAIN, CDSG, TRIM, LPF, CAL
     - 12
     - gated, at START

In the whole-chain testbenches the RTL runs in ngspice's d_cosim under Icarus Verilog, with the
kit's cell models for the clock gates, and only STROBE crosses from the 50 MHz domain into the
analog, during the conversion phase. AZ and CLR reach the analog through a kit buffer and ls_up
like the other phases. The cosim wrapper has two output vectors, the eight switch phases and the
other 27 outputs, because d_cosim's Icarus bridge stalls on an output vector wider than 32 bits.
The bridges start every phase at its reset level at the operating point, before d_cosim's first
step. The control has a self-checking testbench around the real-number model (sequencing of every
phase including AZ and CLR, both range ends, every GAIN, CDSG and TRIM decode, every LPF code with
its phase ends and line length, calibration lines, a START during a line and a reset in the middle
of one) and a reset test in Icarus that fails on any unknown
output.

flow/logic_flow.py takes the control through the kit's stock OpenROAD flow on sg13g2_stdcell with
a 50 MHz clock, CORNERS of slow and fast, and a 5 % derate in the SDC. It times each corner with
that corner's Liberty alone loaded, and reports the routing violations and the worst setup and
hold slack. It then simulates one line of the routed netlist in Icarus and reads that activity into
OpenSTA's report_power at typical, 1.2 V. This power is the logic's share in the channel's power
row. In the CI run of commit b04a9c1, before AZ and CLR were added, the routed control had 42
flip-flops and 7 clock gates and drew 0.071 mW at typical over one line, against its budget of
0.1 mW. With LPF and CAL added, the logic_flow bench (``signoff sim signoff/bulroic.toml logic_flow
--corner tt``, outside CI) read 0.0796 mW, 1.71 ns of setup slack and 0.117 ns of hold slack, with
no routing violations.

Electrical characteristics
--------------------------

All rows are at CF = 0.5 pF and CDS x1 unless stated. The corners are below, and mismatch rows use
a fixed seed at tt.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - AVDD (V)
     - DVDD (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 3.3
     - 1.2
     - 27
   * - ss_hot
     - ss
     - wcs
     - 3.0
     - 1.08
     - 85
   * - ss_cold
     - ss
     - wcs
     - 3.0
     - 1.08
     - -20
   * - ff_cold
     - ff
     - bcs
     - 3.6
     - 1.32
     - -20

Noise is an estimate from .noise weighted by the CDS response, because ngspice has no periodic
noise analysis. It covers the integrator through the CDS output and leaves out comparator and
quantization noise.

The table below is from the CI run of commit b04a9c1, on the earlier design with its falling ramp,
complementary-pair comparator and a control without AZ and CLR. Its rows of the ramp, comparator,
bias, conversion gain, whole-chain conversion, range ends, power, model and logic describe that
design, and the row comparator_trip has since given way to comparator_line and comparator_slope.
The figures of these rows on the present design come from the next CI run. Block figures of the
present comparator and ramp are given under Blocks.

.. include:: characteristics.rst

Unmet rows
----------

No row stands in the pending list, and every row was met in the CI run of commit 1dc8bfe. Two
stretch rows, which gate nothing, are missed: noise at 1500 e- rms or less reads 1742 e- at tt and
1978 e- at ss_hot, and noise at the 3.3 us setting at 1000 e- rms or less reads 1384 e- at tt
(.noise estimate on the extracted integrator and CDS stage with the LPF as a schematic, in that
run).

Performance curves
------------------

``make plots`` draws the INL and noise curves from the folder of the same run as the electrical
characteristics, and the transfer curve from a sweep of the real-number model.

.. figure:: transfer.png
   :width: 80%

   Transfer of the real-number model at each GAIN, CDS x1, with the parameters that the model
   testbench derived from block simulations at tt in the CI run of commit 1dc8bfe (the sweep
   script run on that parameter file, outside CI). Model.

.. figure:: inl_cds.png
   :width: 80%

   INL at the CDS output against the best-fit line over nine charges, at each corner of the
   |run|. Extracted integrator and CDS stage, with the LPF as a schematic.

.. figure:: inl_ramp.png
   :width: 80%

   Ramp INL against the best-fit line over 10 to 90 % of its span, at each corner of the |run|.
   Extracted ramp, with the bias as a schematic.

.. figure:: noise.png
   :width: 80%

   Noise density at VCDS and its CDS weighting 4 sin^2(pi f T), at each corner of the |run|.
   This is a .noise estimate that covers the integrator through the CDS output and leaves out
   comparator and quantization noise. Extracted integrator and CDS stage, with the LPF as a
   schematic, at the 0.8 us setting.
