bulroic ramp linearity, one sample a count over the 1023 counts of a conversion

* cramp is the ramp-node capacitance the cell is sized for, its MIM plus the comparator, switch and
* wiring load below, and vref_cds holds the comparator's far plate
.param cramp=4p ibias=10u tcount=20n vramp0_level=0.65 vref_cds=2.20
.param t_release=4u t_edge=3n
.csparam t_release={t_release}
.csparam tcount={tcount}
.csparam ibias_level={ibias}

vavdd avdd 0 {vdd}
iib avdd ibin {ibias}
vramp0_s vramp0_s 0 {vramp0_level}
rramp0 vramp0_s vramp0 100
vrrst rrst_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release + t_edge} 0)
vrrstb rrstb_s 0 pwl(0 0 {t_release} 0 {t_release + t_edge} {vdd})
rrrst rrst_s rrst 100
rrrstb rrstb_s rrstb 100

xbias avdd 0 ibin ibint ibcds ibramp ibcmp bias
xdut avdd 0 vramp ibramp rrst rrstb vramp0 ramp

* the comparator as a load, so that the bench holds the ramp alone: Cb and Ca of 0.4 pF in series
* onto X, X's own 0.21 pF, and the far plate held at VCDS through 10 kOhm; the routing is 15 fF
vcds_s vcds_s 0 {vref_cds}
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

.tran {tcount} {t_release + 1023 * tcount} {t_release} {tcount}

.control
save vramp vramp0_s#branch
set wr_singlescale
set wr_vecnames

* source current at the reset level, through the closed reset switch
op
let ramp_current_na = 1e9 * i(vramp0_s)
let mirror_err_pct = 100 * (32e-9 * ramp_current_na / ibias_level - 1)
print ramp_current_na mirror_err_pct

run
linearize vramp
let count = (time - t_release) / tcount
wrdata ramp.dat count vramp
.endc
.end
