bulroic cds charge gain at x1, pedestal after S1 opens and droop over a 21 us hold

.param step=1.0
.param t_s1=2u t_step=4u t_sin=14u t_edge=3n

vavdd avdd 0 {vdd}
iib avdd ib 10u
vref_s vref_s 0 2.2
rref vref_s vref 100
vin_s vin_s 0 pwl(0 0.7 {t_step} 0.7 {t_step + 10n} {0.7 + step})
rin vin_s vin 100
vrefint refint 0 0.7

* lpf preset open, setting 00, trim 100
vrst rst 0 0
vrstb rstb 0 {vdd}
vsel sel 0 0
vselb selb 0 {vdd}
xlpf avdd 0 vin lpf_out refint rst rstb sel selb sel selb sel selb sel selb selb sel lpf

vs1 s1_s 0 pwl(0 {vdd} {t_s1} {vdd} {t_s1 + t_edge} 0)
vs1b s1b_s 0 pwl(0 0 {t_s1} 0 {t_s1 + t_edge} {vdd})
vsin sin_s 0 pwl(0 {vdd} {t_sin} {vdd} {t_sin + t_edge} 0)
vsinb sinb_s 0 pwl(0 0 {t_sin} 0 {t_sin + t_edge} {vdd})
rs1 s1_s s1 100
rs1b s1b_s s1b 100
rsin sin_s sin 100
rsinb sinb_s sinb 100
ven en 0 {vdd}

xdut avdd 0 lpf_out vcds vcds sum vref ib s1 s1b sin sinb en en en cds
* comparator input and routing, estimated
cload vcds 0 45f

* samples are read from a 5 ns grid, since meas rounds to seven digits
.control
save vcds lpf_out vref
tran 5n 36u
linearize vcds lpf_out vref
let ped_v = v(vcds)[700]
let ref_v = v(vref)[700]
let in_dark = v(lpf_out)[700]
let in_held = v(lpf_out)[2780]
let held_v = v(vcds)[2900]
let late_v = v(vcds)[7100]
let pedestal_signed_mv = 1000 * (ped_v - ref_v)
let droop_uv = 1e6 * abs(late_v - held_v)
let in_step = in_held - in_dark
set signal_plot = $curplot

alterparam step = 0
reset
tran 5n 15u
linearize vcds
let dark_v = v(vcds)[2900]
let signal_v = {$signal_plot}.held_v
let in_step = {$signal_plot}.in_step
let cds_gain = (signal_v - dark_v) / in_step
let gain_error_pct = 100 * abs(abs(cds_gain) - 1)
let pedestal_signed_mv = {$signal_plot}.pedestal_signed_mv
let pedestal_mv = abs(pedestal_signed_mv)
let droop_uv = {$signal_plot}.droop_uv
print cds_gain gain_error_pct pedestal_mv pedestal_signed_mv droop_uv in_step
.endc
.end
