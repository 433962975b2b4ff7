bias testbench, every output into a copy of its block's input, swept in voltage, and a supply ramp

vavdd avdd 0 {vdd}
vcell avddc 0 {vdd}
ibias avdd ibias 10u

* block inputs, each lifted by vlift to sweep the output voltage. The ramp's input is a pmos
* diode hung from top, which the bench holds at AVDD minus vlift, so its sink output moves down.
.subckt block_inputs int cds ramp cmp lift top
xint int int lift lift sg13_hv_nmos w=14u l=8u ng=2
xcds cds cds lift lift sg13_hv_nmos w=8u l=2u ng=2
xramp_r gb ramp 0 rppd w=0.5e-6 l=40e-6 b=0
xramp_c gb ramp din top sg13_hv_pmos w=64u l=1u ng=8
xramp_0 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_1 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_2 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_3 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_4 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_5 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_6 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_7 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_8 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_9 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_10 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_11 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_12 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_13 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_14 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_15 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_16 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_17 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_18 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_19 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_20 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_21 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_22 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_23 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_24 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_25 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_26 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_27 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_28 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_29 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_30 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xramp_31 din gb top top sg13_hv_pmos w=3u l=12u ng=1
xcmp_0 cmp cmp lift lift sg13_hv_nmos w=2u l=4u ng=1
xcmp_1 cmp cmp lift lift sg13_hv_nmos w=2u l=4u ng=1
xcmp_2 cmp cmp lift lift sg13_hv_nmos w=2u l=4u ng=1
xcmp_3 cmp cmp lift lift sg13_hv_nmos w=2u l=4u ng=1
.ends

xdut avddc 0 ibias ibint ibcds ibramp ibcmp bias
vmint ibint lint 0
vmcds ibcds lcds 0
vmramp lramp ibramp 0
vmcmp ibcmp lcmp 0
vlift lift 0 0
etop top 0 avddc lift 1
xload lint lcds lramp lcmp lift top block_inputs

* second copy on a supply ramp, with the bench current source on the same supply
vramp avddr 0 pwl(0 0 1u 0 11u {vdd})
ibias2 avddr ibias2 10u
xstart avddr 0 ibias2 sint scds sramp scmp bias
vsint sint tint 0
vscds scds tcds 0
vsramp tramp sramp 0
vscmp scmp tcmp 0
xload2 tint tcds tramp tcmp 0 avddr block_inputs

.control
op
let iout = vector(4)
let iout[0] = i(vmint)
let iout[1] = i(vmcds)
let iout[2] = i(vmramp)
let iout[3] = i(vmcmp)
let err = (iout / 10u - 1) * 100
let i_int_ua = iout[0] * 1e6
let i_cds_ua = iout[1] * 1e6
let i_ramp_ua = iout[2] * 1e6
let i_cmp_ua = iout[3] * 1e6
let err_int_pct = err[0]
let err_cds_pct = err[1]
let err_ramp_pct = err[2]
let err_cmp_pct = err[3]
let err_max_pct = vecmax(abs(err))
let v_int = v(ibint)
let v_cds = v(ibcds)
let v_ramp = v(ibramp)
let v_cmp = v(ibcmp)
let v_ibias = v(ibias)
let supply_ua = -i(vcell) * 1e6
print i_int_ua i_cds_ua i_ramp_ua i_cmp_ua
print err_int_pct err_cds_pct err_ramp_pct err_cmp_pct err_max_pct
print v_int v_cds v_ramp v_cmp v_ibias supply_ua

* each output from 0.3 V on the safe side of its load to 0.6 V on the other
dc vlift -0.3 0.6 0.02
let sweep_int_pct = vecmax(abs(i(vmint) / 10u - 1)) * 100
let sweep_cds_pct = vecmax(abs(i(vmcds) / 10u - 1)) * 100
let sweep_ramp_pct = vecmax(abs(i(vmramp) / 10u - 1)) * 100
let sweep_cmp_pct = vecmax(abs(i(vmcmp) / 10u - 1)) * 100
let sweep_max_pct = max(max(sweep_int_pct, sweep_cds_pct), max(sweep_ramp_pct, sweep_cmp_pct))
let vtop_int = vecmax(v(ibint))
let vbottom_ramp = vecmin(v(ibramp))
print sweep_int_pct sweep_cds_pct sweep_ramp_pct sweep_cmp_pct sweep_max_pct vtop_int vbottom_ramp

* compliance: the last output voltage still within 1 % of 10 uA, highest for the sources and
* lowest for the ramp's sink
dc vlift 0 2.5 0.01
meas dc vmax_int find v(ibint) when i(vmint)=9.9u fall=1
meas dc vmin_ramp find v(ibramp) when i(vmramp)=9.9u fall=1

save i(vsint) i(vscds) i(vsramp) i(vscmp) v(avddr)
tran 20n 30u
meas tran ts_int when i(vsint)=9.9u rise=1
meas tran ts_cds when i(vscds)=9.9u rise=1
meas tran ts_ramp when i(vsramp)=9.9u rise=1
meas tran ts_cmp when i(vscmp)=9.9u rise=1
meas tran is_int find i(vsint) at=30u
meas tran is_ramp find i(vsramp) at=30u
let start_us = (max(max(ts_int, ts_cds), max(ts_ramp, ts_cmp)) - 1e-6) * 1e6
let start_err_pct = max(abs(is_int / 10u - 1), abs(is_ramp / 10u - 1)) * 100
print start_us start_err_pct
.endc

.end
