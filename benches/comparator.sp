BODIX comparator: decisions for 800 and 1600 e against 1200 e through the buffer, into a register

.include benches/bias.spice

.param electron = 1.602e-19
.param qe = 0 qpre = 0 ileak = 0 vstep1 = 0 vstep2 = 0 vstep3 = 0
.param tcycle = 25n

* supplies
vsupa vdda 0 {vdd}
vgnda vssa 0 0
vsupd vddd 0 {vddd}
vgndd vssd 0 0

* bias lines as in the channel
ibcsa ib_csa vssa {ibias_csa}
cbcsa ib_csa vssa 1p
ibfb ib_fb vssa {ibias_fb}
cbfb ib_fb vssa 1p
ibleak vdda ib_leak {ibias_leak}
cbleak vdda ib_leak 1p
ibcmp1 ib_cmp1 vssa {ibias_cmp1}
cbcmp1 ib_cmp1 vssa 1p
ibcmp2 vdda ib_cmp2 {ibias_cmp2}
cbcmp2 vdda ib_cmp2 1p
ibsf vdda ib_sf {ibias_sf}
cbsf vdda ib_sf 1p

* clock, clock drivers and their wire loads as in the channel
vclk clk_source 0 pulse({vddd} 0 1n 0.5n 0.5n 12n {tcycle})
rclk clk_source clk 200
xclkbuf clk vssd vssd vddd vddd clkd sky130_fd_sc_hd__clkbuf_1
xphib clkd vssd vssd vddd vddd phib sky130_fd_sc_hd__clkinv_1
xphi phib vssd vssd vddd vddd phi sky130_fd_sc_hd__clkinv_1
cw_phi phi vssd 4f
cw_phib phib vssd 4f
cw_clkd clkd vssd 3f

* threshold lines: step down 1 ns after the clock falls
vth1 th1_source 0 pulse(0.9 {0.9 - vstep1} 2n 0.5n 0.5n 12n {tcycle})
rth1 th1_source th1 2k
vth2 th2_source 0 pulse(0.9 {0.9 - vstep2} 2n 0.5n 0.5n 12n {tcycle})
rth2 th2_source th2 2k
vth3 th3_source 0 pulse(0.9 {0.9 - vstep3} 2n 0.5n 0.5n 12n {tcycle})
rth3 th3_source th3 2k

* sensor and front end as in the channel, so buf settles and takes the comparators' kicks as it does there
csensor in vssa 50f
ileakage in vssa {ileak}
ipre in vssa pulse(0 {qpre*electron/1n} 3n 0.1n 0.1n 0.9n 1)
ihit in vssa pulse(0 {qe*electron/1n} {3n + tcycle} 0.1n 0.1n 0.9n 1)
xcsa in out out bst bst vbl ib_csa ib_fb vdda vssa bodix_csa
xleak out in vbl ib_leak vdda vssa bodix_leak
cw_out out vssa 3f

* buffer and comparator 1 as the device under test
xbuf out buf ib_sf vdda vssa bodix_buffer
cw_buf buf vssa 8f
xdut buf th1 phi phib hit ib_cmp1 ib_cmp2 vdda vssa bodix_comparator
cw_hit hit vssd 2f

* comparators 2 and 3 load buf, phi and phib as in the channel, and their threshold steps kick buf
xcmp2 buf th2 phi phib hit2 ib_cmp1 ib_cmp2 vdda vssa bodix_comparator
xcmp3 buf th3 phi phib hit3 ib_cmp1 ib_cmp2 vdda vssa bodix_comparator
cw_hit2 hit2 vssd 2f
cw_hit3 hit3 vssd 2f
vreset rst_n 0 {vddd}
xreg clkd hit rst_n vssd vssd vddd vddd q sky130_fd_sc_hd__dfrtp_1

.control
set noaskquit

* results kept across runs live in the constant plot
let buf_empty = 0
let sens_mv_per_ke = 0
let step1 = 0
let step2 = 0
let step3 = 0
let charges = vector(2)
let histories = vector(2)
let decisions_correct = 0
let qnow = 0
let qbefore = 0
let k = 0
let h = 0

* sensitivity at buf at this corner, with the threshold held
alterparam qe = 0
reset
tran 20p 41n
meas tran buf_at_edge find v(buf) at=38.75n
let buf_empty = buf_at_edge
alterparam qe = 3000
reset
tran 20p 41n
meas tran buf_at_edge find v(buf) at=38.75n
let sens_mv_per_ke = (buf_at_edge - buf_empty)*1000/3
print sens_mv_per_ke

* threshold steps for 1200, 3000 and 6000 e, C1 = C2
let step1 = 1.2*sens_mv_per_ke/1000
let step2 = 3.0*sens_mv_per_ke/1000
let step3 = 6.0*sens_mv_per_ke/1000
alterparam vstep1 = $&step1
alterparam vstep2 = $&step2
alterparam vstep3 = $&step3

* each charge after an empty and after a 7000 e cycle
let charges[0] = 800
let charges[1] = 1600
let histories[0] = 0
let histories[1] = 7000
while k lt 2
  let h = 0
  while h lt 2
    let qnow = charges[k]
    let qbefore = histories[h]
    alterparam qe = $&qnow
    alterparam qpre = $&qbefore
    reset
    tran 20p 41n
    meas tran level find v(vddd) at=40.5n
    meas tran qlevel find v(q) at=40.5n
    * a register output between 10 and 90 % of the supply counts as wrong
    let clean_low = qlevel lt 0.1*level
    let clean_high = qlevel gt 0.9*level
    let right = (k eq 0)*clean_low + (k eq 1)*clean_high
    echo case $&qnow e after $&qbefore e reads $&qlevel V, right $&right
    let decisions_correct = decisions_correct + right
    let h = h + 1
  end
  let k = k + 1
end
print decisions_correct
.endc

.end
