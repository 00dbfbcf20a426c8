.param electron = 1.602e-19
.param qe = 0 qpre = 0 ileak = 0 sensor_cap = 50f
.param vstep1 = 0 vstep2 = 0 vstep3 = 0
.param tcycle = 25n

* supplies
vsupa vdda 0 {vdd}
vgnda vssa 0 0
vsupd vddd 0 {vddd}
vgndd vssd 0 0

* bias lines: ideal sources with the line capacitance, returned to their own rail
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

* clock: high is auto-zero, falls at 1 ns and every 25 ns after
vclk clk_source 0 pulse({vddd} 0 1n 0.5n 0.5n 12n {tcycle})
rclk clk_source clk 200

* thresholds: step down 1 ns after the clock falls, back 1 ns after it rises
vth1 th1_source 0 pulse(0.9 {0.9 - vstep1} 2n 0.5n 0.5n 12n {tcycle})
rth1 th1_source th1 2k
vth2 th2_source 0 pulse(0.9 {0.9 - vstep2} 2n 0.5n 0.5n 12n {tcycle})
rth2 th2_source th2 2k
vth3 th3_source 0 pulse(0.9 {0.9 - vstep3} 2n 0.5n 0.5n 12n {tcycle})
rth3 th3_source th3 2k

* sensor: 50 fF, leakage out of in, 1 ns charge 2 ns after each clock fall
csensor in vssa {sensor_cap}
ileakage in vssa {ileak}
ipre in vssa pulse(0 {qpre*electron/1n} 3n 0.1n 0.1n 0.9n 1)
ihit in vssa pulse(0 {qe*electron/1n} {3n + tcycle} 0.1n 0.1n 0.9n 1)

vreset rst_n 0 {vddd}

xdut in clk th1 th2 th3 rst_n code1 code0 valid bubble ib_csa ib_fb ib_leak ib_sf ib_cmp1 ib_cmp2
+ vdda vssa vddd vssd bodix_channel
