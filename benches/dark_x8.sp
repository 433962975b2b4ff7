bulroic dark line at cds gain x8, VCDS level and cds supply current

.include $ROOT/benches/frontend.spice

.param cdsen0=0 cdsen1=0 cdsen2=0
.csparam t_line={t_line_end}
.csparam t_open={t_s1_end}
.csparam t_hold={t_sin_end}
.csparam t_read={t_sin_end + 0.5 * (t_line_end - t_sin_end)}
.csparam supply={vdd}

xrowdark gd far panel_pixel q=0
xgd gate dvdd gd panel_gate

.tran 10n {2 * t_line_end}

* the second line is measured, since it starts from the first one's held state as in a frame
.control
save vcds vavddcds#branch
run
let line_start = t_line
let line_open = t_line + t_open
let line_hold = t_line + t_hold
let line_read = t_line + t_read
let line_end = 2 * t_line
meas tran vcds_dark_v find v(vcds) at=$&line_read
meas tran vcds_hold_min_v min v(vcds) from=$&line_hold to=$&line_end
meas tran vcds_hold_max_v max v(vcds) from=$&line_hold to=$&line_end
meas tran vcds_line_min_v min v(vcds) from=$&line_open to=$&line_end
meas tran vcds_line_max_v max v(vcds) from=$&line_open to=$&line_end
meas tran supply_avg avg i(vavddcds) from=$&line_start to=$&line_end
let cds_supply_ua = -1e6 * supply_avg
let cds_power_mw = -1e3 * supply * supply_avg
print cds_supply_ua cds_power_mw
.endc
.end
