bulroic calibration line, five trim codes and a signal line of the same charge

.include $ROOT/benches/frontend.spice

* one pixel row on the panel line, its gate low in calibration lines. Its TFT is ten times faster
* than the panel's 4 MOhm, which leaves 0.3 % of the charge behind, so the signal line delivers all
* of its charge and the two gains differ only in the integrator
.param qpix=0 gated=1
xrow g far panel_pixel q={qpix} ron=400k
xgate r dvdd g panel_gate
br r 0 v = gated * v(gate)

* the canceller's base and unit capacitors alone, charged at 1 V/us, give C(TRIM) at the run's
* corner. A MIM corner then moves the design charge, the signal charge and CF together, and the
* gain comparison keeps only the integrator's own error
xcbase cbase 0 cap_cmim w=7.38u l=7.38u
xcunit cunit 0 cap_cmim w=3.22u l=3.22u
vcbase cbase 0 pwl(0 0 1u 1)
vcunit cunit 0 pwl(0 0 1u 1)

.csparam t_gate={t_gate_end}
.csparam t_sin={t_sin_end}
.csparam vpos_v={vpos}
.csparam vcal_v={vcal}

* every line starts from the reset operating point and stops once vcds has held for 4 us
.control
save vcds vcbase#branch vcunit#branch
let vcal_level = vcal_v
let drive = vpos_v - vcal_v
let can_end = t_sin + 1u
let t_early = t_sin + 0.9u
let t_read = t_sin + 4u
let t_stop = t_read + 0.1u
let caps = vector(2)
let levels = vector(4)
let charge = 0
let charge_pc = 0
echo "line trim pixel_pc design_pc drive_v vcds_v early_v" > cal.txt

* calibration lines
let codes = vector(5)
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 31
alterparam gated = 0
alterparam t_can_end = $&can_end
let k = 0
while k < 5
  let code = codes[k]
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1
  alterparam trim2 = $&bit2
  alterparam trim3 = $&bit3
  alterparam trim4 = $&bit4
  reset
  tran 10n $&t_stop
  if k eq 0
    meas tran ibase find i(vcbase) at=0.5u
    meas tran iunit find i(vcunit) at=0.5u
    let caps[0] = -ibase / 1e6
    let caps[1] = -iunit / 1e6
  end
  meas tran held find v(vcds) at=$&t_read
  meas tran early find v(vcds) at=$&t_early
  if code eq 16
    let levels[0] = held
  end
  let design = 1e12 * (caps[0] + code * caps[1]) * drive
  echo "cal $&code 0 $&design $&drive $&held $&early" >> cal.txt
  let k = k + 1
end

* zero line, the calibration timing with no drive step
alterparam vcal = $&vpos_v
reset
tran 10n $&t_stop
meas tran held find v(vcds) at=$&t_read
meas tran early find v(vcds) at=$&t_early
let levels[1] = held
echo "zero 31 0 0 0 $&held $&early" >> cal.txt

* dark line with the canceller at trim 16
alterparam vcal = $&vcal_level
alterparam t_can_end = $&t_gate
alterparam gated = 1
alterparam trim0 = 0
alterparam trim1 = 0
alterparam trim2 = 0
alterparam trim3 = 0
alterparam trim4 = 1
reset
tran 10n $&t_stop
meas tran held find v(vcds) at=$&t_read
meas tran early find v(vcds) at=$&t_early
let levels[2] = held
echo "dark 16 0 0 $&drive $&held $&early" >> cal.txt

* a trial signal line of the design charge of code 16 gives the gain that sets the signal
* line to the charge that code 16 reads, so both lines swing OUT alike
let charge = (caps[0] + 16 * caps[1]) * drive
alterparam qpix = $&charge
reset
tran 10n $&t_stop
meas tran held find v(vcds) at=$&t_read
let levels[3] = held
let charge = charge * (levels[1] - levels[0]) / (levels[2] - levels[3])
alterparam qpix = $&charge
reset
tran 10n $&t_stop
meas tran held find v(vcds) at=$&t_read
meas tran early find v(vcds) at=$&t_early
let charge_pc = 1e12 * charge
echo "signal 16 $&charge_pc 0 $&drive $&held $&early" >> cal.txt

* the zero line and code 16 again with the panel line cut off IN, which shows what the line's
* feedback factor is worth
alterparam panel_line rline = 1e12
alterparam gated = 0
alterparam qpix = 0
alterparam t_can_end = $&can_end
alterparam vcal = $&vpos_v
reset
tran 10n $&t_stop
meas tran held find v(vcds) at=$&t_read
meas tran early find v(vcds) at=$&t_early
echo "zero_off 16 0 0 0 $&held $&early" >> cal.txt
alterparam vcal = $&vcal_level
reset
tran 10n $&t_stop
meas tran held find v(vcds) at=$&t_read
meas tran early find v(vcds) at=$&t_early
let design = 1e12 * (caps[0] + 16 * caps[1]) * drive
echo "cal_off 16 0 $&design $&drive $&held $&early" >> cal.txt

let c_base_ff = 1e15 * caps[0]
let c_unit_ff = 1e15 * caps[1]
print c_base_ff c_unit_ff
.endc
.end
