bulroic ramp slope through the bias mirror, counts 100 to 900 of the conversion

vavdd avdd 0 {vdd}
vvramp0 ramp0_s 0 2.25
rvramp0 ramp0_s ramp0 100
ibias avdd ibias 10u
vrrst rrst_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrrstb rrstb_s 0 pwl(0 0 1u 0 1.002u {vdd})
rrrst rrst_s rrst 100
rrrstb rrstb_s rrstb 100

xbias avdd 0 ibias ibint ibcds ibramp ibcmp bias
xramp avdd 0 vramp ibramp rrst rrstb ramp0 ramp
* comparator input and routing, estimated
cload vramp 0 45f
* the other mirror outputs into diode loads like the blocks'
vint ibint 0 0.7
vcds ibcds 0 0.7
vcmp ibcmp 0 0.7

.control
save vramp
tran 20n 20u
meas tran early find v(vramp) at=3u
meas tran late find v(vramp) at=19u
let counts_per_volt = 800 / (early - late)
echo "counts_per_volt $&counts_per_volt" > ramp_slope.txt
.endc
.end
