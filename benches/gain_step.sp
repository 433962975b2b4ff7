bulroic front-end charge step, a dark line then a 0.4 pC line

.include $ROOT/benches/frontend.spice

.param qstep=0.4p
xrowdark gd far panel_pixel q=0
xrowsig gs far panel_pixel q={qstep}
xgd rd dvdd gd panel_gate
xgs rs dvdd gs panel_gate
brd rd 0 v = time < tperiod ? v(gate) : 0
brs rs 0 v = time >= tperiod ? v(gate) : 0

.control
save vcds
tran 10n 60u
meas tran dark find v(vcds) at=29.5u
meas tran signal find v(vcds) at=59.5u
let charge_gain_v_per_pc = (dark - signal) / 0.4
echo "charge_gain_v_per_pc $&charge_gain_v_per_pc" > gain_step.txt
.endc
.end
