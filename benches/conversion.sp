bulroic whole chain, a dark line and a 0.08 pC line

.param qsig=0.08p
.include $ROOT/benches/chain.spice

* The run stops a few ns after the second line's code is valid, because the code is
* read 2 ns after VALID and a measure past the end of the run fails.
bvalid2 valid2_s 0 v = time > tstart2 + 1u ? v(valid) : 0
rvalid2 valid2_s valid2 1k
cvalid2 valid2 0 10p

.control
save in xchan.out xchan.vlpf xchan.vcds xchan.vramp trip valid valid2 ovr unr
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 comp gate
stop when v(valid2) > 0.5
tran 2n 110u
meas tran tvalid1 when v(valid)=0.5 rise=1
meas tran tvalid2 when v(valid)=0.5 rise=2
meas tran tripdark when v(trip)=0 fall=1 from=28u to=tvalid1
meas tran tripsig when v(trip)=0 fall=1 from=78u to=tvalid2
let line = 1
while line <= 2
  if line = 1
    let at = tvalid1 + 2n
    let tripus = tripdark * 1e6
    set name = dark
  else
    let at = tvalid2 + 2n
    let tripus = tripsig * 1e6
    set name = signal
  end
  set row = ""
  foreach node valid ovr unr d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran level find v($node) at=$&at
    set row = "$row $&level"
  end
  echo "line $name $&tripus $row" >> conversion.txt
  let line = line + 1
end
.endc
.end
