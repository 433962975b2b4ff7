bulroic whole chain, a dark line then a 0.08 pC line

.include $ROOT/benches/chain.spice
.param q1=0.08p nlines=2
.include $ROOT/benches/read_lines.spice
.end
