# bulroic

bulroic is one readout channel for an amorphous-silicon flat-panel X-ray detector in IHP SG13G2. It
integrates the charge of one TFT data line, cancels the TFT gate feedthrough at the integrator input,
band-limits the signal, removes the reset level by correlated double sampling and converts the result
with a single-slope ramp into a 10-bit Gray code. The analog runs from 3.0 to 3.6 V and the logic
from 1.08 to 1.32 V, from -20 to 85 C.

```
 pixel      line 1k, 50p              LPF 0.8 us           CDS x1 x2 x4 x8
  --/ TFT --+--/\/\--+-- IN [integrator] OUT --/\/\--+-- [cds] -- VCDS ------------+
  gate --||-+        |     CF 0.5 1 2 4 pF          = Clpf                          +-- [comparator] -- COMP
                     +-||-- canceller, 5-bit trim   [ramp] IBIAS/32 into Cramp -- VRAMP -+         |
                                                                            [logic] sequencer, Gray counter -- DOUT[9:0]
```

The design is a first cut. Its rows and their state are printed by every CI run, and the rows not
yet met or not yet built are listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the logic for d_cosim and runs the whole-chain conversion at the typical corner |
| `make test` | builds everything, runs the measurement tests and the logic range-end test, then `signoff run` on each configuration in signoff/ |

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Python 3.11 with numpy and
pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command of this machine. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending.
