bulroic integrator loop gain during reset, line attached

.include $ROOT/benches/models/panel.spice

.param vref_int=0.7 vpos=1.7 vcal=0.5
.csparam vref_level={vref_int} supply={vdd}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iib avdd ib 10u
vrefs vrefs 0 {vref_int}
rref vrefs vref 100
vposs vposs 0 {vpos}
rpos vposs vpos 100
vcals vcals 0 {vcal}
rcal vcals vcal 100

* reset closed, canceller at rest, cf 0.5 pF
vhigh high 0 {vdd}
vlow low 0 0
rrst high rst 1k
rrstb low rstb 1k
rcfen0 low cfen0 1k
rcfen1 low cfen1 1k
rcfen2 low cfen2 1k
rcan low can 1k
rcanb high canb 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
rtrim3 low trim3 1k
rtrim4 high trim4 1k

xint avdd 0 in out fb vref ib rst rstb cfen0 cfen1 cfen2 can canb trim0 trim1 trim2 trim3 trim4 vpos vcal integrator
* The lpf preset is left open here. Closed, as in the channel's reset, it loads OUT with
* 267 kOhm to vref, and the swing sweep of this bench would read that load as the OTA's gain.
xlpf avdd 0 out lpfout vref low high low high low high low high low high high low lpf
xcds lpfout 0 cap_cmim w=36.5u l=36.5u

xline in far panel_line
xpixel gate far panel_pixel vref={vref_int}
vreq req 0 0
xgate req dvdd gate panel_gate

* tian probe, loop broken between out and fb
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save fb out in vref avdd vprobe#branch vavdd#branch
op
let out_v = v(out)
let in_v = v(in)
let out_err_mv = 1000 * abs(v(out) - v(vref))
let supply_ua = -1e6 * i(vavdd)
let power_mw = 1e3 * v(avdd) * -i(vavdd)
print out_v in_v out_err_mv supply_ua power_mw
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 100 1g
let vv = v(fb)
let vi = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 100 1g
let iv = v(fb)
let ii = i(vprobe)
wrdata reset.loop ac1.vv ac1.vi iv ii

* output swing: the probe's dc shifts OUT while IN stays at VREF, and the loop
* gain at 10 Hz is the OTA's own gain there
let points = floor((supply - 0.2) / 0.1) + 2
set points = "$&points"
set step = 0
repeat $points
  let shift = vref_level - 0.2 - 0.1 * $step
  alter vprobe dc = $&shift
  op
  let out_level = v(out)
  set out_level = "$&out_level"
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac lin 1 10 10
  set voltage = $curplot
  let vv = v(fb)
  let vi = i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac lin 1 10 10
  let gain = -1 / (1 - 1 / (2 * ({$voltage}.vi * v(fb) - {$voltage}.vv * i(vprobe)) + {$voltage}.vv + i(vprobe)))
  let gain_db = db(gain)
  echo "swing $out_level $&gain_db" >> reset.swing
  let next = $step + 1
  set step = "$&next"
end
.endc
