ls_static testbench, a configuration bit set from its pin into the switch gates it drives

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}

* channel pin driven by the control, low until 1 us, high until 4 us
vsrc src 0 pwl(0 0 1u 0 1.0001u {vddl} 4u {vddl} 4.0001u 0)
rsrc src in 2k

xdut avdd 0 dvdd in out outb ls_static

* switch gates and wire, more than the largest bit (LPFT) carries
cout out 0 50f
coutb outb 0 50f

.tran 1n 7u

* outputs within 50 mV of their rails
.meas tran t_out_rise trig v(in) val={vddl/2} rise=1 targ v(out) val={vdd-0.05} rise=1
.meas tran t_outb_fall trig v(in) val={vddl/2} rise=1 targ v(outb) val=0.05 fall=1
.meas tran t_out_fall trig v(in) val={vddl/2} fall=1 targ v(out) val=0.05 fall=1
.meas tran t_outb_rise trig v(in) val={vddl/2} fall=1 targ v(outb) val={vdd-0.05} rise=1

.meas tran out_high find v(out) at=3.9u
.meas tran outb_low find v(outb) at=3.9u
.meas tran out_low find v(out) at=6.9u
.meas tran outb_high find v(outb) at=6.9u

.meas tran i_high avg i(vavdd) from=3u to=3.9u
.meas tran i_low avg i(vavdd) from=6u to=6.9u

.meas tran settle_ns param='max(max(t_out_rise, t_outb_fall), max(t_out_fall, t_outb_rise))*1e9'
.meas tran level_mv param='max(max(vdd-out_high, abs(outb_low)), max(abs(out_low), vdd-outb_high))*1e3'
.meas tran static_high_na param='abs(i_high)*1e9'
.meas tran static_low_na param='abs(i_low)*1e9'
.meas tran static_na param='max(abs(i_high), abs(i_low))*1e9'

.end
