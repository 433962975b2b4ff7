comparator testbench, trip level of the ramp against the held CDS output, delay, hold and current

* One comparator converts six lines in turn, since a line fit across different instances
* would read their mismatch as nonlinearity. Lines 1 to 5 hold the CDS output at 0.65, 1.0,
* 1.4, 1.8 and 2.2 V. Line 6 is a dark line at the real ramp rate whose ramp falls back after
* the trip, so that later strobes decide the other way while the hold latch keeps COMP high.

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vcmp avddc 0 {vdd}

* each line of 2.3 us: auto-zero to 0.4 us, CDS output to its level by 0.55 us, pedestal
* step at 0.6 us, clear released at 0.65 us, ramp released at 0.7 us, strobes from 0.71 us
* to 0.115 us before the line's end, where the clear and the ramp reset return
.param tline=2.3u strobes={floor((tline - 0.815u) / 20n)}
vaz az_s 0 pulse(0 {vddl} 0 0.1n 0.1n 0.4u {tline})
vclr clr_s 0 pulse({vddl} 0 0.65u 0.1n 0.1n {tline - 0.75u} {tline})

* One strobe train a line, each ending after its count of pulses, because every edge of a
* running pulse source cuts the time step even while no strobe passes the gate.
vclock1 clock1 0 pulse(0 {vddl} 0.71u 0.1n 0.1n 9.9n 20n {strobes})
vclock2 clock2 0 pulse(0 {vddl} {tline + 0.71u} 0.1n 0.1n 9.9n 20n {strobes})
vclock3 clock3 0 pulse(0 {vddl} {2 * tline + 0.71u} 0.1n 0.1n 9.9n 20n {strobes})
vclock4 clock4 0 pulse(0 {vddl} {3 * tline + 0.71u} 0.1n 0.1n 9.9n 20n {strobes})
vclock5 clock5 0 pulse(0 {vddl} {4 * tline + 0.71u} 0.1n 0.1n 9.9n 20n {strobes})
vclock6 clock6 0 pulse(0 {vddl} {5 * tline + 0.71u} 0.1n 0.1n 9.9n 20n {strobes})
bclock clock 0 v = v(clock1) + v(clock2) + v(clock3) + v(clock4) + v(clock5) + v(clock6)
bstrobe strobe_s 0 v = v(clock) * v(enable)

* strobe gate
* Each strobe costs about 150 time points whatever it decides, so strobes pass only from 9 mV
* past the end of the ramp's fast part, and stop one count after COMP rises in lines 1 to 5
* and six counts after it in line 6. A strobe just after the fast part's end, while the
* preamp was still recovering from 5 V/us, decided high with the ramp 16 mV short of the trip
* at ff_cold. The first line's first pass is strobed from the ramp's release for the current
* measure. The gate follows its condition only while the clock is low, so that no strobe is
* cut short.
.param lead=1
vlead lead 0 pwl(0 {lead} 0.96u {lead} 0.961u 0)
vallow allowed 0 pwl(0 1.5 {5 * tline} 1.5 {5 * tline + 1n} 6.5)
bcount 0 count i = 50u * 0.5 * (1 + tanh((v(outl) - {vddl / 2}) / 20m)) * 0.5 * (1 - tanh(v(count) - 20))
ccount count 0 1p
scount count 0 reset 0 ramp_reset
bopen open 0 v = max(v(lead), 0.5 * (1 + tanh((v(ramp) - v(target) + 6m) / 1m)))
+ * 0.5 * (1 - tanh((v(count) - v(allowed)) / 50m))
btrack 0 enable i = 100u * (1 - v(clock) / {vddl}) * (v(open) - v(enable))
cenable enable 0 10f

raz az_s az 500
rclr clr_s clr 500
rstrobe strobe_s strobe 500

* logic drivers and shifters as in the channel
xba az_d az dvdd 0 sg13g2_buf_2
xla avdd 0 dvdd az_d az_h azb_h ls_up
xbr clr_d clr dvdd 0 sg13g2_buf_2
xlr avdd 0 dvdd clr_d clr_h clrb_h ls_up
xbc strobe_d strobe dvdd 0 sg13g2_buf_2
xlc avdd 0 dvdd strobe_d clk clkb ls_up

* CDS output, held through 10 kOhm with 2 pF
.param vin1=0.65 vin2=1.0 vin3=1.4 vin4=1.8 vin5=2.2 vin6=2.2
vhold hold 0 pwl(0 2.2 0.45u 2.2 0.55u {vin1}
+ {tline} {vin1} {tline + 0.1u} 2.2 {tline + 0.45u} 2.2 {tline + 0.55u} {vin2}
+ {2 * tline} {vin2} {2 * tline + 0.1u} 2.2 {2 * tline + 0.45u} 2.2 {2 * tline + 0.55u} {vin3}
+ {3 * tline} {vin3} {3 * tline + 0.1u} 2.2 {3 * tline + 0.45u} 2.2 {3 * tline + 0.55u} {vin4}
+ {4 * tline} {vin4} {4 * tline + 0.1u} 2.2 {4 * tline + 0.45u} 2.2 {4 * tline + 0.55u} {vin5}
+ {5 * tline} {vin5} {5 * tline + 0.1u} 2.2 {5 * tline + 0.45u} 2.2 {5 * tline + 0.55u} {vin6})
rhold hold vcds 10k
chold vcds 0 2p

* Ramp: 4 pF, reset to VRAMP0 = 0.65 V, whose reset level steps 50 mV down before the release
* as the ramp block's pedestal step does, so that a trip near VRAMP0 is still resolved. The
* current is fast (uA) up to 15 mV short of the line's target, mid up to the target and slow
* beyond it. With rev at 1 it falls at about 3 mV a count once COMP is high.
.model ramp_reset sw vt=0.5 vh=0.1 ron=1k roff=1e15
vreset reset 0 pulse(1 0 0.7u 1n 1n {tline - 0.8u} {tline})
vgate gate 0 pulse(0 1 0.7u 1n 1n {tline - 0.8u} {tline})
vstart start 0 pulse(0.65 0.6 0.6u 1n 1n {tline - 0.65u} {tline})
cramp ramp 0 4p
sreset start ramp reset 0 ramp_reset

* First pass: the fast part ends 27 mV short of the ideal trip, the ramp runs at 3 mV a count
* for 15 mV and at 1 mV a count from there. Second pass: the same 15 mV at 3 mV a count up to
* 4.5 mV short of the first pass's trip and 0.1 mV a count from there, and a trip within 15
* counts of the slow part counts as unresolved. The fast part lifts the CDS output by up to
* 12 mV through Ca and 10 kOhm, which has decayed to about 0.3 mV by the end of the 15 mV.
.param vt1={0.65 + 2.2 - vin1 - 12m} vt2={0.65 + 2.2 - vin2 - 12m} vt3={0.65 + 2.2 - vin3 - 12m}
.param vt4={0.65 + 2.2 - vin4 - 12m} vt5={0.65 + 2.2 - vin5 - 12m} fast=20 mid=0.636 slow=0.212
vtarget target 0 pwl(0 {vt1} {tline} {vt1} {tline + 1n} {vt2} {2 * tline} {vt2} {2 * tline + 1n} {vt3}
+ {3 * tline} {vt3} {3 * tline + 1n} {vt4} {4 * tline} {vt4} {4 * tline + 1n} {vt5} {5 * tline} {vt5}
+ {5 * tline + 1n} 0)
vfast kfast 0 pwl(0 {fast} {5 * tline} {fast} {5 * tline + 1n} 0.3125)
vmid kmid 0 pwl(0 {mid} {5 * tline} {mid} {5 * tline + 1n} 0.3125)
vslow kslow 0 pwl(0 {slow} {5 * tline} {slow} {5 * tline + 1n} 0.3125)
vrev krev 0 pwl(0 0 {5 * tline} 0 {5 * tline + 1n} 1)
bramp 0 ramp i = 1u * v(gate) * (v(kslow)
+ + (v(kmid) - v(kslow)) * 0.5 * (1 - tanh((v(ramp) - v(target)) / 0.3m))
+ + (v(kfast) - v(kmid)) * 0.5 * (1 - tanh((v(ramp) - v(target) + 15m) / 0.3m))
+ - v(krev) * 0.95 * 0.5 * (1 + tanh((v(outl) - {vddl / 2}) / 20m)))

ib avddc ib 10u
xdut avddc 0 vcds ramp az_h azb_h clk clkb clr_h ib dvdd outl comparator
xlogic logic outl dvdd 0 sg13g2_buf_1

.control
save avdd dvdd clk outl ramp vcds xdut.set i(vcmp)

* results live in the const plot and are updated by element, since a plain let inside a
* pass would make a new vector in that pass's plot
* result: delay_ns, hold_errors, window_errors, comp_ua, trip_fast_mv, ramp_load_ff
let vin = vector(5)
let trip = vector(5)
let coarse = vector(5)
let result = vector(6) * 0
let period = 2.3e-6
let fine_start = 4.5e-3

let pass = 1
while pass <= 2
  if pass eq 1
    let lines = 6
  else
    let lines = 5
  end
  let t_stop = lines * period
  tran 0.1n $&t_stop 0 10n uic
  meas tran vdd_v find v(avdd) at=0.3u
  meas tran vddl_v find v(dvdd) at=0.3u
  let half = vdd_v / 2
  let halfl = vddl_v / 2
  let decided = v(xdut.set)

  * each line: the strobe whose decision sets the hold latch, the ramp and CDS output there,
  * delay to OUTL, the decision held to the clear, and the clear itself
  let n = 1
  while n <= lines
    let t0 = (n - 1) * period
    let t_az = t0 + 0.3e-6
    let t_open = t0 + 0.68e-6
    let t_end = t0 + period
    let t_clear = t_end - 0.1e-6
    meas tran tset when decided=$&half rise=1 from=$&t_open to=$&t_clear
    let before_set = tset - 25e-9
    meas tran tk when v(clk)=$&half rise=last from=$&before_set to=$&tset
    meas tran tc when v(outl)=$&halfl rise=1 from=$&t_open to=$&t_end
    let result[0] = max(result[0], (tc - tk) * 1e9)
    meas tran v0 find v(ramp) at=$&t_az
    meas tran vk find v(ramp) at=$&tk
    let before = tk - 1e-9
    meas tran vc find v(vcds) at=$&before
    if n eq 6
      let result[4] = (vk - v0) * 1e3
    else
      if pass eq 1
        let coarse[n - 1] = vk - v0
      else
        let vin[n - 1] = vc
        let trip[n - 1] = (vk - v0) * 1e3
        if vk - v0 lt coarse[n - 1] - fine_start + 1.5e-3
          let result[2] = result[2] + 1
        end
      end
    end

    let t_early = t0 + 0.1e-6
    let t_release = t0 + 0.65e-6
    meas tran early max v(outl) from=$&t_early to=$&t_release
    let held_from = tk + 20e-9
    meas tran held min v(outl) from=$&held_from to=$&t_clear
    let after = t_end - 5e-9
    meas tran cleared find v(outl) at=$&after
    if early gt halfl
      let result[1] = result[1] + 1
    end
    if held lt halfl
      let result[1] = result[1] + 1
    end
    if cleared gt halfl
      let result[1] = result[1] + 1
    end
    let n = n + 1
  end

  if pass eq 1
    * current while strobed, in the first line's fast part
    meas tran ion avg i(vcmp) from=0.75u to=0.95u
    let result[3] = -ion * 1e6

    * load on the ramp during the conversion, from the dark line's slope at the real rate
    let t_a = 5 * period + 0.75e-6
    let t_b = t_a + 0.4e-6
    meas tran va find v(ramp) at=$&t_a
    meas tran vb find v(ramp) at=$&t_b
    let result[5] = (312.5e-9 * 0.4e-6 / (vb - va) - 4e-12) * 1e15

    let v1 = 0.65 + coarse[0] - fine_start
    let v2 = 0.65 + coarse[1] - fine_start
    let v3 = 0.65 + coarse[2] - fine_start
    let v4 = 0.65 + coarse[3] - fine_start
    let v5 = 0.65 + coarse[4] - fine_start
    alterparam vt1=$&v1
    alterparam vt2=$&v2
    alterparam vt3=$&v3
    alterparam vt4=$&v4
    alterparam vt5=$&v5
    alterparam slow=0.02
    alterparam lead=0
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
