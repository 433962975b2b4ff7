* Runs the whole-chain line harness until the last line's VALID and writes, for every line,
* "line INDEX TRIP_US VALID OVR UNR D9 ... D0" into conversion.txt. TRIP_US is COMP's rise
* from the line's ramp release, or none where COMP does not rise before VALID.

bdone done_s 0 v = time > t_first + (nlines - 1) * t_period + 1u ? v(valid) : 0
rdone done_s done 1k
cdone done 0 10p
.csparam t_stop={t_first + nlines * t_period}
.csparam nlines={nlines}
.csparam half_logic={0.5 * vddl}

.control
save in xchan.out xchan.vlpf xchan.vcds xchan.vramp valid done ovr unr rrst
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 comp gate
stop when v(done) > 0.5
tran 20n $&t_stop
let line = 1
while line <= nlines
  meas tran release when v(rrst)=0.5 fall=$&line
  meas tran ready when v(valid)=0.5 rise=$&line
  * a line with no trip fails this measure, which then keeps the zero
  let tripped = 0
  meas tran tripped when v(comp)=$&half_logic rise=1 from=$&release to=$&ready
  set trip = none
  if tripped > 0
    let trip_us = (tripped - release) * 1e6
    set trip = "$&trip_us"
  end
  let at = ready + 2n
  set row = ""
  foreach node valid ovr unr d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran level find v($node) at=$&at
    set row = "$row $&level"
  end
  echo "line $&line $trip $row" >> conversion.txt
  let line = line + 1
end
* time points and CPU time of the run, for the run's log
rusage all
.endc
