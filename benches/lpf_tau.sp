bulroic lpf time constant, loaded by the cds input capacitor

vavdd avdd 0 {vdd}
vstep step 0 pwl(0 0.7 1u 0.7 1.001u 1.5)
rsource step in 100
xlpf avdd 0 in out lpf
xc1 out 0 cap_cmim w=36.5u l=36.5u

.control
save out
tran 2n 10u
meas tran t10 when v(out)=0.78 rise=1
meas tran t90 when v(out)=1.42 rise=1
let tau_us = 1e6 * (t90 - t10) / ln(9)
print tau_us
.endc
.end
