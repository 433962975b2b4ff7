bulroic front-end linearity, nine charges from 10 to 90 % of full scale

.include $ROOT/benches/frontend.spice

* line k reads row k, which holds 0.08 pC (k + 1)
.param qstep=0.08p
.csparam t_line={t_line_end}
.csparam t_read={t_sin_end + 0.5 * (t_line_end - t_sin_end)}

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
br0 r0 0 v = time < 1 * t_line_end ? v(gate) : 0
br1 r1 0 v = time >= 1 * t_line_end && time < 2 * t_line_end ? v(gate) : 0
br2 r2 0 v = time >= 2 * t_line_end && time < 3 * t_line_end ? v(gate) : 0
br3 r3 0 v = time >= 3 * t_line_end && time < 4 * t_line_end ? v(gate) : 0
br4 r4 0 v = time >= 4 * t_line_end && time < 5 * t_line_end ? v(gate) : 0
br5 r5 0 v = time >= 5 * t_line_end && time < 6 * t_line_end ? v(gate) : 0
br6 r6 0 v = time >= 6 * t_line_end && time < 7 * t_line_end ? v(gate) : 0
br7 r7 0 v = time >= 7 * t_line_end && time < 8 * t_line_end ? v(gate) : 0
br8 r8 0 v = time >= 8 * t_line_end && time < 9 * t_line_end ? v(gate) : 0

.tran 10n {9 * t_line_end}

* VCDS is read in the middle of each hold, while the ramp would be running
.control
save vcds
run
echo "charge vcds" > inl_cds.txt
let line = 0
while line < 9
  let at = line * t_line + t_read
  let charge = (line + 1) * 0.08
  meas tran held find v(vcds) at=$&at
  echo "$&charge $&held" >> inl_cds.txt
  let line = line + 1
end
.endc
.end
