BODIX thresholds: 50 % points of the three comparators after an empty and after a 7000 e cycle

.include spice/bodix_channel.spice
.include benches/bias.spice
.include benches/stimulus.spice

.control
set noaskquit

* results kept across runs live in the constant plot
let buf_empty = 0
let sens_mv_per_ke = 0
let step1 = 0
let step2 = 0
let step3 = 0
let thresholds = vector(3)
let points = vector(6)
let level = 0
let target = 0
let low = 0
let high = 0
let middle = 0
let bad_bracket = 0
let error_pct = 0
let c = 0
let n = 0
let k = 0

* sensitivity at this corner
alterparam qe = 0
reset
tran 20p 41n
meas tran buf_at_edge find v(xdut.buf) at=38.75n
meas tran level_now find v(vddd) at=40.5n
let buf_empty = buf_at_edge
let level = level_now
alterparam qe = 3000
reset
tran 20p 41n
meas tran buf_at_edge find v(xdut.buf) at=38.75n
let sens_mv_per_ke = (buf_at_edge - buf_empty)*1000/3
print sens_mv_per_ke

* threshold steps, C1 = C2
let thresholds[0] = 1200
let thresholds[1] = 3000
let thresholds[2] = 6000
let step1 = 1.2*sens_mv_per_ke/1000
let step2 = 3.0*sens_mv_per_ke/1000
let step3 = 6.0*sens_mv_per_ke/1000
alterparam vstep1 = $&step1
alterparam vstep2 = $&step2
alterparam vstep3 = $&step3

* each comparator after an empty and after a 7000 e cycle
foreach comparator 1 2 3
  let target = thresholds[c]
  foreach history 0 7000
    alterparam qpre = $history

    * bracket ends must read no hit and a hit
    let low = 0.5*target
    let high = 1.5*target
    alterparam qe = $&low
    reset
    tran 20p 41n
    meas tran code1level find v(code1) at=40.5n
    meas tran code0level find v(code0) at=40.5n
    let fired = 2*(code1level gt level/2) + (code0level gt level/2) ge $comparator
    if fired
      echo search failed: comparator $comparator fires at $&low e after $history e
      let bad_bracket = 1
    end
    alterparam qe = $&high
    reset
    tran 20p 41n
    meas tran code1level find v(code1) at=40.5n
    meas tran code0level find v(code0) at=40.5n
    let fired = 2*(code1level gt level/2) + (code0level gt level/2) ge $comparator
    if fired eq 0
      echo search failed: comparator $comparator does not fire at $&high e after $history e
      let bad_bracket = 1
    end
    if bad_bracket eq 1
      quit 2
    end

    * bisection to 1/128 of the threshold
    let k = 0
    while k lt 7
      let middle = (low + high)/2
      alterparam qe = $&middle
      reset
      tran 20p 41n
      meas tran code1level find v(code1) at=40.5n
      meas tran code0level find v(code0) at=40.5n
      let fired = 2*(code1level gt level/2) + (code0level gt level/2) ge $comparator
      if fired
        let high = middle
      else
        let low = middle
      end
      let k = k + 1
    end
    let points[n] = (low + high)/2
    echo comparator $comparator after $history e: 50 % point between $&low and $&high e
    let n = n + 1
  end
  let c = c + 1
end

let point1_empty_e = points[0]
let point1_full_e = points[1]
let point2_empty_e = points[2]
let point2_full_e = points[3]
let point3_empty_e = points[4]
let point3_full_e = points[5]
print point1_empty_e point1_full_e point2_empty_e point2_full_e point3_empty_e point3_full_e

* worst distance from the thresholds
let n = 0
while n lt 6
  let target = thresholds[floor(n/2)]
  let distance_pct = abs(points[n] - target)*100/target
  if distance_pct gt error_pct
    let error_pct = distance_pct
  end
  let n = n + 1
end
print error_pct
.endc

.end
