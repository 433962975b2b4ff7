* front-end harness: panel line, integrator, LPF and CDS stage, driven line after line
* each line lasts tperiod: reset 0-2 us, S1 0-6 us, gate and canceller 6-22 us, SIN 0-29 us

.include $ROOT/benches/models/panel.spice

.param vref_int=0.70 vref_cds=2.20 vpos=1.70 vcal=0.50 tperiod=30u tedge=2n
.param cfen0=0 cfen1=0 cfen2=0 cdsen0=1 cdsen1=1 cdsen2=1
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

vavdd avdd 0 {vdd}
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
ibcds avdd ibcds 10u

* phase drives at AVDD level, as from the level shifters
vrst rst_s 0 pulse({vdd} 0 2u {tedge} {tedge} {tperiod - 2u - tedge} {tperiod})
vrstb rstb_s 0 pulse(0 {vdd} 2u {tedge} {tedge} {tperiod - 2u - tedge} {tperiod})
vs1 s1_s 0 pulse({vdd} 0 6u {tedge} {tedge} {tperiod - 6u - tedge} {tperiod})
vs1b s1b_s 0 pulse(0 {vdd} 6u {tedge} {tedge} {tperiod - 6u - tedge} {tperiod})
vcan can_s 0 pulse(0 {vdd} 6u {tedge} {tedge} 16u {tperiod})
vcanb canb_s 0 pulse({vdd} 0 6u {tedge} {tedge} 16u {tperiod})
vsin sin_s 0 pulse({vdd} 0 29u {tedge} {tedge} {tperiod - 29u - tedge} {tperiod})
vsinb sinb_s 0 pulse(0 {vdd} 29u {tedge} {tedge} {tperiod - 29u - tedge} {tperiod})
vgate gate 0 pulse(0 {vddl} 6u {tedge} {tedge} 16u {tperiod})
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

xline in far panel_line
xint avdd 0 in out out refint ibint rst rstb cf0 cf1 cf2 can canb t0 t1 t2 t3 t4 vpos vcal integrator
xlpf avdd 0 out vlpf lpf
xcds avdd 0 vlpf vcds vcds sum refcds ibcds s1 s1b sin sinb cd0 cd1 cd2 cds
* comparator input and routing, estimated
ccmp vcds 0 30f
