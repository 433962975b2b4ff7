bulroic whole chain, one line of charge q, which the run sets (for example --at q=1.6p)

.include $ROOT/benches/chain.spice
.param q0={q} nlines=1
.include $ROOT/benches/read_lines.spice
.end
