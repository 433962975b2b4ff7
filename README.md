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

RESULTS_TABLE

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

CI (.ci/run) installs what it uses and calls `make test`. CI_TIME

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Python 3.11 with numpy and
pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command of this machine.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending, the list of rows not yet met or not yet built.
