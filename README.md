# bulroic

bulroic is one readout channel for an amorphous-silicon flat-panel X-ray detector in IHP SG13G2.
It integrates the charge of one TFT data line, cancels the TFT gate feedthrough at the integrator
input, band-limits the signal, removes the reset level by correlated double sampling and converts
the result with a single-slope ramp into a 10-bit Gray code. The analog runs from AVDD (3.0 to
3.6 V) and the logic from DVDD (1.08 to 1.32 V), from -20 to 85 C.

```
 pixel      line 1k, 50p              LPF 0.8 us           CDS x1 x2 x4 x8
  --/ TFT --+--/\/\--+-- IN [integrator] OUT --/\/\--+-- [cds] -- VCDS ------------+
  gate --||-+        |     CF 0.5 1 2 4 pF          = Clpf                          +-- [comparator] -- COMP
                     +-||-- canceller, 5-bit trim   [ramp] IBIAS/32 into Cramp -- VRAMP -+         |
                                                                            [logic] sequencer, Gray counter -- DOUT[9:0]
```

The comparator couples VCDS and the rising ramp through two equal capacitor arrays (Ca, Cb) onto
one node and decides with an auto-zeroed single-pair preamp at the level stored while the CDS
output sits at its reset level, so every trip is taken at one input level. The conversion gain is
G_cds / CF x Ca / Cb x f_clk x Cramp / Iramp, 1280 codes/pC at CF = 0.5 pF and x1.

The integrator, the CDS stage, the ramp and the comparator are drawn (each script under layout/
places the kit's PCells and draws its own wires) and are simulated from their extracted layouts in
every bench. The LPF, the bias and the level shifters are schematics, and the channel adds an
estimated routing load between the blocks.

## Results

The comparator now decides at one level and the ramp rises, and the tree has not yet had a whole
CI run end on this design. The clean-clone CI run on commit 8b9b509 (HOME empty, 8 cores) was
still running when these figures were read from its run folders:

| Figure | Value | Run |
|---|---|---|
| Whole-chain 0.08 pC conversion less dark, tt | net 110 (dark 29), trips 0.746 and 2.802 us from the release | conversion, tt |
| The same in four mismatch samples at tt | net 111, 109, 109 and 108 | conversion, tt samples 1 to 4 |
| The same at ss_hot | net 105 (dark 38) | conversion, ss_hot |
| The same at ss_cold | net 106 (dark 36, signal 142) | conversion, ss_cold |
| The same at ff_cold | no value, the operating point does not converge | conversion, ff_cold |
| -30 fC and -0.8 pC lines | 0 with UNR | line, tt |
| 0.78 pC line, then 0.08 pC read just after it | 1023 with OVR, then net 108 (dark 31) | range, tt |
| 1.6 pC line | stopped on a time step too small at 56.8 us (1023 with OVR at the 1 ns tick) | line, tt |
| Channel power over one 0.08 pC line | 1.237 mW | power, tt |

Earlier block runs of the same cells (``signoff sim`` on the schematics, the integrator extracted)
gave a comparator line residual of 0.013 to 0.058 mV over eight mismatch samples (row 0.78 mV) with
slopes of 0.99966 to 1.00119, a bright-line residue of 0.002 to 0.134 LSB over the corners, ramp
INL of 0.00012 to 0.00019 % FS and a model agreement of 0 LSB at tt (net_75 769 codes) with the
cosim at a 1 ns tick, where the same conversion read dark 36 and net 103. At the 10 ns tick of this
tree the first line of a deck reads about 7 codes early, so the model's agreement in the CI run was
7 LSB at tt and 3 at ss_hot (Design failures, section Cosim tick and the first line's code). The
rows that stand open are listed in signoff/pending. The table below is that of the last CI run that
ended, on commit bff690b with the previous comparator and ramp, which passed (exit 0) in 5508 s.

In the channel's table every bench that instantiates the integrator simulates its extracted layout,
which is Magic's extraction with the fingers of each device merged (layout/merge_fingers.py), and
every other block is a schematic with estimated wire loads. signoff's status column reads "on the
schematic" for these rows too, because the configuration is of kind models. The model rows come
from the real-number model with its parameters from block simulations at each corner, and the
logic rows from Icarus and the OpenROAD flow. doc/datasheet.rst gives the same run as minimum,
typical and maximum over the corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual TFT feedthrough, input-referred, best trim code at each corner, extracted integrator | at most 15 | 9.0039 | fC | tt | 2.9013 | 9.0039 | met on the schematic |
| Residual TFT feedthrough with mismatch, best trim code for each sample | at most 15 | 9.8868 | fC | tt sample 2 | 8.4421 | 9.8868 | met on the schematic |
| INL at the CDS output, nine charges over 10 to 90 % of full scale, best-fit line | at most 0.25 | 0.0070167 | % FS | ff_cold | 0.0052611 | 0.0070167 | met on the schematic |
| INL of the ramp over 10 to 90 % of its span, best-fit line | at most 0.25 | 0.0022961 | % FS | ff_cold | 0.0010653 | 0.0022961 | met on the schematic |
| Input-referred noise at Cdet = 50 pF, .noise weighted by the CDS response, integrator to CDS output | at most 2500 | 2153.5 | e- rms | ss_hot | 1869.9 | 2153.5 | met on the schematic |
| Whole-chain conversion of 0.08 pC less a dark conversion, typical corner | at least 94, at most 110 | 103 | codes | tt | 103 | 103 | met on the schematic |
| Whole-chain conversion of 0.08 pC less a dark conversion (102 codes within 8 LSB) | at least 94, at most 110 | 103 | codes | tt | 102 | 103 | met on the schematic |
| Whole-chain 0.08 pC conversion less dark, with mismatch | at least 94, at most 110 |  | codes |  |  |  | not measured |
| Conversion gain (CDS charge gain times ramp counts per volt) against its 27 C, 3.3 V value | at most 2 | 0.039 | % | ff_cold temp=85 vdd=3.0 | 0.0168 | 0.039 | met on the schematic |
| Integrator phase margin during reset, line attached, extracted integrator | at least 60 | 69.273 | deg | ff_cold | 69.273 | 75.471 | met on the schematic |
| Integrator phase margin while integrating, line attached | at least 60 | 108.93 | deg | ss_hot | 108.93 | 112.76 | met on the schematic |
| CDS amplifier phase margin, worst of its phases | at least 60 | 75.204 | deg | ff_cold | 75.204 | 81.967 | met on the schematic |
| Channel power over a whole line, analog and logic supplies | at most 3 | 1.2607 | mW | tt | 1.2607 | 1.2607 | met on the schematic |
| Real-number model against transistors, dark-subtracted code of the 0.08 pC conversion | at most 2 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| Self-checking bench of the conversion control around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routing violations of the conversion control in the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5 % derate | at least 0 | 1.7136 | ns | tt | 1.7136 | 1.7136 | met |
| Worst hold slack at the slow and fast corners, 5 % derate | at least 0 | 0.1169 | ns | tt | 0.1169 | 0.1169 | met |
| Stretch: noise 1500 e- rms or less | at most 1500 | 2153.5 | e- rms | ss_hot | 1869.9 | 2153.5 | missed on the schematic (stretch) |
| Stretch: 0.08 pC conversion within 4 LSB of 102 | at least 98, at most 106 | 103 | codes | tt | 102 | 103 | met on the schematic (stretch) |
| Dark conversion, before subtraction | no limit | 32 | codes | tt | 29 | 37 | measured on the schematic (stretch) |
| Integrator low-frequency loop gain while integrating, line attached | no limit | 47.305 | dB | tt | 45.244 | 48.786 | measured on the schematic (stretch) |
| Model: conversion at 25 % of full scale | no limit | 288 | codes | tt | 285 | 291 | measured on the schematic (stretch) |
| Model: conversion at 75 % of full scale | no limit | 800 | codes | tt | 798 | 803 | measured on the schematic (stretch) |
| Model: dark-subtracted 75 % over 25 % conversion (3 when linear) | no limit | 3 |  | tt | 3 | 3.0039 | measured on the schematic (stretch) |
| Model: dark offset | no limit | 32 | codes | tt | 29 | 35 | measured on the schematic (stretch) |
| Integrator OUT against VREF_INT at the reset-loop operating point | at most 50 | 0.016758 | mV | ss_hot | 0.011749 | 0.016758 | met on the schematic |
| Integrator OUT against VREF_INT at the integrating-loop operating point | at most 50 | 0.016762 | mV | ss_hot | 0.011748 | 0.016762 | met on the schematic |
| CDS output against VREF_CDS at the CDS loop operating point | at most 50 | 0.088523 | mV | ss_hot | 0.061768 | 0.088523 | met on the schematic |
| Integrator OUT against VREF_INT at the noise bench's operating point | at most 50 | 0.016765 | mV | ss_hot | 0.011749 | 0.016765 | met on the schematic |
| CDS output against VREF_CDS at the noise bench's operating point | at most 50 | 0.088523 | mV | ss_hot | 0.061768 | 0.088523 | met on the schematic |
| Lowest OUT at which the integrator OTA's gain is within 20 dB of its peak | at most 0.65 | 0.61251 | V | ss_hot | 0.50009 | 0.61251 | met on the schematic |
| Highest OUT at which the integrator OTA's gain is within 20 dB of its peak | at least 2.5 | 2.5673 | V | ss_hot | 2.5673 | 3.2054 | met on the schematic |
| Lowest OUT around both gate edges, best trim code, inside the OTA's swing | at least 0.65 | 0.66513 | V | ss_hot | 0.66513 | 0.70608 | met on the schematic |
| Highest OUT around both gate edges, best trim code, inside the OTA's swing | at most 2.5 | 0.92098 | V | ff_cold | 0.90033 | 0.92098 | met on the schematic |
| Integrator supply current at the reset operating point, 200 uA and its 10 uA bias | at most 210 | 198.58 | uA | ss_hot | 198.11 | 198.58 | met on the schematic |
| Integrator input-referred white noise of its MOS devices (OTA, bias and static switches) at 1 MHz | at most 6.5 | 6.132 | nV/rtHz | ss_hot | 6.132 | 6.132 | met on the schematic |
| Held CDS output of a dark line at x8, inside the CDS output swing | at least 0.6, at most 2.2 | 2.1867 | V | ff_cold | 2.1615 | 2.1867 | met on the schematic |
| CDS stage supply current over a line, against its 100 uA budget | at most 100 | 94.064 | uA | ff_cold | 92.337 | 94.064 | met on the schematic |
| LPF time constant with the CDS input as load (0.8 us nominal) | no limit | 0.8074 | us | tt | 0.65015 | 0.98696 | measured on the schematic (stretch) |
| Largest input difference decided wrongly, at INP 0.6, 1.4 and 2.3 V, rising and falling | at most 0.5 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Strobe to COMP at DVDD/2, under one count because the logic reads COMP one count after each strobe | at most 20 | 2.3154 | ns | ss_hot | 0.9358 | 2.3154 | met on the schematic |
| Decisions lost before the next strobe | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| Comparator supply current while strobed, 60 uA budget | at most 60 | 46.63 | uA | ff_cold | 42.682 | 46.63 | met on the schematic |
| Shifter falling delay, the slower edge, from 1.08 to 1.32 V into 3.0 to 3.6 V | at most 5 | 2.8759 | ns | ss_hot vdd=3.6 vddl=1.08 | 0.91329 | 2.8759 | met on the schematic |
| Shifter static current | at most 100 | 0.0064453 | nA | ss_hot | 1.5863e-05 | 0.0064453 | met on the schematic |
| Largest bias output error against 10 uA, into loads like the blocks' inputs | at most 0.5 | 0.0015852 | % | ff_cold | 0.00035621 | 0.0015852 | met on the schematic |
| Largest bias output change over its output voltage sweep | at most 0.5 | 0.00266 | % | ss_hot | 0.00075047 | 0.00266 | met on the schematic |
| Bias outputs within 1 % after a 10 us supply ramp | at most 10 | 5.9435 | us | ss_hot | 4.273 | 5.9435 | met on the schematic |
| Front end's charge gain at VCDS times the ramp's counts per volt, within 5 % of 1280 | at least 1216, at most 1344 | 1281.8 | codes/pC | ff_cold | 1280 | 1281.8 | met on the schematic |
| A 0.78 pC line at CF = 0.5 pF and x1 reads 1023 | at least 1023 | 1023 | codes | tt | 1023 | 1023 | met on the schematic |
| A 0.78 pC line sets OVR | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| A -30 fC line reads 0 | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| A -30 fC line sets UNR | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| No OVR or UNR on the dark and 0.08 pC lines, and no opposite flag at the range ends | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
| 0.08 pC read directly after a full-scale line, less the dark line | at least 94, at most 110 | 103 | codes | tt | 103 | 103 | met on the schematic |

The drawn integrator alone (signoff/integrator.toml, extracted layout, 29,469 um2) gave, in the same
run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator phase margin during reset, line attached, extracted layout | at least 60 | 69.273 | deg | ff_cold | 69.273 | 75.471 | met |

## Pins

| Pin | Domain | Function |
|---|---|---|
| IN | analog | integrator input, to the TFT data line |
| IBIAS | analog | 10 uA bias current into the channel |
| VREF_INT, VREF_CDS | analog | integrator (0.70 V) and CDS (2.20 V) reference levels |
| VRAMP0 | analog | ramp reset level (0.65 V), which sinks the ramp's 312.5 nA during reset |
| VPOS, VCAL | analog | canceller drive levels (1.70 V, 0.50 V) |
| AVDD, DVDD, VSS | supply | 3.3 V analog, 1.2 V logic, common ground |
| CLK, RST_N, START | logic in | 50 MHz count clock, asynchronous reset, line request |
| GAIN[1:0], CDSG[1:0], TRIM[4:0] | logic in | CF of 0.5, 1, 2 or 4 pF, CDS gain of x1, x2, x4 or x8, canceller trim |
| GATE | logic out | TFT gate request to the panel's gate driver |
| DOUT[9:0], VALID, OVR, UNR | logic out | Gray code, code valid, over range, under range |

The line takes 2700 counts of the 50 MHz clock from START: reset to count 300, the comparator is
auto-zeroed to count 480, the CDS samples the reset level at 500, the gate is on from 500 to 1300,
the CDS input opens at 1650 and the ramp runs from 1650. The comparator's hold latch is cleared
(CLR) whenever no strobe can come, before the ramp's release and from the capture on. The count table is the set of parameters of rtl/bulroic_ctrl.sv, and the benches
take their phase times from it.

## Coded range

The conversion gain is 1280 codes/pC at CF = 0.5 pF and x1, so 0.08 pC reads 102 codes above the
dark level and one code is 0.78 fC. The dark level sits about 32 codes up the ramp, so the coded
range ends near 0.77 pC, not at the 0.8 pC full scale of the integrator. A line that does not trip
by count 1023 reads 1023 with OVR set, and a comparator that has already tripped when the ramp
starts (a charge of the wrong sign) reads 0 with UNR set.

Lines up to twice full scale and of either sign are simulated on transistors at tt (rows
range_over_* and range_under_*). The one-line bench converts any charge and prints its code and
flags, and the analog trip time where COMP rises before VALID:
`signoff sim signoff/bulroic.toml line --corner tt --at q=1.2p`.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the logic for d_cosim, takes the control through the OpenROAD flow, extracts the drawn blocks and runs the whole-chain conversion at the typical corner |
| `make test` | builds everything, runs the measurement tests and the logic range-end test, then `signoff run` on each configuration in signoff/, the channel on six cores beside the drawn blocks on two |
| `make flow` | takes the control through the kit's stock OpenROAD flow (flow/logic_flow.py) and writes its power over one line for the power bench |
| `make layout` | draws the integrator, CDS stage, ramp and comparator into build/gds/ (the scripts under layout/) |
| `make extracted` | extracts each drawn block with Magic and merges the fingers of each device (build/merged/) |
| `make plot` | renders each layout into doc/BLOCK_layout.png |
| `make model-sweep` | runs the model bench at tt, then the real-number model over 0 to 0.8 pC at every GAIN, writing build/model/sweep.csv and its INL |
| `make plots` | draws the datasheet's curves from a signoff run folder and the model sweep (PLOT_RUN, PLOT_SWEEP, PLOT_OUT) |
| `make datasheet-tables` | writes doc/characteristics.rst from a signoff run folder (SHEET_RUN, RUN_NAME) |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and process ranges (crossings/crossings.toml), outside CI |

CI (.ci/run) installs what it uses and calls `make test`. The last run that ended, on commit
bff690b, took 5508 s on 8 cores, over the 60 minutes that CI must keep to. The whole-chain lines
set the time, because the comparator's latch and shifters take about 100 accepted time points a
strobe: a 1.6 pC line took 118,143 accepted points and 2168 s of analysis for its 1024 strobes,
against 26,066 points and 412 s for a dark and a 0.08 pC line together (``signoff sim`` of the line
and conversion benches at tt on the tree of commit 52de2ba, their run logs, while other
simulations shared the machine). The longest runs in the run
folders of the CI run on commit 8b9b509, read while it ran (minutes from the run's command to the
last write of its log, each on one core):

| Run | Minutes |
|---|---|
| conversion at ss_cold | 25.3 |
| range at tt (dark, 0.78 pC, 0.08 pC) | 46 |
| line at tt, 1.6 pC | 36 |
| conversion at ss_hot | 10.1 |
| conversion at tt, each mismatch sample | 9.3 to 9.5 |

The over-range lines are the project's rows and are queued after the runs of the locked rows, so
they start about 11 minutes into the run, and the range bench ended about 58 minutes in. The run
spent 3753 s in the channel's spec checks alone, so CI's 60 minutes are not kept yet; its faults were still running when these lines were written.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Python 3.11 with numpy and
pytest, KLayout's Python module (PYTHON_EXE, else python3), the IHP SG13G2 kit under PDK_ROOT,
OpenROAD-flow-scripts under FLOW_HOME with its Yosys and OpenROAD, and `signoff`, the sign-off
command of this machine, which runs the kit's DRC, Magic and Netgen. `make plots` also needs
matplotlib (with Pillow), which CI does not install because CI draws no plots.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending, the list of rows not yet met or not yet built.
