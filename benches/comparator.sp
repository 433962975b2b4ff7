comparator testbench, trip level of the ramp against the held CDS output, delay, hold and current

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}

* phases at DVDD: auto-zero to 0.6 us, clear to 0.85 us and again from t_clear, strobes in between
.param t_clear=2.1u strobes=59
vaz az_s 0 pwl(0 {vddl} 0.6u {vddl} 0.6001u 0)
vclr clr_s 0 pwl(0 {vddl} 0.85u {vddl} 0.8501u 0 {t_clear} 0 {t_clear + 0.1n} {vddl})
vstrobe strobe_s 0 pulse(0 {vddl} 0.91u 0.1n 0.1n 9.9n 20n {strobes})
raz az_s az 500
rclr clr_s clr 500
rstrobe strobe_s strobe 500

* The auto-zero and clear shifters are shared by the slices, since their timing is not measured.
xba az_d az dvdd 0 sg13g2_buf_2
xla avdd 0 dvdd az_d az_h azb_h ls_up
xbr clr_d clr dvdd 0 sg13g2_buf_2
xlr avdd 0 dvdd clr_d clr_h clrb_h ls_up

* ramp reset released, and its current enabled, 10 ns before the first strobe
.model ramp_reset sw vt=0.5 vh=0.1 ron=1k roff=1e15
vreset reset 0 pwl(0 1 0.9u 1 0.901u 0)
vgate gate 0 pwl(0 0 0.9u 0 0.901u 1)

* One channel's converter: kit buffer and ls_up for the strobe, the CDS output held through
* 10 kOhm with 2 pF, the ramp capacitor and the logic input. The CDS output sits at its reset
* level during the auto-zero and then moves to vin. The reset level of the ramp steps 50 mV
* down before the release, as the ramp block's pedestal step does, so that a trip near VRAMP0
* is still resolved. The ramp runs at ifast up to 15 mV short of vtarget, at imid up to vtarget
* and at islow beyond it. With rev = 1 it falls at about 3 mV a count once OUTL is high, so that
* later strobes decide the other way.
.subckt slice avddc avdd dvdd az_h azb_h clr_h strobe reset gate vcds ramp clk outl
+ params: vin=1.4 vtarget=1 ifast=20u imid=212n islow=20n rev=0
xbc strobe_d strobe dvdd 0 sg13g2_buf_2
xlc avdd 0 dvdd strobe_d clk clkb ls_up
ib avddc ib 10u
vhold hold 0 pwl(0 2.2 0.65u 2.2 0.75u {vin})
rhold hold vcds 10k
chold vcds 0 2p
cramp ramp 0 4p
vstart start 0 pwl(0 0.65 0.8u 0.65 0.801u 0.6)
sreset start ramp reset 0 ramp_reset
bramp 0 ramp i = v(gate) * ({islow} + ({imid} - {islow}) * 0.5 * (1 - tanh((v(ramp) - {vtarget}) / 0.3m))
+ + ({ifast} - {imid}) * 0.5 * (1 - tanh((v(ramp) - {vtarget} + 15m) / 0.3m))
+ - {rev} * 950n * 0.5 * (1 + tanh((v(outl) - {vddl / 2}) / 20m)))
xdut avddc 0 vcds ramp az_h azb_h clk clkb clr_h ib dvdd outl comparator
xlogic logic outl dvdd 0 sg13g2_buf_1
.ends

* First pass: the ramp at 1 mV a count from 27 mV short of the ideal trip, and the dark
* level at the real 1.5625 mV a count, falling back after its trip. Second pass: 1 mV a count
* from 18.5 mV and 0.1 mV a count from 3.5 mV short of the first pass's trip. A trip within
* 15 counts of the slow part's start counts as unresolved.
* The fast part lifts the CDS output by a few mV through Ca and 10 kOhm, so it ends 15 counts
* before the slow part.
.param vin1=0.65 vin2=1.0 vin3=1.4 vin4=1.8 vin5=2.2
.param vt1={0.65 + 2.2 - vin1 - 12m} vt2={0.65 + 2.2 - vin2 - 12m} vt3={0.65 + 2.2 - vin3 - 12m}
.param vt4={0.65 + 2.2 - vin4 - 12m} vt5=0 slow=212n slow5=312.5n mid5=312.5n fast5=312.5n rev5=1
vcmp1 avdd1 0 {vdd}
vcmp2 avdd2 0 {vdd}
vcmp3 avdd3 0 {vdd}
vcmp4 avdd4 0 {vdd}
vcmp5 avdd5 0 {vdd}
xs1 avdd1 avdd dvdd az_h azb_h clr_h strobe reset gate vcds1 ramp1 clk1 outl1 slice
+ vin={vin1} vtarget={vt1} islow={slow}
xs2 avdd2 avdd dvdd az_h azb_h clr_h strobe reset gate vcds2 ramp2 clk2 outl2 slice
+ vin={vin2} vtarget={vt2} islow={slow}
xs3 avdd3 avdd dvdd az_h azb_h clr_h strobe reset gate vcds3 ramp3 clk3 outl3 slice
+ vin={vin3} vtarget={vt3} islow={slow}
xs4 avdd4 avdd dvdd az_h azb_h clr_h strobe reset gate vcds4 ramp4 clk4 outl4 slice
+ vin={vin4} vtarget={vt4} islow={slow}
xs5 avdd5 avdd dvdd az_h azb_h clr_h strobe reset gate vcds5 ramp5 clk5 outl5 slice
+ vin={vin5} vtarget={vt5} ifast={fast5} imid={mid5} islow={slow5} rev={rev5}

.control
save avdd dvdd clk1 clk2 clk3 clk4 clk5 outl1 outl2 outl3 outl4 outl5
+ ramp1 ramp2 ramp3 ramp4 ramp5 vcds1 vcds2 vcds3 vcds4 vcds5
+ xs1.xdut.set xs2.xdut.set xs3.xdut.set xs4.xdut.set xs5.xdut.set
+ i(vcmp1) i(vcmp2) i(vcmp3) i(vcmp4) i(vcmp5)

* results live in the const plot and are updated by element, since a plain let inside a
* pass would make a new vector in that pass's plot
* result: delay_ns, hold_errors, window_errors, comp_ua, trip_fast_mv, ramp_load_ff
let vin = vector(5)
let trip = vector(5)
let coarse = vector(5)
let result = vector(6) * 0

let pass = 1
while pass <= 2
  if pass eq 1
    let t_stop = 2.2e-6
  else
    let t_stop = 2.65e-6
  end
  let t_clear = t_stop - 0.1e-6
  tran 0.1n $&t_stop 0 10n uic
  meas tran vdd_v find v(avdd) at=0.5u
  meas tran vddl_v find v(dvdd) at=0.5u
  let half = vdd_v / 2
  let halfl = vddl_v / 2
  let set1 = v(xs1.xdut.set)
  let set2 = v(xs2.xdut.set)
  let set3 = v(xs3.xdut.set)
  let set4 = v(xs4.xdut.set)
  let set5 = v(xs5.xdut.set)

  * each slice: the strobe whose decision sets the hold latch, the ramp and CDS output there,
  * delay to OUTL, the decision held to the clear, and the clear itself
  let n = 1
  while n <= 5
    meas tran tset when set$&n=$&half rise=1 from=0.88u
    let window = tset - 25e-9
    meas tran tk when v(clk$&n)=$&half rise=last from=$&window to=$&tset
    meas tran tc when v(outl$&n)=$&halfl rise=1 from=0.88u
    let result[0] = max(result[0], (tc - tk) * 1e9)
    meas tran v0 find v(ramp$&n) at=0.5u
    meas tran vk find v(ramp$&n) at=$&tk
    let before = tk - 1e-9
    meas tran vc find v(vcds$&n) at=$&before
    if pass eq 1
      let coarse[n - 1] = vk - v0
      if n eq 5
        let result[4] = (vk - v0) * 1e3
      end
    else
      let vin[n - 1] = vc
      let trip[n - 1] = (vk - v0) * 1e3
      if vk - v0 lt coarse[n - 1] - 2e-3
        let result[2] = result[2] + 1
      end
    end

    meas tran early max v(outl$&n) from=0.5u to=0.85u
    let held_from = tk + 20e-9
    meas tran held min v(outl$&n) from=$&held_from to=$&t_clear
    let after = t_stop - 5e-9
    meas tran cleared find v(outl$&n) at=$&after
    if early gt halfl
      let result[1] = result[1] + 1
    end
    if held lt halfl
      let result[1] = result[1] + 1
    end
    if cleared gt halfl
      let result[1] = result[1] + 1
    end

    meas tran ion avg i(vcmp$&n) from=1.0u to=1.2u
    let result[3] = max(result[3], -ion * 1e6)
    let n = n + 1
  end

  if pass eq 1
    * load on the ramp during the conversion, from the dark slice's slope at the real rate
    meas tran va find v(ramp5) at=0.95u
    meas tran vb find v(ramp5) at=1.35u
    let result[5] = (312.5e-9 * 0.4e-6 / (vb - va) - 4e-12) * 1e15

    let v1 = 0.65 + coarse[0] - 3.5e-3
    let v2 = 0.65 + coarse[1] - 3.5e-3
    let v3 = 0.65 + coarse[2] - 3.5e-3
    let v4 = 0.65 + coarse[3] - 3.5e-3
    let v5 = 0.65 + coarse[4] - 3.5e-3
    alterparam vt1=$&v1
    alterparam vt2=$&v2
    alterparam vt3=$&v3
    alterparam vt4=$&v4
    alterparam vt5=$&v5
    alterparam slow=20n
    alterparam slow5=20n
    alterparam mid5=212n
    alterparam fast5=20u
    alterparam rev5=0
    alterparam t_clear=2.55u
    alterparam strobes=81
    reset
  end
  let pass = pass + 1
end

setplot const
let delay_ns = result[0]
let hold_errors = result[1]
let window_errors = result[2]
let comp_ua = result[3]
let trip_fast_mv = result[4]
let ramp_load_ff = result[5]

* best-fit line of the trip level against the CDS output; the trip falls as VCDS rises,
* so the slope is printed with its sign turned, +1 for equal arrays
let mx = mean(vin)
let my = mean(trip)
let dx = vin - mx
let gain = mean(dx * (trip - my)) / mean(dx * dx)
let line = my + gain * dx
let residual_mv = vecmax(abs(trip - line))
let slope = -gain / 1e3

* a trip outside the slow part of the ramp is not resolved, so the fit must not pass
if window_errors gt 0
  let residual_mv = 1e3
  let slope = 0
end
let trip1_mv = trip[0]
let trip2_mv = trip[1]
let trip3_mv = trip[2]
let trip4_mv = trip[3]
let trip5_mv = trip[4]
echo "trip1_mv = $&trip1_mv"
echo "trip2_mv = $&trip2_mv"
echo "trip3_mv = $&trip3_mv"
echo "trip4_mv = $&trip4_mv"
echo "trip5_mv = $&trip5_mv"
echo "residual_mv = $&residual_mv"
echo "slope = $&slope"
echo "window_errors = $&window_errors"
echo "trip_fast_mv = $&trip_fast_mv"
echo "delay_ns = $&delay_ns"
echo "hold_errors = $&hold_errors"
echo "comp_ua = $&comp_ua"
echo "ramp_load_ff = $&ramp_load_ff"
.endc

.end
