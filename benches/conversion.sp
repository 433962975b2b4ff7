bulroic whole chain, a dark line then a 0.08 pC line

.include $ROOT/benches/chain.spice
.param q1=0.08p nlines=2

* The run stops 10 ns after the last line's VALID, because the code is read 2 ns after
* VALID and a measure past the end of the run fails.
bdone done_s 0 v = time > t_first + (nlines - 1) * t_period + 1u ? v(valid) : 0
rdone done_s done 1k
cdone done 0 10p
.csparam t_stop={t_first + nlines * t_period}

.control
save in xchan.out xchan.vlpf xchan.vcds xchan.vramp trip valid done ovr unr rrst
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 comp gate
stop when v(done) > 0.5
tran 20n $&t_stop
set names = ( dark signal )
let line = 1
foreach name $names
  meas tran release when v(rrst)=0.5 fall=$&line
  meas tran ready when v(valid)=0.5 rise=$&line
  meas tran tripped when v(trip)=0 fall=1 from=$&release to=$&ready
  let trip_us = (tripped - release) * 1e6
  let at = ready + 2n
  set row = ""
  foreach node valid ovr unr d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran level find v($node) at=$&at
    set row = "$row $&level"
  end
  echo "line $name $&trip_us $row" >> conversion.txt
  let line = line + 1
end
.endc
.end
