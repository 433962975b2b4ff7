bulroic whole chain, a dark line then a calibration line at TRIM 16 and CF = 2 pF

.include $ROOT/benches/chain.spice
.param gain1=1 cal=1 cal_from=1 nlines=2
.include $ROOT/benches/read_lines.spice
.end
