BODIX recovery: a 1200 e hit 0.5 to 3 us after a 10000 e hit, at 0 and 10 nA of leakage

.include spice/bodix_channel.spice
.include benches/bias.spice
.param ileak = 0 qfirst = 10000 qsecond = 1200 delay = 1u
.param electron = 1.602e-19

* supplies and bias lines
vsupa vdda 0 {vdd}
vgnda vssa 0 0
vsupd vddd 0 {vddd}
vgndd vssd 0 0
ibcsa ib_csa vssa {ibias_csa}
cbcsa ib_csa vssa 1p
ibfb ib_fb vssa {ibias_fb}
cbfb ib_fb vssa 1p
ibleak vdda ib_leak {ibias_leak}
cbleak vdda ib_leak 1p
ibsf vdda ib_sf {ibias_sf}
cbsf vdda ib_sf 1p
ibcmp1 ib_cmp1 vssa {ibias_cmp1}
cbcmp1 ib_cmp1 vssa 1p
ibcmp2 vdda ib_cmp2 {ibias_cmp2}
cbcmp2 vdda ib_cmp2 1p

* clock held high, thresholds at their high level
vclk clk_source 0 {vddd}
rclk clk_source clk 200
vth th_source 0 0.9
rth1 th_source th1 2k
rth2 th_source th2 2k
rth3 th_source th3 2k
vreset rst_n 0 {vddd}

* sensor with two hits
csensor in vssa 50f
ileakage in vssa {ileak}
ifirst in vssa pulse(0 {qfirst*electron/1n} 100n 0.1n 0.1n 0.9n 1)
isecond in vssa pulse(0 {qsecond*electron/1n} {100n + delay} 0.1n 0.1n 0.9n 1)

xdut in clk th1 th2 th3 rst_n code1 code0 valid bubble ib_csa ib_fb ib_leak ib_sf ib_cmp1 ib_cmp2
+ vdda vssa vddd vssd bodix_channel

.control
set noaskquit

* results kept across runs live in the constant plot
let lone_step = 0
let worst_change_pct = 0
let undershoot_mv = 0
let step = 0
let change = 0

foreach current 0 10n
  alterparam ileak = $current

  * the second hit alone
  alterparam qfirst = 0
  alterparam delay = 1u
  reset
  tran 1n 1.2u 0 2n
  meas tran before find v(xdut.out) at=1.0999u
  meas tran after find v(xdut.out) at=1.1105u
  let lone_step = after - before
  alterparam qfirst = 10000

  foreach wait 0.5u 1u 2u 3u
    alterparam delay = $wait
    reset
    tran 1n 3.3u 0 2n
    meas tran start find v(xdut.out) at=99n
    meas tran lowest min v(xdut.out) from=100n to=3.3u
    let time_before = 100n + $wait - 0.1n
    let time_after = 100n + $wait + 10.5n
    meas tran before find v(xdut.out) at=$&time_before
    meas tran after find v(xdut.out) at=$&time_after
    let step = after - before
    let change = 100*abs(step - lone_step)/lone_step
    echo 1200 e $wait after 10000 e at $current A: step $&step V against $&lone_step V alone
    if change gt worst_change_pct
      let worst_change_pct = change
    end
    if (start - lowest)*1000 gt undershoot_mv
      let undershoot_mv = (start - lowest)*1000
    end
  end
end
let second_hit_change_pct = worst_change_pct
print second_hit_change_pct undershoot_mv
.endc

.end
