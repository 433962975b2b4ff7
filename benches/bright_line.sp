bulroic front end, 0.08 pC read after a dark line and after a 0.78 pC line

.include $ROOT/benches/frontend.spice

* lines in order: dark, 0.08 pC, 0.78 pC, 0.08 pC, one pixel row each
xrow1 g1 far panel_pixel q=0
xrow2 g2 far panel_pixel q=0.08p
xrow3 g3 far panel_pixel q=0.78p
xrow4 g4 far panel_pixel q=0.08p
xgate1 r1 dvdd g1 panel_gate
xgate2 r2 dvdd g2 panel_gate
xgate3 r3 dvdd g3 panel_gate
xgate4 r4 dvdd g4 panel_gate
br1 r1 0 v = time < t_line_lpf ? v(gate) : 0
br2 r2 0 v = time >= t_line_lpf && time < 2 * t_line_lpf ? v(gate) : 0
br3 r3 0 v = time >= 2 * t_line_lpf && time < 3 * t_line_lpf ? v(gate) : 0
br4 r4 0 v = time >= 3 * t_line_lpf ? v(gate) : 0

.csparam t_line={t_line_lpf}
.csparam t_s1={t_s1_end}
.csparam t_sin={t_sin_lpf}
.csparam t_stop={4 * t_line_lpf}

.control
save out vlpf vcds
tran 10n $&t_stop

* held vcds near each line's end, after sin opens
let late = t_line - 100n
meas tran vcds_dark_v find v(vcds) at=$&late
let at = t_line + late
meas tran vcds_after_dark_v find v(vcds) at=$&at
let at = 2 * t_line + late
meas tran vcds_bright_v find v(vcds) at=$&at
let at = 3 * t_line + late
meas tran vcds_after_bright_v find v(vcds) at=$&at
let at = 2 * t_line + t_sin - 100n
meas tran out_bright_v find v(out) at=$&at

* lpf level as the cds samples the reset level
let at = t_line + t_s1 - 20n
meas tran vlpf_s1_after_dark find v(vlpf) at=$&at
let at = 3 * t_line + t_s1 - 20n
meas tran vlpf_s1_after_bright find v(vlpf) at=$&at
let lpf_residue_mv = 1000 * (vlpf_s1_after_bright - vlpf_s1_after_dark)

* 1 LSB is 1.5625 mV at vcds, and a residue of signal sign reads as extra code
let residue_signed_lsb = (vcds_after_dark_v - vcds_after_bright_v) / 1.5625e-3
let residue_lsb = abs(residue_signed_lsb)
print residue_lsb residue_signed_lsb lpf_residue_mv
.endc
.end
