bulroic channel power over one whole 0.08 pC line

.param qsig=0.08p
.include $ROOT/benches/chain.spice

* The control logic runs in d_cosim and draws nothing here, so its budget of 0.1 mW is
* added as a fixed term. The shifters and output buffers are simulated.
bpavdd pavdd 0 v = -i(vavdd) * {vdd} * 1000
bpdvdd pdvdd 0 v = -i(vdvdd) * {vddl} * 1000 + 0.1

.control
save pavdd pdvdd
tran 5n 51u
meas tran avdd_mw avg v(pavdd) from=0.5u to=50.5u
meas tran dvdd_mw avg v(pdvdd) from=0.5u to=50.5u
let channel_mw = avdd_mw + dvdd_mw
print channel_mw
.endc
.end
