bulroic lpf time constant at the trim code of the 0.8 us setting, loaded by the cds input capacitor

* LPF[1:0] code; a parameter named lpf, like the cell, stops ngspice's expression parser
.param lpf_code=0
.csparam setting_asked={lpf_code}

* setting and LPFT[2:0] of each run, set by the search below
.param lpf_run=0 lpft_code=4
.param lpf1={floor(lpf_run / 2)}
.param lpf0={lpf_run - 2 * lpf1}
.param lpft2={floor(lpft_code / 4)}
.param lpft1={floor(lpft_code / 2) - 2 * lpft2}
.param lpft0={lpft_code - 2 * floor(lpft_code / 2)}

vavdd avdd 0 {vdd}
vref vref 0 0.7
vstep step 0 pwl(0 0.7 1u 0.7 1.001u 1.5)
rsource step in 100

* preset open, setting and trim static
vrst rst 0 0
vrstb rstb 0 {vdd}
vlpf0 lpf0 0 {lpf0 * vdd}
vlpf0b lpf0b 0 {(1 - lpf0) * vdd}
vlpf1 lpf1 0 {lpf1 * vdd}
vlpf1b lpf1b 0 {(1 - lpf1) * vdd}
vlpft0 lpft0 0 {lpft0 * vdd}
vlpft0b lpft0b 0 {(1 - lpft0) * vdd}
vlpft1 lpft1 0 {lpft1 * vdd}
vlpft1b lpft1b 0 {(1 - lpft1) * vdd}
vlpft2 lpft2 0 {lpft2 * vdd}
vlpft2b lpft2b 0 {(1 - lpft2) * vdd}

xlpf avdd 0 in out vref rst rstb lpf0 lpf0b lpf1 lpf1b lpft0 lpft0b lpft1 lpft1b lpft2 lpft2b lpf
xc1 out 0 cap_cmim w=36.5u l=36.5u

* The code is set on the 0.8 us setting, as at test, and the asked setting is read at that code.
* A code step adds one twelfth of the nominal string, so the first guess is taken from the
* nominal code's time constant, and the search then walks to the nearest code until both of its
* neighbours have been run. A failed measure or a search that has not settled within six runs
* prints no figure. A vector named like a node (step) reads that node's waveform after a tran,
* so the control's names avoid the deck's nodes.
.control
save out
let target_us = 0.8
let part = 1 / 12
let tau_code = vector(8) * 0 - 1
let runs = 0
let limit = 6
let code = 4
let best = 4
let settled = 0
let failed = 0
let k = 0
let tau_nominal_us = 0
let lpft_code = 0
let tau_us = 0

while runs < limit
  alterparam lpft_code = $&code
  reset
  tran 2n 30u
  let t10 = 0
  let t90 = 0
  meas tran t10 when v(out)=0.78 rise=1
  meas tran t90 when v(out)=1.42 rise=1
  let runs = runs + 1
  if t10 <= 0 or t90 <= t10
    let failed = 1
    break
  end
  let tau_code[code] = 1e6 * (t90 - t10) / ln(9)

  * first guess from the nominal code
  if runs eq 1
    let tau_nominal_us = tau_code[4]
    let code = 4 + floor(0.5 + (target_us / tau_nominal_us - 1) / part)
    if code > 7
      let code = 7
    end
    if code < 0
      let code = 0
    end
    if code ne 4
      continue
    end
  end

  * nearest code so far, then a neighbour of it not yet run
  let k = 0
  while k < 8
    if tau_code[k] > 0
      if abs(tau_code[k] - target_us) < abs(tau_code[best] - target_us)
        let best = k
      end
    end
    let k = k + 1
  end
  let code = -1
  if best > 0
    if tau_code[best - 1] < 0
      let code = best - 1
    end
  end
  if code < 0 and best < 7
    if tau_code[best + 1] < 0
      let code = best + 1
    end
  end
  if code < 0
    let settled = 1
    break
  end
end

if settled and not failed
  let lpft_code = best
  alterparam lpft_code = $&lpft_code
  alterparam lpf_run = $&setting_asked
  reset
  tran 2n 30u
  let t10 = 0
  let t90 = 0
  meas tran t10 when v(out)=0.78 rise=1
  meas tran t90 when v(out)=1.42 rise=1
  if t10 > 0 and t90 > t10
    let tau_us = 1e6 * (t90 - t10) / ln(9)
    print tau_nominal_us lpft_code tau_us
  else
    echo "lpf_tau: no step crossing at lpft code $&lpft_code"
  end
else
  echo "lpf_tau: no settled lpft code within $&limit runs"
end

* the asked setting at the nominal code, as the whole-chain harness runs it
alterparam lpft_code = 4
alterparam lpf_run = $&setting_asked
reset
tran 2n 30u
let t10 = 0
let t90 = 0
meas tran t10 when v(out)=0.78 rise=1
meas tran t90 when v(out)=1.42 rise=1
if t10 > 0 and t90 > t10
  let tau_untrimmed_us = 1e6 * (t90 - t10) / ln(9)
  print tau_untrimmed_us
end
.endc
.end
