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

The design is a first cut on schematics. No block is drawn yet, so every transistor figure below
comes from the schematic with estimated wire loads.

## Results

The table is the one that `signoff run signoff/bulroic.toml` wrote in the clean-clone CI run of 2026-12-22 on commit b1970a4, which ended SIGNOFF OPEN with every failing item in signoff/pending. Every transistor figure is from the schematics with estimated wire loads (no block is drawn and no model exists yet), and rows marked not measured are not built yet and stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual TFT feedthrough, input-referred, best trim code at each corner, extracted integrator | at most 15 | 8.037 | fC | tt | 3.1049 | 8.037 | met on the schematic |
| Residual TFT feedthrough with mismatch, best trim code for each sample | at most 15 | 8.8115 | fC | tt sample 6 | 7.2039 | 8.8115 | met on the schematic |
| INL at the CDS output, nine charges over 10 to 90 % of full scale, best-fit line | at most 0.25 | 0.0068111 | % FS | ff_cold | 0.0048597 | 0.0068111 | met on the schematic |
| INL of the ramp over 10 to 90 % of its span, best-fit line | at most 0.25 | 0.0022961 | % FS | ff_cold | 0.0010653 | 0.0022961 | met on the schematic |
| Input-referred noise at Cdet = 50 pF, .noise weighted by the CDS response, integrator to CDS output | at most 2500 | 2168.8 | e- rms | ss_hot | 1883.5 | 2168.8 | met on the schematic |
| Whole-chain conversion of 0.08 pC less a dark conversion, typical corner | at least 94, at most 110 | 102 | codes | tt | 102 | 102 | met on the schematic |
| Whole-chain conversion of 0.08 pC less a dark conversion (102 codes within 8 LSB) | at least 94, at most 110 | 102 | codes | tt | 102 | 102 | met on the schematic |
| Whole-chain 0.08 pC conversion less dark, with mismatch | at least 94, at most 110 | 99 | codes | tt sample 2 | 99 | 103 | met on the schematic |
| Conversion gain (CDS charge gain times ramp counts per volt) against its 27 C, 3.3 V value | at most 2 | 0.0392 | % | ff_cold temp=85 vdd=3.0 | 0.0164 | 0.0392 | met on the schematic |
| Integrator phase margin during reset, line attached, extracted integrator | at least 60 | 73.294 | deg | ff_cold | 73.294 | 79.479 | met on the schematic |
| Integrator phase margin while integrating, line attached | at least 60 | 109.93 | deg | ss_hot | 109.93 | 114.24 | met on the schematic |
| CDS amplifier phase margin, worst of its phases | at least 60 | 75.204 | deg | ff_cold | 75.204 | 81.967 | met on the schematic |
| Channel power over a whole line, analog and logic supplies | at most 3 | 1.2901 | mW | tt | 1.2901 | 1.2901 | met on the schematic |
| Real-number model against transistors, dark-subtracted code of the 0.08 pC conversion | at most 2 |  | LSB |  |  |  | not measured |
| Self-checking bench of the conversion control around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Routing violations of the conversion control in the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Stretch: noise 1500 e- rms or less | at most 1500 | 2168.8 | e- rms | ss_hot | 1883.5 | 2168.8 | missed on the schematic (stretch) |
| Stretch: 0.08 pC conversion within 4 LSB of 102 | at least 98, at most 106 | 102 | codes | tt | 102 | 102 | met on the schematic (stretch) |
| Dark conversion, before subtraction | no limit | 32 | codes | tt | 29 | 36 | measured on the schematic (stretch) |
| Integrator low-frequency loop gain while integrating, line attached | no limit | 48.75 | dB | tt | 46.28 | 50.325 | measured on the schematic (stretch) |
| Model: conversion at 25 % of full scale | no limit |  | codes |  |  |  | not measured (stretch) |
| Model: conversion at 75 % of full scale | no limit |  | codes |  |  |  | not measured (stretch) |
| Model: dark-subtracted 75 % over 25 % conversion (3 when linear) | no limit |  |  |  |  |  | not measured (stretch) |
| Model: dark offset | no limit |  | codes |  |  |  | not measured (stretch) |
| Integrator OUT against VREF_INT at the reset-loop operating point | at most 50 | 0.016758 | mV | ss_hot | 0.011749 | 0.016758 | met on the schematic |
| Integrator OUT against VREF_INT at the integrating-loop operating point | at most 50 | 0.016762 | mV | ss_hot | 0.011748 | 0.016762 | met on the schematic |
| CDS output against VREF_CDS at the CDS loop operating point | at most 50 | 0.088523 | mV | ss_hot | 0.061768 | 0.088523 | met on the schematic |
| Integrator OUT against VREF_INT at the noise bench's operating point | at most 50 | 0.016765 | mV | ss_hot | 0.011749 | 0.016765 | met on the schematic |
| CDS output against VREF_CDS at the noise bench's operating point | at most 50 | 0.088523 | mV | ss_hot | 0.061768 | 0.088523 | met on the schematic |
| Integrator supply current at the reset operating point, 200 uA and its 10 uA bias | at most 210 | 198.58 | uA | ss_hot | 198.11 | 198.58 | met on the schematic |
| Integrator OTA input-referred white noise at 1 MHz | at most 6.5 | 6.154 | nV/rtHz | ss_hot | 6.154 | 6.154 | met on the schematic |
| Held CDS output of a dark line at x8, inside the CDS output swing | at least 0.6, at most 2.2 | 2.1878 | V | ff_cold | 2.1708 | 2.1878 | met on the schematic |
| CDS stage supply current over a line, against its 100 uA budget | at most 100 | 94.297 | uA | ff_cold | 92.503 | 94.297 | met on the schematic |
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
| A 0.78 pC line at CF = 0.5 pF and x1 reads 1023 | at least 1023 | 1023 | codes | tt | 1023 | 1023 | met on the schematic |
| A 0.78 pC line sets OVR | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| A -30 fC line reads 0 | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| A -30 fC line sets UNR | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| No OVR or UNR on the dark and 0.08 pC lines, and no opposite flag at the range ends | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
| 0.08 pC read directly after a full-scale line, less the dark line | at least 94, at most 110 | 102 | codes | tt | 102 | 102 | met on the schematic |

## Pins

| Pin | Domain | Function |
|---|---|---|
| IN | analog | integrator input, to the TFT data line |
| IBIAS | analog | 10 uA bias current into the channel |
| VREF_INT, VREF_CDS | analog | integrator (0.70 V) and CDS (2.20 V) reference levels |
| VRAMP0 | analog | ramp start level (2.25 V) |
| VPOS, VCAL | analog | canceller drive levels (1.70 V, 0.50 V) |
| AVDD, DVDD, VSS | supply | 3.3 V analog, 1.2 V logic, common ground |
| CLK, RST_N, START | logic in | 50 MHz count clock, asynchronous reset, line request |
| GAIN[1:0], CDSG[1:0], TRIM[4:0] | logic in | CF of 0.5, 1, 2 or 4 pF, CDS gain of x1, x2, x4 or x8, canceller trim |
| GATE | logic out | TFT gate request to the panel's gate driver |
| DOUT[9:0], VALID, OVR, UNR | logic out | Gray code, code valid, over range, under range |

The line takes 2700 counts of the 50 MHz clock from START: reset to count 300, the CDS samples
the reset level at 500, the gate is on from 500 to 1300, the CDS input opens at 1650 and the ramp
runs from 1650. The count table is the set of parameters of rtl/bulroic_ctrl.sv, and the benches
take their phase times from it.

## Coded range

The conversion gain is 1280 codes/pC at CF = 0.5 pF and x1, so 0.08 pC reads 102 codes above the
dark level and one code is 0.78 fC. The dark level sits about 32 codes up the ramp, so the coded
range ends near 0.77 pC, not at the 0.8 pC full scale of the integrator. A line that does not trip
by count 1023 reads 1023 with OVR set, and a comparator that has already tripped when the ramp
starts (a charge of the wrong sign) reads 0 with UNR set.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the logic for d_cosim and runs the whole-chain conversion at the typical corner, printing the dark, signal and net codes |
| `make test` | builds everything, runs the measurement tests and the logic range-end test, then `signoff run` on each configuration in signoff/ |

CI (.ci/run) installs what it uses and calls `make test`. That run took 3768 s on 8 cores, against an aim of 30 minutes. Its longest bench is the range bench at tt (four whole-chain lines, one of them counting to 1023), which took about 50 minutes of the hour and sets the wall time; shortening it is open.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Python 3.11 with numpy and
pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command of this machine.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending, the list of rows not yet met or not yet built.
