bulroic lpf time constant, loaded by the cds input capacitor

* LPF[1:0] code; a parameter named lpf, like the cell, stops ngspice's expression parser
.param lpf_code=0
.param lpf1={floor(lpf_code / 2)}
.param lpf0={lpf_code - 2 * lpf1}

vavdd avdd 0 {vdd}
vref vref 0 0.7
vstep step 0 pwl(0 0.7 1u 0.7 1.001u 1.5)
rsource step in 100

* preset open, setting static, trim at 100
vrst rst 0 0
vrstb rstb 0 {vdd}
vlpf0 lpf0 0 {lpf0 * vdd}
vlpf0b lpf0b 0 {(1 - lpf0) * vdd}
vlpf1 lpf1 0 {lpf1 * vdd}
vlpf1b lpf1b 0 {(1 - lpf1) * vdd}
vlow low 0 0
vhigh high 0 {vdd}

xlpf avdd 0 in out vref rst rstb lpf0 lpf0b lpf1 lpf1b low high low high high low lpf
xc1 out 0 cap_cmim w=36.5u l=36.5u

.control
save out
tran 2n 30u
meas tran t10 when v(out)=0.78 rise=1
meas tran t90 when v(out)=1.42 rise=1
let tau_us = 1e6 * (t90 - t10) / ln(9)
print tau_us
.endc
.end
