ls_up testbench, DVDD edges at 50 MHz into about 20 fF of comparator clock input

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}

* logic output through the kit buffer that drives ls_up in the channel
* eight cycles, then IN held high from 170 ns and low from 400 ns
vsrc src 0 pwl(0 0 10n 0 10.1n {vddl} 20n {vddl} 20.1n 0 30n 0 30.1n {vddl} 40n {vddl} 40.1n 0
+ 50n 0 50.1n {vddl} 60n {vddl} 60.1n 0 70n 0 70.1n {vddl} 80n {vddl} 80.1n 0
+ 90n 0 90.1n {vddl} 100n {vddl} 100.1n 0 110n 0 110.1n {vddl} 120n {vddl} 120.1n 0
+ 130n 0 130.1n {vddl} 140n {vddl} 140.1n 0 150n 0 150.1n {vddl} 160n {vddl} 160.1n 0
+ 170n 0 170.1n {vddl} 400n {vddl} 400.1n 0 700n 0)
rsrc src a 500
xbuf in a dvdd 0 sg13g2_buf_2

xdut avdd 0 dvdd in out outb ls_up

* comparator clock input and wire
cout out 0 20f
coutb outb 0 20f

.tran 20p 700n

* fourth cycle, after start-up
.meas tran t_rise trig v(in) val={vddl/2} rise=4 targ v(out) val={vdd/2} rise=4
.meas tran t_fall trig v(in) val={vddl/2} fall=4 targ v(out) val={vdd/2} fall=4
.meas tran t_high trig v(out) val={vdd/2} rise=4 targ v(out) val={vdd/2} fall=4
.meas tran tb_rise trig v(in) val={vddl/2} fall=4 targ v(outb) val={vdd/2} rise=4
.meas tran tb_fall trig v(in) val={vddl/2} rise=4 targ v(outb) val={vdd/2} fall=4
.meas tran i_high avg i(vavdd) from=300n to=400n
.meas tran i_low avg i(vavdd) from=600n to=700n
.meas tran i_edges avg i(vavdd) from=50n to=150n

.meas tran delay_rise_ns param='t_rise*1e9'
.meas tran delay_fall_ns param='t_fall*1e9'
.meas tran delay_outb_rise_ns param='tb_rise*1e9'
.meas tran delay_outb_fall_ns param='tb_fall*1e9'
.meas tran duty_pct param='t_high/20n*100'
.meas tran static_high_na param='abs(i_high)*1e9'
.meas tran static_low_na param='abs(i_low)*1e9'
.meas tran static_na param='max(abs(i_high), abs(i_low))*1e9'
.meas tran toggle_ua param='abs(i_edges)*1e6'

.end
