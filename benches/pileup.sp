BODIX pile-up: a 1200 e hit in the cycle after a 10000 e hit, comparator 1 set 200 e below it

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
let before = vector(3)
let now = vector(3)
let wanted = vector(3)
let qbefore = 0
let qnow = 0
let passed = 0
let k = 0

* sensitivity at this corner
alterparam qe = 0
reset
tran 20p 41n
meas tran buf_at_edge find v(xdut.buf) at=38.75n
let buf_empty = buf_at_edge
alterparam qe = 3000
reset
tran 20p 41n
meas tran buf_at_edge find v(xdut.buf) at=38.75n
let sens_mv_per_ke = (buf_at_edge - buf_empty)*1000/3
print sens_mv_per_ke
let step1 = 1.0*sens_mv_per_ke/1000
let step2 = 3.0*sens_mv_per_ke/1000
let step3 = 6.0*sens_mv_per_ke/1000
alterparam vstep1 = $&step1
alterparam vstep2 = $&step2
alterparam vstep3 = $&step3

* lone hit, large hit then nothing, large hit then the small one
let before[0] = 0
let now[0] = 1200
let wanted[0] = 1
let before[1] = 10000
let now[1] = 0
let wanted[1] = 0
let before[2] = 10000
let now[2] = 1200
let wanted[2] = 1
while k lt 3
  let qbefore = before[k]
  let qnow = now[k]
  alterparam qpre = $&qbefore
  alterparam qe = $&qnow
  reset
  tran 20p 41n
  meas tran level find v(vddd) at=40.5n
  meas tran code1level find v(code1) at=40.5n
  meas tran code0level find v(code0) at=40.5n
  let hitlevel = code1level + code0level
  let bit1 = hitlevel gt level/2
  echo $&qnow e after $&qbefore e: code above 0 reads $&bit1
  if bit1 eq wanted[k]
    let passed = passed + 1
  end
  let k = k + 1
end
let second_hit_detected = passed eq 3
print second_hit_detected
.endc

.end
