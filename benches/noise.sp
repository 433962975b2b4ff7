bulroic front-end noise, integrator to CDS output, .noise weighted by the CDS response

.include $ROOT/benches/models/panel.spice
.include $ROOT/build/line_timing.spice

.param vref_int=0.70 vref_cds=2.20 vpos=1.70 vcal=0.50

* LPF[1:0] code, with S2 of that setting from the sequencer's count table
.param lpf_code=0
.param lpf1={floor(lpf_code / 2)}
.param lpf0={lpf_code - 2 * lpf1}
.param t_s2={(lpf_code > 2.5 ? t_sin_end_3 : lpf_code > 1.5 ? t_sin_end_2 : lpf_code > 0.5 ? t_sin_end_1 : t_sin_end) - t_gate_end}
.csparam cds_period={t_gate_end + t_s2 - t_s1_end}
.csparam vdd_value={vdd}

vavdd avdd 0 {vdd}
vrefint refint_s 0 dc {vref_int} ac 0
rrefint refint_s refint 100
vrefcds refcds_s 0 {vref_cds}
rrefcds refcds_s refcds 100
vvpos vpos_s 0 {vpos}
rvpos vpos_s vpos 100
vvcal vcal_s 0 {vcal}
rvcal vcal_s vcal 100
ibint avdd ibint 10u
ibcds avdd ibcds 10u

* integrating phase at cf 0.5 pF, x1, trim 16 and lpf trim 100
vrst rst 0 0
vrstb rstb 0 {vdd}
vs1 s1 0 0
vs1b s1b 0 {vdd}
vsin sin 0 {vdd}
vsinb sinb 0 0
vcan can 0 0
vcanb canb 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vcfen cfen 0 0
vlpf0 lpf0 0 {lpf0 * vdd}
vlpf0b lpf0b 0 {(1 - lpf0) * vdd}
vlpf1 lpf1 0 {lpf1 * vdd}
vlpf1b lpf1b 0 {(1 - lpf1) * vdd}

* open switches get a noiseless dc path
lint out in 1g
lcds vcds sum 1g

* test current into the input for the charge gain
iac 0 in dc 0 ac 1

xline in far panel_line
xint avdd 0 in out out refint ibint rst rstb cfen cfen cfen can canb low low low low high vpos vcal integrator
xlpf avdd 0 out vlpf refint rst rstb lpf0 lpf0b lpf1 lpf1b low high low high high low lpf
xcds avdd 0 vlpf vcds vcds sum refcds ibcds s1 s1b sin sinb high high high cds
ccmp vcds 0 30f

.control
op
let out_v = v(out)
let in_v = v(in)
let sum_v = v(sum)
let vcds_v = v(vcds)
let out_err_mv = 1000 * abs(v(out) - v(refint))
let cds_err_mv = 1000 * abs(v(vcds) - v(refcds))
print out_v in_v sum_v vcds_v out_err_mv cds_err_mv

ac lin 1 1k 1k
let charge_gain = abs(v(vcds)) * 2 * pi * 1k
echo "charge_gain $&charge_gain" > noise_setup.txt
echo "cds_period $&cds_period" >> noise_setup.txt
echo "c1 2e-12" >> noise_setup.txt
echo "c2 2e-12" >> noise_setup.txt

noise v(vcds) iac dec 40 100 1g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* ota white noise through vref, read well above the flicker corner. Every CF bank is on,
* because vref also drives the plates of idle banks and so has less gain than the OTA's own noise.
alter vcfen dc = $&vdd_value
alter vrefint acmag = 1
noise v(vcds) vrefint lin 2 100k 1meg 1
setplot noise3
set filetype=ascii
write ota_noise.raw
.endc
.end
