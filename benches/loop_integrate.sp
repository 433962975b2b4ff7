bulroic integrator loop gain while integrating, line and pixel attached

.include $ROOT/benches/models/panel.spice

.param vref_int=0.7 vpos=1.7 vcal=0.5

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iib avdd ib 10u
vrefs vrefs 0 {vref_int}
rref vrefs vref 100
vposs vposs 0 {vpos}
rpos vposs vpos 100
vcals vcals 0 {vcal}
rcal vcals vcal 100

* reset open, gate on, canceller at vcal, cf 0.5 pF
vhigh high 0 {vdd}
vlow low 0 0
rrst low rst 1k
rrstb high rstb 1k
rcfen0 low cfen0 1k
rcfen1 low cfen1 1k
rcfen2 low cfen2 1k
rcan high can 1k
rcanb low canb 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
rtrim3 low trim3 1k
rtrim4 high trim4 1k

xint avdd 0 in out fb vref ib rst rstb cfen0 cfen1 cfen2 can canb trim0 trim1 trim2 trim3 trim4 vpos vcal integrator
xlpf avdd 0 out lpfout vref rst rstb low high low high low high low high high low lpf
xcds lpfout 0 cap_cmim w=36.5u l=36.5u

xline in far panel_line
xpixel gate far panel_pixel vref={vref_int}
vreq req 0 {vddl}
xgate req dvdd gate panel_gate

* tian probe, loop broken between out and fb
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* dc path across the open reset switch, and vshift moves out to full scale in the second case
lbridge fb shifted 1g
vshift shifted in dc 0

.control
set wr_singlescale
set wr_vecnames
save fb out in vref vprobe#branch
op
let out_v = v(out)
let in_v = v(in)
let out_err_mv = 1000 * abs(v(out) - v(vref))
print out_v in_v out_err_mv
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
wrdata integrate.loop ac1.vv ac1.vi iv ii

* full scale
alter vshift dc = 1.6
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
wrdata integrate_full.loop ac3.vv ac3.vi iv ii
.endc
