bulroic channel power over one whole 0.08 pC line

.include $ROOT/benches/chain.spice
.include $ROOT/build/flow/logic_power.spice
.param q0=0.08p

* The control logic runs in d_cosim and draws nothing here. Its share is logic_mw, from the
* flow's power report of the routed control at typical over one line's activity. The
* shifters and output buffers are simulated.
bpavdd pavdd 0 v = -i(vavdd) * {vdd} * 1000
bpdvdd pdvdd 0 v = -i(vdvdd) * {vddl} * 1000 + {logic_mw}

.csparam t_from={t_first}
.csparam t_to={t_first + t_line_end}

.control
save pavdd pdvdd
tran 20n $&t_to
meas tran avdd_mw avg v(pavdd) from=$&t_from to=$&t_to
meas tran dvdd_mw avg v(pdvdd) from=$&t_from to=$&t_to
let channel_mw = avdd_mw + dvdd_mw
print channel_mw
.endc
.end
