bulroic ramp slope through the bias mirror, counts 100 to 900 of the conversion

vavdd avdd 0 {vdd}
vvramp0 ramp0_s 0 0.65
rvramp0 ramp0_s ramp0 100
ibias avdd ibias 10u
vrrst rrst_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrrstb rrstb_s 0 pwl(0 0 1u 0 1.002u {vdd})
rrrst rrst_s rrst 100
rrrstb rrstb_s rrstb 100

xbias avdd 0 ibias ibint ibcds ibramp ibcmp bias
xramp avdd 0 vramp ibramp rrst rrstb ramp0 ramp

* the comparator as a load, so that the bench holds the ramp alone: Cb and Ca of 0.4 pF in series
* onto X, X's own 0.21 pF, and the far plate held at the dark VCDS through 10 kOhm; the routing is 15 fF
vcds_s vcds_s 0 2.2
rcds vcds_s vcds 10k
xcb vramp x cap_cmim w=16.28u l=16.28u
xca x vcds cap_cmim w=16.28u l=16.28u
cx x 0 0.21p
rx x 0 1e12
cwire vramp 0 15f

* the other bias outputs into diodes like their blocks' inputs
xlint ibint ibint 0 0 sg13_hv_nmos w=14u l=8u ng=2
xlcds ibcds ibcds 0 0 sg13_hv_nmos w=8u l=2u ng=2
xlcmp0 ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=4u ng=1
xlcmp1 ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=4u ng=1
xlcmp2 ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=4u ng=1
xlcmp3 ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=4u ng=1

.tran 20n 20u

.control
save vramp
run
meas tran ramp_held_v find v(vramp) at=0.9u
meas tran early find v(vramp) at=3u
meas tran late find v(vramp) at=19u
let counts_per_volt = 800 / (late - early)
* the ramp's line taken back to its release at 1.001 us, pedestal included
let ramp_start_v = early - (late - early) * 1.999e-6 / 16e-6
echo "counts_per_volt $&counts_per_volt" > ramp_slope.txt
print counts_per_volt ramp_start_v ramp_held_v
.endc
.end
