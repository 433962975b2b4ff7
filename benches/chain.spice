* whole-chain harness: channel, panel rows, references, bias and the control logic in d_cosim
* line k starts at t_first + k t_period and reads panel row k, which holds charge q<k>

.include $ROOT/spice/channel.spice
.include $ROOT/benches/models/panel.spice
.include $ROOT/build/line_timing.spice

* The kit's MOS charges lie far below ngspice's charge floor (chgtol, 10 fC by default), so the
* floor set the step at every strobe edge (10 to 130 ps, about 120 accepted points a strobe). At
* 20 fC a two-line conversion read the same codes as at 10 fC at tt, ss_cold and ff_cold in about
* 60 % of the time. 30 fC stopped at ss_cold on a time step too small at the first strobes.
.options chgtol=2e-14

.param vref_int=0.70 vref_cds=2.20 vramp0=0.65 vpos=1.70 vcal=0.50
* the first line starts once the logic has reset and the analog has settled from the
* operating point, because a rejected step while d_cosim is busy voids the run
.param t_first=2u t_gap=1u

* line length of the LPF setting
.param t_line={t_line_end + lpf0 * (1 - lpf1) * (t_line_end_1 - t_line_end)
+ + lpf1 * (1 - lpf0) * (t_line_end_2 - t_line_end) + lpf1 * lpf0 * (t_line_end_3 - t_line_end)}
.param t_period={t_line + t_gap}
.param q0=0 q1=0 q2=0 q3=0
.param gain1=0 gain0=0 cdsg1=0 cdsg0=0
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param lpf1=0 lpf0=0 cal=0
.param lpft2=1 lpft1=0 lpft0=0
* CAL from line cal_from on
.param cal_from=0

* supplies and references, each through its own source resistance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vrefint refint_s 0 {vref_int}
rrefint refint_s refint 100
vrefcds refcds_s 0 {vref_cds}
rrefcds refcds_s refcds 100
vramp0 ramp0_s 0 {vramp0}
rramp0 ramp0_s ramp0 100
vvpos vpos_s 0 {vpos}
rvpos vpos_s vpos 100
vvcal vcal_s 0 {vcal}
rvcal vcal_s vcal 100
ibias avdd ibias 10u

* panel: one data line, a row for each line
xline in far panel_line
xrow0 gate0 far panel_pixel q={q0}
xrow1 gate1 far panel_pixel q={q1}
xrow2 gate2 far panel_pixel q={q2}
xrow3 gate3 far panel_pixel q={q3}
xgate0 req0 dvdd gate0 panel_gate
xgate1 req1 dvdd gate1 panel_gate
xgate2 req2 dvdd gate2 panel_gate
xgate3 req3 dvdd gate3 panel_gate
breq0 req0 0 v = time < t_first + t_period ? v(gate) : 0
breq1 req1 0 v = time >= t_first + t_period && time < t_first + 2 * t_period ? v(gate) : 0
breq2 req2 0 v = time >= t_first + 2 * t_period && time < t_first + 3 * t_period ? v(gate) : 0
breq3 req3 0 v = time >= t_first + 3 * t_period ? v(gate) : 0

xchan avdd dvdd 0 ibias in refint refcds ramp0 vpos vcal
+ rst s1 sin can rrst az clr strobe cfen0 cfen1 cfen2 cdsen0 cdsen1 cdsen2 lpf1 lpf0
+ lpft2 lpft1 lpft0 trim0 trim1 trim2 trim3 trim4 comp channel

* control logic
vrstn rstn_a 0 pwl(0 0 0.2u 0 0.201u {vddl})
vstart start_a 0 pulse(0 {vddl} {t_first} 1n 1n 30n {t_period})
vgain1 gain1_a 0 {gain1 * vddl}
vgain0 gain0_a 0 {gain0 * vddl}
vcdsg1 cdsg1_a 0 {cdsg1 * vddl}
vcdsg0 cdsg0_a 0 {cdsg0 * vddl}
vtrim4 trim4_a 0 {trim4 * vddl}
vtrim3 trim3_a 0 {trim3 * vddl}
vtrim2 trim2_a 0 {trim2 * vddl}
vtrim1 trim1_a 0 {trim1 * vddl}
vtrim0 trim0_a 0 {trim0 * vddl}
vlpf1 lpf1_a 0 {lpf1 * vddl}
vlpf0 lpf0_a 0 {lpf0 * vddl}
vcal cal_a 0 pwl(0 0 {t_first + cal_from * t_period - 0.5u} 0 {t_first + cal_from * t_period - 0.499u} {cal * vddl})

* lpf trim, a static pin set at test
vlpft2 lpft2 0 {lpft2 * vddl}
vlpft1 lpft1 0 {lpft1 * vddl}
vlpft0 lpft0 0 {lpft0 * vddl}

ain [cal_a lpf1_a lpf0_a rstn_a start_a comp gain1_a gain0_a cdsg1_a cdsg0_a trim4_a trim3_a trim2_a trim1_a trim0_a]
+ [cal_d lpf1_d lpf0_d rstn_d start_d comp_d gain1_d gain0_d cdsg1_d cdsg0_d trim4_d trim3_d trim2_d trim1_d trim0_d] tologic
.model tologic adc_bridge in_low={0.5 * vddl} in_high={0.5 * vddl} rise_delay=10p fall_delay=10p

acontrol [cal_d lpf1_d lpf0_d rstn_d start_d comp_d gain1_d gain0_d cdsg1_d cdsg0_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [rstb_d s1b_d sinb_d can_d rrstb_d azb_d clrb_d strobe_d lpfo1_d lpfo0_d cfen2_d cfen1_d cfen0_d cdsen2_d cdsen1_d cdsen0_d
+ trimo4_d trimo3_d trimo2_d trimo1_d trimo0_d gate_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ valid_d ovr_d unr_d] control
* every output leaves one 10 ns tick after its event in the logic, so that d_cosim never has to
* place an output in SPICE's past, which cut steps down to 1e-20 s at ff_cold and moved strobes
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bulroic_cosim.vvp"] delay=10n

* the phases that are high in reset, which the control gives inverted
arst rstb_d rst_d invert
as1 s1b_d s1_d invert
asin sinb_d sin_d invert
arrst rrstb_d rrst_d invert
aaz azb_d az_d invert
aclr clrb_d clr_d invert
.model invert d_inverter rise_delay=10p fall_delay=10p

aphases [rst_d s1_d sin_d rrst_d az_d clr_d] [rst s1 sin rrst az clr] fromlogic
apins [can_d strobe_d lpfo1_d lpfo0_d cfen2_d cfen1_d cfen0_d cdsen2_d cdsen1_d cdsen0_d
+ trimo4_d trimo3_d trimo2_d trimo1_d trimo0_d gate_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ valid_d ovr_d unr_d]
+ [can strobe lpf1 lpf0 cfen2 cfen1 cfen0 cdsen2 cdsen1 cdsen0
+ trim4 trim3 trim2 trim1 trim0 gate d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid ovr unr] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p
