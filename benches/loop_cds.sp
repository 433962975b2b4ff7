bulroic cds loop gain by Tian's probe, S1 closed, tracking and hold, at x1 and x8

.csparam avdd_level={vdd}

vavdd avdd 0 {vdd}
iib avdd ib 10u
vref_s vref_s 0 2.2
rref vref_s vref 100
vin_s vin_s 0 0.7
rin vin_s vin 100
vrefint refint 0 0.7

* lpf preset open, setting 00, trim 100
vrst rst 0 0
vrstb rstb 0 {vdd}
vsel sel 0 0
vselb selb 0 {vdd}
xlpf avdd 0 vin lpf_out refint rst rstb sel selb sel selb sel selb sel selb selb sel lpf

vs1 s1 0 {vdd}
vs1b s1b 0 0
vsin sin 0 {vdd}
vsinb sinb 0 0
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}

xdut avdd 0 lpf_out out x sum vref ib s1 s1b sin sinb en0 en1 en2 cds
* comparator input and routing, estimated
cload out 0 45f

* probe, and a 1 GH dc path across S1 that is open at every ac frequency
vprobe x out dc 0 ac 0
iprobe 0 x dc 0 ac 0
lbridge x sum 1g

.control
save x out sum vref vprobe#branch
set wr_singlescale
set wr_vecnames
let k = 0
foreach case s1_x1 s1_x8 track_x1 track_x8 hold_x1 hold_x8
  let high = avdd_level
  let closed = k lt 2
  let tracking = k lt 4
  let unity = (k % 2) eq 0
  let s1_level = high * closed
  let s1b_level = high * (1 - closed)
  let sin_level = high * tracking
  let sinb_level = high * (1 - tracking)
  let en_level = high * unity
  alter vs1 dc = $&s1_level
  alter vs1b dc = $&s1b_level
  alter vsin dc = $&sin_level
  alter vsinb dc = $&sinb_level
  alter ven0 dc = $&en_level
  alter ven1 dc = $&en_level
  alter ven2 dc = $&en_level

  if k lt 2
    op
    let out_v = v(out)
    let sum_v = v(sum)
    let out_err_mv = 1000 * abs(v(out) - v(vref))
    print out_v sum_v out_err_mv
  end

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100 1g
  let vv = v(x)
  let vi = i(vprobe)
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 1g
  let iv = v(x)
  let ii = i(vprobe)
  let vv = {$voltage_plot}.vv
  let vi = {$voltage_plot}.vi
  wrdata {$case}.loop vv vi iv ii
  destroy all
  let k = k + 1
end
.endc
.end
