BODIX channel: codes for 800, 1600, 3600 and 7000 e after an empty and after a full cycle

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
let charges = vector(4)
let histories = vector(2)
let codes_correct = 0
let right = 0
let qnow = 0
let qbefore = 0
let k = 0
let h = 0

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

* threshold steps, C1 = C2
let step1 = 1.2*sens_mv_per_ke/1000
let step2 = 3.0*sens_mv_per_ke/1000
let step3 = 6.0*sens_mv_per_ke/1000
alterparam vstep1 = $&step1
alterparam vstep2 = $&step2
alterparam vstep3 = $&step3

* each charge after an empty cycle and after a 7000 e cycle
let charges[0] = 800
let charges[1] = 1600
let charges[2] = 3600
let charges[3] = 7000
let histories[0] = 0
let histories[1] = 7000
while k lt 4
  let right = 1
  let h = 0
  while h lt 2
    let qnow = charges[k]
    let qbefore = histories[h]
    alterparam qe = $&qnow
    alterparam qpre = $&qbefore
    reset
    tran 20p 41n
    meas tran level find v(vddd) at=40.5n
    meas tran code1level find v(code1) at=40.5n
    meas tran code0level find v(code0) at=40.5n
    meas tran validlevel find v(valid) at=40.5n
    meas tran bubblelevel find v(bubble) at=40.5n
    let code = 2*(code1level gt level/2) + (code0level gt level/2)
    let flags_right = (validlevel gt level/2) and (bubblelevel lt level/2)
    let match = (code eq k) and flags_right
    echo case $&qnow e after $&qbefore e reads code $&code, valid and no bubble $&flags_right
    if match eq 0
      let right = 0
    end
    let h = h + 1
  end
  let codes_correct = codes_correct + right
  let k = k + 1
end
print codes_correct
.endc

.end
