bulroic front-end linearity, nine charges from 10 to 90 % of full scale

.include $ROOT/benches/frontend.spice

* row k is read by line k, with 0.08 pC (k + 1)
.param qstep=0.08p
xrow0 g0 far panel_pixel q={1 * qstep}
xrow1 g1 far panel_pixel q={2 * qstep}
xrow2 g2 far panel_pixel q={3 * qstep}
xrow3 g3 far panel_pixel q={4 * qstep}
xrow4 g4 far panel_pixel q={5 * qstep}
xrow5 g5 far panel_pixel q={6 * qstep}
xrow6 g6 far panel_pixel q={7 * qstep}
xrow7 g7 far panel_pixel q={8 * qstep}
xrow8 g8 far panel_pixel q={9 * qstep}
xg0 r0 dvdd g0 panel_gate
xg1 r1 dvdd g1 panel_gate
xg2 r2 dvdd g2 panel_gate
xg3 r3 dvdd g3 panel_gate
xg4 r4 dvdd g4 panel_gate
xg5 r5 dvdd g5 panel_gate
xg6 r6 dvdd g6 panel_gate
xg7 r7 dvdd g7 panel_gate
xg8 r8 dvdd g8 panel_gate
br0 r0 0 v = time < 1 * tperiod ? v(gate) : 0
br1 r1 0 v = time >= 1 * tperiod && time < 2 * tperiod ? v(gate) : 0
br2 r2 0 v = time >= 2 * tperiod && time < 3 * tperiod ? v(gate) : 0
br3 r3 0 v = time >= 3 * tperiod && time < 4 * tperiod ? v(gate) : 0
br4 r4 0 v = time >= 4 * tperiod && time < 5 * tperiod ? v(gate) : 0
br5 r5 0 v = time >= 5 * tperiod && time < 6 * tperiod ? v(gate) : 0
br6 r6 0 v = time >= 6 * tperiod && time < 7 * tperiod ? v(gate) : 0
br7 r7 0 v = time >= 7 * tperiod && time < 8 * tperiod ? v(gate) : 0
br8 r8 0 v = time >= 8 * tperiod && time < 9 * tperiod ? v(gate) : 0

.control
save vcds out vlpf in
tran 10n 270u
let line = 0
while line < 9
  let at = (line + 0.983333) * 30u
  let charge = (line + 1) * 0.08
  meas tran held find v(vcds) at=$&at
  echo "$&charge $&held" >> inl_cds.txt
  let line = line + 1
end
.endc
.end
