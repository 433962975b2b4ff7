* panel bench models: pixel (tft ron 4 Meg, cpd 0.7 pF, cgd 20 fF; q = charge preset in C, pixel starts at vref - q/cpd), data line (1 kOhm then 50 pF), gate driver (dvdd-level request to -5 / +15 V, rc edges of tau 0.45 us, 1 us from 10 to 90 %)

.subckt panel_pixel GATE COL vref=0.7 q=0 cpd=0.7p cgd=20f ron=4meg
cpd pix 0 {cpd}
cgd GATE COL {cgd}
* channel conductance ramps from zero at 0 V of gate to 1/ron at 10 V and above, so the off tft holds the preset exactly
btft pix COL i = min(max(v(GATE) / 10, 0), 1) * (v(pix) - v(COL)) / ron
* preset: holds the pixel at its charge for the first 100 ns, then lets go, so the operating point
* is well conditioned and nothing leaks during the lines
bpreset pix preset i = (time < 1e-7 ? 1e-6 : 0) * (v(pix) - v(preset))
vpreset preset 0 {vref - q / cpd}
.ends panel_pixel

* all the resistance on the integrator side, so above about 3 MHz the line looks like 1 kOhm into IN
.subckt panel_line IN FAR rline=1k cline=50p
rline IN FAR {rline}
cline FAR 0 {cline}
.ends panel_line

.subckt panel_gate REQ DVDD GATE vlow=-5 vhigh=15 tau=0.45u
bdrive drive 0 v = vlow + (vhigh - vlow) * 0.5 * (1 + tanh((v(REQ) - 0.5 * v(DVDD)) / 0.02))
rdrive drive GATE {tau / 10p}
cdrive GATE 0 10p
.ends panel_gate
