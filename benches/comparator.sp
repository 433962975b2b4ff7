comparator testbench, strobed decisions on a ramp that falls, rises and falls through INP

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}

* gated 50 MHz strobe at DVDD, 19 counts from 200 ns
vstrobe strobe_s 0 pulse(0 {vddl} 200n 0.1n 0.1n 9.9n 20n 19)
rstrobe strobe_s strobe 500

* ramp reset, released 5 ns before the first strobe
.model ramp_reset sw vt=0.5 vh=0.1 ron=1k roff=1e15
vreset reset 0 pwl(0 1 195n 1 196n 0)

* one channel's converter: kit buffer, ls_up, CDS output, ramp capacitor and the logic input.
* The ramp reverses at 372 and 472 ns. With these starting offsets every crossing is strobed
* at about 0.5 mV of overdrive on either side, and at 0.25 mV for the seventh and eighth.
* The ninth starts 10 mV below INP and never crosses, so COMP is high from the first strobe.
.subckt slice avddc avdd dvdd strobe reset inp inn clk outl params: vin=1.4 offset=7.43m
xbuf strobe_d strobe dvdd 0 sg13g2_buf_2
xls avdd 0 dvdd strobe_d clk clkb ls_up
ib avddc ib 10u
vhold hold 0 {vin}
rhold hold inp 10k
chold inp 0 2p
cramp inn 0 4p
vstart start 0 {vin + offset}
sreset start inn reset 0 ramp_reset
iramp inn 0 pwl(0 0 200n 0 201n 312.5n 371.5n 312.5n 372.5n -312.5n 471.5n -312.5n 472.5n 312.5n)
xdut avddc 0 inp inn clk clkb ib dvdd outl comparator
xlogic logic outl dvdd 0 sg13g2_buf_1
.ends

vcmp1 avdd1 0 {vdd}
vcmp2 avdd2 0 {vdd}
vcmp3 avdd3 0 {vdd}
vcmp4 avdd4 0 {vdd}
vcmp5 avdd5 0 {vdd}
vcmp6 avdd6 0 {vdd}
vcmp7 avdd7 0 {vdd}
vcmp8 avdd8 0 {vdd}
vcmp9 avdd9 0 {vdd}
xs1 avdd1 avdd dvdd strobe reset inp1 inn1 clk1 outl1 slice vin=0.6 offset=7.43m
xs2 avdd2 avdd dvdd strobe reset inp2 inn2 clk2 outl2 slice vin=0.6 offset=6.79m
xs3 avdd3 avdd dvdd strobe reset inp3 inn3 clk3 outl3 slice vin=1.4 offset=7.43m
xs4 avdd4 avdd dvdd strobe reset inp4 inn4 clk4 outl4 slice vin=1.4 offset=6.79m
xs5 avdd5 avdd dvdd strobe reset inp5 inn5 clk5 outl5 slice vin=2.3 offset=7.43m
xs6 avdd6 avdd dvdd strobe reset inp6 inn6 clk6 outl6 slice vin=2.3 offset=6.79m
xs7 avdd7 avdd dvdd strobe reset inp7 inn7 clk7 outl7 slice vin=1.4 offset=7.57m
xs8 avdd8 avdd dvdd strobe reset inp8 inn8 clk8 outl8 slice vin=1.4 offset=6.54m
xs9 avdd9 avdd dvdd strobe reset inp9 inn9 clk9 outl9 slice vin=1.4 offset=-10m

* The run starts from zero rather than an operating point, which fails for nine latches under
* some mismatch draws. The first 200 ns settle every block before the first strobe, and the
* strobe edges are counted from 150 ns, past the shifter's start-up pulse.
.control
save avdd dvdd inp1 inn1 clk1 outl1 inp2 inn2 clk2 outl2 inp3 inn3 clk3 outl3
+ inp4 inn4 clk4 outl4 inp5 inn5 clk5 outl5 inp6 inn6 clk6 outl6 inp7 inn7 clk7 outl7
+ inp8 inn8 clk8 outl8 inp9 inn9 clk9 outl9 i(vcmp1) i(vcmp2) i(vcmp3) i(vcmp4) i(vcmp5) i(vcmp6)
+ i(vcmp7) i(vcmp8) i(vcmp9)
tran 20p 1u 0 50p uic
meas tran vdd_v find v(avdd) at=100n
meas tran vddl_v find v(dvdd) at=100n
let half = vdd_v / 2
let halfl = vddl_v / 2

* every strobe: input difference, decision just before the next strobe, hold across the precharge
let trip_err_mv = 0
let wrong = 0
let hold_errors = 0
let delay_rise_ns = 0
let delay_fall_ns = 0
let kick_mv = 0
let comp_ua = 0
let idle_ua = 0
let inn_cap_ff = 0
let level_err = vector(3) * 0
let level = vector(9)
let level[0] = 0
let level[1] = 0
let level[2] = 1
let level[3] = 1
let level[4] = 2
let level[5] = 2
let level[6] = 1
let level[7] = 1
let level[8] = 1
let overdrive_mv = 0
let fine_mv = 1e3
let n = 1
while n <= 9
  let previous = 0
  let closest = 1e3
  let k = 1
  while k <= 19
    meas tran tk when v(clk$&n)=$&half rise=$&k td=150n
    meas tran vn find v(inn$&n) at=$&tk
    meas tran vp find v(inp$&n) at=$&tk
    let ek = (vn - vp) * 1e3
    let early = tk + 9.5e-9
    let late = tk + 19e-9
    meas tran dearly find v(outl$&n) at=$&early
    meas tran dlate find v(outl$&n) at=$&late
    let closest = min(closest, abs(ek))
    let high = dlate gt halfl
    let held = dearly gt halfl
    if high ne (ek lt 0)
      let wrong = wrong + 1
      let trip_err_mv = max(trip_err_mv, abs(ek))
      let index = level[n - 1]
      let level_err[index] = max(level_err[index], abs(ek))
    end
    if high ne held
      let hold_errors = hold_errors + 1
    end
    if high ne previous
      meas tran tc when v(outl$&n)=$&halfl cross=1 td=$&tk
      if high
        let delay_rise_ns = max(delay_rise_ns, (tc - tk) * 1e9)
      else
        let delay_fall_ns = max(delay_fall_ns, (tc - tk) * 1e9)
      end
    end
    let previous = high
    let k = k + 1
  end

  if n lt 9
    let overdrive_mv = max(overdrive_mv, closest)
    let fine_mv = min(fine_mv, closest)
  end
  meas tran vset find v(inp$&n) at=199n
  meas tran kmax max v(inp$&n) from=200n to=580n
  meas tran kmin min v(inp$&n) from=200n to=580n
  let kick_mv = max(kick_mv, max(kmax - vset, vset - kmin) * 1e3)
  meas tran ion avg i(vcmp$&n) from=200n to=580n
  meas tran ioff avg i(vcmp$&n) from=900n to=1u
  let comp_ua = max(comp_ua, -ion * 1e6)
  let idle_ua = max(idle_ua, -ioff * 1e6)
  meas tran va find v(inn$&n) at=212n
  meas tran vb find v(inn$&n) at=352n
  let inn_cap_ff = max(inn_cap_ff, (312.5e-9 * 140e-9 / (va - vb) - 4e-12) * 1e15)
  let n = n + 1
end

* the latch clears itself once the strobes stop, 570 ns here
meas tran outl_idle_v find v(outl1) at=1u
let clear_ns = 1e3
if outl_idle_v lt halfl
  meas tran tclear when v(outl1)=$&halfl fall=1 from=580n
  let clear_ns = (tclear - 570e-9) * 1e9
end
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let err_0v6_mv = level_err[0]
let err_1v4_mv = level_err[1]
let err_2v3_mv = level_err[2]
print trip_err_mv err_0v6_mv err_1v4_mv err_2v3_mv overdrive_mv fine_mv wrong hold_errors
print delay_ns delay_rise_ns delay_fall_ns kick_mv inn_cap_ff comp_ua idle_ua clear_ns
.endc

.end
