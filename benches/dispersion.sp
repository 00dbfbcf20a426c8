BODIX dispersion: comparator 1's 50 % point at the 1200 e threshold, one mismatch sample

.include spice/bodix_channel.spice
.include benches/bias.spice
.include benches/stimulus.spice

* mismatch setting of this run
.csparam mismatch_setting = {mc_mm_switch}

.control
set noaskquit

* results kept across runs live in the constant plot
let sens_mv_per_ke = 0
let step1 = 0
let step2 = 0
let step3 = 0
let low = 200
let high = 2200
let middle = 0
let level = 0
let gate_first = 0
let repeat_error_uv = 0
let bad_bracket = 0
let k = 0

* .csparam is evaluated again at every reset, so the setting is copied before the first one
let mismatch_on = mismatch_setting

* nominal sensitivity, the same steps for every sample
* the first cycle carries no charge, so its sampling edge gives the baseline of the same run
alterparam mc_mm_switch = 0
alterparam qe = 3000
reset
tran 20p 41n
meas tran buf_empty_edge find v(xdut.buf) at=13.75n
meas tran buf_at_edge find v(xdut.buf) at=38.75n
let sens_mv_per_ke = (buf_at_edge - buf_empty_edge)*1000/3
print sens_mv_per_ke
let step1 = 1.2*sens_mv_per_ke/1000
let step2 = 3.0*sens_mv_per_ke/1000
let step3 = 6.0*sens_mv_per_ke/1000
alterparam vstep1 = $&step1
alterparam vstep2 = $&step2
alterparam vstep3 = $&step3

* back to this sample's draw
alterparam mc_mm_switch = $&mismatch_on

* the first midpoint twice: a repeated trial must see the same devices
let middle = (low + high)/2
alterparam qe = $&middle
reset
tran 20p 41n
meas tran level_now find v(vddd) at=40.5n
meas tran gate_at_edge find v(xdut.xcmp1.g) at=38.75n
let level = level_now
let gate_first = gate_at_edge

* bisection of the 50 % point to 7.8 e
while k lt 8
  let middle = (low + high)/2
  alterparam qe = $&middle
  reset
  tran 20p 41n
  meas tran code1level find v(code1) at=40.5n
  meas tran code0level find v(code0) at=40.5n
  let hitlevel = code1level + code0level
  if k eq 0
    meas tran gate_at_edge find v(xdut.xcmp1.g) at=38.75n
    let repeat_error_uv = abs(gate_at_edge - gate_first)*1e6
    print repeat_error_uv
    if repeat_error_uv gt 1
      echo search failed: a repeated trial gave another gate voltage
      quit 3
    end
  end
  if hitlevel gt level/2
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end

* an end that the bisection never moved must read no hit and a hit
if low eq 200
  alterparam qe = $&low
  reset
  tran 20p 41n
  meas tran code1level find v(code1) at=40.5n
  meas tran code0level find v(code0) at=40.5n
  let hitlevel = code1level + code0level
  if hitlevel gt level/2
    echo search failed: comparator 1 fires at $&low e
    let bad_bracket = 1
  end
end
if high eq 2200
  alterparam qe = $&high
  reset
  tran 20p 41n
  meas tran code1level find v(code1) at=40.5n
  meas tran code0level find v(code0) at=40.5n
  let hitlevel = code1level + code0level
  if hitlevel lt level/2
    echo search failed: comparator 1 does not fire at $&high e
    let bad_bracket = 1
  end
end
if bad_bracket eq 1
  quit 2
end

let threshold_e = (low + high)/2
print threshold_e
.endc

.end
