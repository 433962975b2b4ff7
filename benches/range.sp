bulroic whole chain, a dark line, a 0.78 pC line and 0.08 pC read just after it

.include $ROOT/benches/chain.spice
.param q1=0.78p q2=0.08p nlines=3
.include $ROOT/benches/read_lines.spice
.end
