BODIX start-up: CSA output 100 us after a 10 us supply ramp, clk held high, at 0 and 10 nA of leakage

.include spice/bodix_channel.spice
.include benches/bias.spice
.param ramp_from = 1
.param ileak = 0

* supplies and bias lines ramp together from ramp_from of their value
vsupa vdda 0 pwl(0 {vdd*ramp_from} 10u {vdd})
vgnda vssa 0 0
vsupd vddd 0 pwl(0 {vddd*ramp_from} 10u {vddd})
vgndd vssd 0 0
ibcsa ib_csa vssa pwl(0 {ibias_csa*ramp_from} 10u {ibias_csa})
cbcsa ib_csa vssa 1p
ibfb ib_fb vssa pwl(0 {ibias_fb*ramp_from} 10u {ibias_fb})
cbfb ib_fb vssa 1p
ibleak vdda ib_leak pwl(0 {ibias_leak*ramp_from} 10u {ibias_leak})
cbleak vdda ib_leak 1p
ibsf vdda ib_sf pwl(0 {ibias_sf*ramp_from} 10u {ibias_sf})
cbsf vdda ib_sf 1p
ibcmp1 ib_cmp1 vssa pwl(0 {ibias_cmp1*ramp_from} 10u {ibias_cmp1})
cbcmp1 ib_cmp1 vssa 1p
ibcmp2 vdda ib_cmp2 pwl(0 {ibias_cmp2*ramp_from} 10u {ibias_cmp2})
cbcmp2 vdda ib_cmp2 1p

* clock held high, thresholds at their high level
vclk clk_source 0 pwl(0 {vddd*ramp_from} 10u {vddd})
rclk clk_source clk 200
vth th_source 0 pwl(0 {0.9*ramp_from} 10u 0.9)
rth1 th_source th1 2k
rth2 th_source th2 2k
rth3 th_source th3 2k
vreset rst_n 0 pwl(0 {vddd*ramp_from} 10u {vddd})

csensor in vssa 50f
ileakage in vssa {ileak}

xdut in clk th1 th2 th3 rst_n code1 code0 valid bubble ib_csa ib_fb ib_leak ib_sf ib_cmp1 ib_cmp2
+ vdda vssa vddd vssd bodix_channel

.control
set noaskquit

* results kept across runs live in the constant plot
let errors = vector(2)
let leakage = vector(2)
let leakage[1] = 10n
let current = 0
let out_op = 0
let n = 0

while n lt 2
  let current = leakage[n]
  alterparam ileak = $&current

  * operating point at full supply
  alterparam ramp_from = 1
  reset
  op
  let out_op = v(xdut.out)
  echo operating point at $&current A of leakage
  print out_op

  * power-up from zero
  alterparam ramp_from = 0
  reset
  tran 20n 110u 0 200n
  meas tran out_end find v(xdut.out) at=110u
  let errors[n] = abs(out_end - out_op)*1000
  let n = n + 1
end

let baseline_error_0na_mv = errors[0]
let baseline_error_10na_mv = errors[1]
let baseline_error_mv = vecmax(errors)
print baseline_error_0na_mv baseline_error_10na_mv baseline_error_mv
.endc

.end
