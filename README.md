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

The figures below come from the clean-clone CI run of commit 39bfe1c (HOME empty, 8 cores), read
from its run folders. The whole chain simulates the four drawn blocks extracted (Magic's
extraction with the fingers of each device merged) and the LPF, bias and level shifters as
schematics. The front-end benches (noise, cal) simulate the integrator and CDS stage extracted and
the LPF as a schematic, and lpf_tau the LPF schematic alone. Codes are decoded from DOUT, and net
is the 0.08 pC line less the dark line.

| Figure | Value | Run |
|---|---|---|
| Whole-chain 0.08 pC conversion less dark, tt | net 105 (dark 39, signal 144) | conversion, tt |
| The same at ss_hot, ss_cold and ff_cold | net 105, 104 and 105 (dark 44, 42 and 36) | conversion, each corner |
| The same in four mismatch samples at tt | net 105, 104, 105 and 105 | conversion, tt samples 1 to 4 |
| 0.78 pC line, then 0.08 pC read just after it | 1023 with OVR, then net 105 | range, tt (signoff/range.toml) |
| 1.6 pC line | 1023 with OVR, UNR low | line, tt (signoff/range.toml) |
| -30 fC and -0.8 pC lines | 0 with UNR, OVR low | line, tt (signoff/range.toml) |
| Calibration line at TRIM 16, CF = 2 pF, less dark | net 136 codes (127.7 to 141.1) | cal_line, tt |
| Real-number model against transistors | 1 LSB at tt, ss_cold and ff_cold, 2 at ss_hot (at most 2) | model, each corner |
| LPF time constant at LPF[1:0] = 00, 01, 10, 11, trimmed | 0.790 to 0.819, 1.283 to 1.328, 2.752 to 2.840, 3.237 to 3.342 us | lpf_tau, each corner |
| Noise at LPF[1:0] = 00 to 11 | 1742 to 1384 e- at tt, 1978 to 1624 e- at ss_hot | noise, tt and ss_hot |
| Calibration gain against a signal line's | -0.094 to -0.078 % (within 0.5 %) | cal, each corner |

The drawn blocks' own configurations, on their extracted layouts, all ended in SIGNOFF PASS:

| Configuration | Area (um2) | DRC, LVS | Rows on the extracted layout |
|---|---|---|---|
| signoff/integrator.toml | 29,412 | clean, match | pm_reset 69.5 to 74.7 deg (at least 60), layout fault caught |
| signoff/cds.toml | 13,699 | clean, match | pm_cds 69.7 to 77.0 deg (at least 60), layout fault caught |
| signoff/ramp.toml | 19,449 | clean, match | inl_ramp 0.00014 to 0.00020 % FS (at most 0.25) |
| signoff/comparator.toml | 10,177 | clean, match | line residual 0.011 to 0.035 mV in eight samples (at most 0.78), slope 0.99947 to 1.00172 (0.997 to 1.003), delay 3.89 to 9.28 ns (at most 20), 36.2 to 38.9 uA (at most 60), no hold error |

signoff/range.toml and signoff/bulroic.toml also ended in SIGNOFF PASS, with every row met at
every corner and in every mismatch run and all four of the channel's planted faults caught
(among them the ramp-bias slip against model_net_75, which read 776 codes at tt without it), and
CI exited 0 after 69 minutes, past the 60-minute bound (see Commands). signoff/pending is empty.
The block configurations' figures in the table above are from the CI run of commit 1dc8bfe, whose
blocks are the same.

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
| LPF[1:0], CAL | logic in | LPF time constant of 0.8, 1.3, 2.8 or 3.3 us, calibration line |
| LPFT[2:0] | logic in | LPF time-constant trim in twelfths, set once per part and held static (100 nominal) |
| GATE | logic out | TFT gate request to the panel's gate driver |
| DOUT[9:0], VALID, OVR, UNR | logic out | Gray code, code valid, over range, under range |

The line takes 2700 counts of the 50 MHz clock from START: reset to count 300, the comparator is
auto-zeroed to count 480, the CDS samples the reset level at 500, the gate is on from 500 to 1300,
the CDS input opens at 1650 and the ramp runs from 1650. That is the line at LPF[1:0] = 00. The
CDS input opens at 1870, 2525 and 2745 at the longer settings, and the ramp's 1050 counts follow, so
those lines take 2920, 3575 and 3795 counts. A calibration line keeps GATE low and CAN high from
count 500 to the line's end. The comparator's hold latch is cleared
(CLR) whenever no strobe can come, before the ramp's release and from the capture on. The count table is the set of parameters of rtl/bulroic_ctrl.sv, and the benches
take their phase times from it.

## Coded range

The conversion gain is 1280 codes/pC at CF = 0.5 pF and x1, so 0.08 pC reads 102 codes above the
dark level and one code is 0.78 fC. The dark level sits about 32 codes up the ramp, so the coded
range ends near 0.77 pC, not at the 0.8 pC full scale of the integrator. A line that does not trip
by count 1023 reads 1023 with OVR set, and a comparator that has already tripped when the ramp
starts (a charge of the wrong sign) reads 0 with UNR set.

Lines up to twice full scale and of either sign are simulated on transistors at tt (rows
range_over_* and range_under_* of signoff/range.toml). The one-line bench converts any charge and prints its code and
flags, and the analog trip time where COMP rises before VALID:
`signoff sim signoff/range.toml line --corner tt --at q=1.2p`.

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

CI (.ci/run) installs what it uses and calls `make test`. `make test` builds, runs the measurement
tests and then three sign-off streams side by side: signoff/range.toml on two threads (its two
over-range lines are the longest runs), signoff/bulroic.toml on five, and the drawn blocks'
configurations one after another on two. The whole-chain lines set the time. A line costs in
proportion to its strobes, about 80 accepted time points a strobe since the whole-chain harness
raised ngspice's charge floor to 20 fC (about 120 before), and each time point costs in proportion
to the channel's MOS count, most of it in evaluating the kit's PSP models. The five longest runs
of the CI run on commit 39bfe1c (minutes from the run's command to the last write of its log, on
one core each, with nine threads on eight cores):

| Run | Minutes |
|---|---|
| range at tt (dark, 0.78 pC, 0.08 pC) | 40.6 |
| line at tt, 1.6 pC | 35.3 |
| model at ss_cold (block runs, model and a whole-chain conversion) | 25.0 |
| model at ss_hot | 17.3 |
| conversion at ss_cold | 16.9 |

The 60-minute bound is not kept: that run took 69 minutes (4165 s from the start of `make test`),
of which the channel's faults took 968 s after its 3024 s of spec rows, and its runs summed to
about 420 minutes of one core. The CI run of commit 1dc8bfe, before the sixteen static
configuration bits moved to the six-MOS ls_static, took 91 minutes and about 515 core-minutes,
and the run of commit 57c433e, before the charge floor, the shorter comparator bench and the LPF
modes, 78 minutes and about 470.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Python 3.11 with numpy and
pytest, KLayout's Python module (PYTHON_EXE, else python3), the IHP SG13G2 kit under PDK_ROOT,
OpenROAD-flow-scripts under FLOW_HOME with its Yosys and OpenROAD, and `signoff`, the sign-off
command of this machine, which runs the kit's DRC, Magic and Netgen. `make plots` also needs
matplotlib (with Pillow), which CI does not install because CI draws no plots.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending, the list of rows not yet met or not yet built.
