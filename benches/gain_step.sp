bulroic front-end charge step, a dark line then a 0.4 pC line

.include $ROOT/benches/frontend.spice

.param qstep=0.4p
.csparam t_line={t_line_end}
.csparam t_read={t_sin_end + 0.5 * (t_line_end - t_sin_end)}

xrowdark gd far panel_pixel q=0
xrowsig gs far panel_pixel q={qstep}
xgd rd dvdd gd panel_gate
xgs rs dvdd gs panel_gate
brd rd 0 v = time < t_line_end ? v(gate) : 0
brs rs 0 v = time >= t_line_end ? v(gate) : 0

.tran 10n {2 * t_line_end}

* both lines are read in the middle of the hold
.control
save vcds
run
let at_dark = t_read
let at_signal = t_line + t_read
meas tran dark find v(vcds) at=$&at_dark
meas tran signal find v(vcds) at=$&at_signal
let charge_gain_v_per_pc = (dark - signal) / 0.4
echo "charge_gain_v_per_pc $&charge_gain_v_per_pc" > gain_step.txt
print charge_gain_v_per_pc
.endc
.end
