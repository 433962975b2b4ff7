* front-end harness: panel line, integrator, LPF and CDS stage, driven line after line

.include $ROOT/benches/models/panel.spice
.include $ROOT/build/line_timing.spice

.param vref_int=0.70 vref_cds=2.20 vpos=1.70 vcal=0.50 tedge=2n
.param cfen0=0 cfen1=0 cfen2=0 cdsen0=1 cdsen1=1 cdsen2=1
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param lpf1=0 lpf0=0 lpft2=1 lpft1=0 lpft0=0

* phase ends of the line's lpf setting, since S2 grows with it
.param t_sin_lpf={lpf1 > 0.5 ? (lpf0 > 0.5 ? t_sin_end_3 : t_sin_end_2) : (lpf0 > 0.5 ? t_sin_end_1 : t_sin_end)}
.param t_line_lpf={lpf1 > 0.5 ? (lpf0 > 0.5 ? t_line_end_3 : t_line_end_2) : (lpf0 > 0.5 ? t_line_end_1 : t_line_end)}

* the canceller drive returns with the gate, and a calibration line holds it down until sin has opened
.param t_can_end={t_gate_end}

* supplies and references; the cds has its own supply source for its current
vavdd avdd 0 {vdd}
vavddcds avddcds 0 {vdd}
vdvdd dvdd 0 {vddl}
vrefint refint_s 0 {vref_int}
rrefint refint_s refint 100
vrefcds refcds_s 0 {vref_cds}
rrefcds refcds_s refcds 100
vvpos vpos_s 0 {vpos}
rvpos vpos_s vpos 100
vvcal vcal_s 0 {vcal}
rvcal vcal_s vcal 100
ibint avdd ibint 10u
ibcds avddcds ibcds 10u

* phase drives at AVDD level, as from the level shifters, repeated every line
vrst rst_s 0 pulse({vdd} 0 {t_rst_end} {tedge} {tedge} {t_line_lpf - t_rst_end - tedge} {t_line_lpf})
vrstb rstb_s 0 pulse(0 {vdd} {t_rst_end} {tedge} {tedge} {t_line_lpf - t_rst_end - tedge} {t_line_lpf})
vs1 s1_s 0 pulse({vdd} 0 {t_s1_end} {tedge} {tedge} {t_line_lpf - t_s1_end - tedge} {t_line_lpf})
vs1b s1b_s 0 pulse(0 {vdd} {t_s1_end} {tedge} {tedge} {t_line_lpf - t_s1_end - tedge} {t_line_lpf})
vcan can_s 0 pulse(0 {vdd} {t_s1_end} {tedge} {tedge} {t_can_end - t_s1_end - tedge} {t_line_lpf})
vcanb canb_s 0 pulse({vdd} 0 {t_s1_end} {tedge} {tedge} {t_can_end - t_s1_end - tedge} {t_line_lpf})
vsin sin_s 0 pulse({vdd} 0 {t_sin_lpf} {tedge} {tedge} {t_line_lpf - t_sin_lpf - tedge} {t_line_lpf})
vsinb sinb_s 0 pulse(0 {vdd} {t_sin_lpf} {tedge} {tedge} {t_line_lpf - t_sin_lpf - tedge} {t_line_lpf})
vgate gate 0 pulse(0 {vddl} {t_s1_end} {tedge} {tedge} {t_gate_end - t_s1_end - tedge} {t_line_lpf})
rrst rst_s rst 100
rrstb rstb_s rstb 100
rs1 s1_s s1 100
rs1b s1b_s s1b 100
rcan can_s can 100
rcanb canb_s canb 100
rsin sin_s sin 100
rsinb sinb_s sinb 100

* static configuration
vcf0 cf0 0 {cfen0 * vdd}
vcf1 cf1 0 {cfen1 * vdd}
vcf2 cf2 0 {cfen2 * vdd}
vcd0 cd0 0 {cdsen0 * vdd}
vcd1 cd1 0 {cdsen1 * vdd}
vcd2 cd2 0 {cdsen2 * vdd}
vt0 t0 0 {trim0 * vdd}
vt1 t1 0 {trim1 * vdd}
vt2 t2 0 {trim2 * vdd}
vt3 t3 0 {trim3 * vdd}
vt4 t4 0 {trim4 * vdd}
vlpf0 lpf0 0 {lpf0 * vdd}
vlpf0b lpf0b 0 {(1 - lpf0) * vdd}
vlpf1 lpf1 0 {lpf1 * vdd}
vlpf1b lpf1b 0 {(1 - lpf1) * vdd}
vlpft0 lpft0 0 {lpft0 * vdd}
vlpft0b lpft0b 0 {(1 - lpft0) * vdd}
vlpft1 lpft1 0 {lpft1 * vdd}
vlpft1b lpft1b 0 {(1 - lpft1) * vdd}
vlpft2 lpft2 0 {lpft2 * vdd}
vlpft2b lpft2b 0 {(1 - lpft2) * vdd}

xline in far panel_line
xint avdd 0 in out out refint ibint rst rstb cf0 cf1 cf2 can canb t0 t1 t2 t3 t4 vpos vcal integrator
xlpf avdd 0 out vlpf refint rst rstb lpf0 lpf0b lpf1 lpf1b lpft0 lpft0b lpft1 lpft1b lpft2 lpft2b lpf
xcds avddcds 0 vlpf vcds vcds sum refcds ibcds s1 s1b sin sinb cd0 cd1 cd2 cds

* comparator input and routing, estimated
ccmp vcds 0 30f
cwire vcds 0 15f
