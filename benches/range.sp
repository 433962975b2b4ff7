bulroic whole chain at the range ends, dark, 0.78 pC, 0.08 pC just after it, then -30 fC

.include $ROOT/benches/chain.spice
.param q1=0.78p q2=0.08p q3=-30f nlines=4

bdone done_s 0 v = time > t_first + (nlines - 1) * t_period + 1u ? v(valid) : 0
rdone done_s done 1k
cdone done 0 10p
.csparam t_stop={t_first + nlines * t_period}

.control
save in xchan.out xchan.vlpf xchan.vcds xchan.vramp trip valid done ovr unr rrst
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 comp gate
stop when v(done) > 0.5
tran 20n $&t_stop
* the over and under lines have no trip before VALID, so only the others are timed
set names = ( dark over bright under )
set timed = ( 1 0 1 0 )
let line = 1
foreach name $names
  meas tran release when v(rrst)=0.5 fall=$&line
  meas tran ready when v(valid)=0.5 rise=$&line
  let trip_us = 0
  if $timed[$&line] = 1
    meas tran tripped when v(trip)=0 fall=1 from=$&release to=$&ready
    let trip_us = (tripped - release) * 1e6
  end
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
