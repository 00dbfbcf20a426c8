BODIX power by block: device supply currents over eight cycles with one hit, run with device names kept

.include spice/bodix_channel.spice
.include benches/bias.spice
.include benches/stimulus.spice

.save all

* device currents from vdda, named as in the schematic, so the run needs --schematic
.save @m.xdut.xcsa.xm_ref1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcsa.xm_ld1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcsa.xm_bl1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcsa.xm_fb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcsa.xm_tail.msky130_fd_pr__pfet_01v8[id] @m.xdut.xleak.xm_pd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xleak.xm_up.msky130_fd_pr__pfet_01v8[id] @m.xdut.xleak.xm_vb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xleak.xm_l.msky130_fd_pr__pfet_01v8[id] @m.xdut.xleak.xm_o1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xm_sf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcmp1.xm10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp1.xm4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp1.xm2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp1.xm9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp1.xm24.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp1.xm25.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp1.xm20.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp1.xm28.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp1.xm22.msky130_fd_pr__pfet_01v8[id]
.control
set noaskquit

* results kept across runs live in the constant plot
let buf_empty = 0
let sens_mv_per_ke = 0
let step1 = 0
let step2 = 0
let step3 = 0

* thresholds from the sensitivity at this corner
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
let step1 = 1.2*sens_mv_per_ke/1000
let step2 = 3.0*sens_mv_per_ke/1000
let step3 = 6.0*sens_mv_per_ke/1000
alterparam vstep1 = $&step1
alterparam vstep2 = $&step2
alterparam vstep3 = $&step3

* one 3600 e hit in the second of eight cycles
alterparam qe = 3600
reset
tran 20p 201n

* the bias sources return to vdda, so their current is in the vdda supply
let analog = -v(vdda)*i(vsupa)
let digital = -v(vddd)*i(vsupd)
let clock = v(clk)*(v(clk_source) - v(clk))/200
let thresholds = (v(th1)*(v(th1_source) - v(th1)) + v(th2)*(v(th2_source) - v(th2)) + v(th3)*(v(th3_source) - v(th3)))/2k
meas tran analog_w avg analog from=1n to=201n
meas tran digital_w avg digital from=1n to=201n
meas tran clock_w avg clock from=1n to=201n
meas tran threshold_w avg thresholds from=1n to=201n
let analog_uw = analog_w*1e6
let digital_uw = digital_w*1e6
let clock_uw = clock_w*1e6
let threshold_uw = threshold_w*1e6
let total_uw = analog_uw + digital_uw + clock_uw + threshold_uw

* supply current of each block, comparator 1 standing for the three
let csa_i = abs(@m.xdut.xcsa.xm_ref1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcsa.xm_ld1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcsa.xm_bl1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcsa.xm_fb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcsa.xm_tail.msky130_fd_pr__pfet_01v8[id])
meas tran csa_avg avg csa_i from=1n to=201n
let csa_uw = csa_avg*v(vdda)[0]*1e6
let leak_i = abs(@m.xdut.xleak.xm_pd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xleak.xm_up.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xleak.xm_vb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xleak.xm_l.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xleak.xm_o1.msky130_fd_pr__nfet_01v8[id])
meas tran leak_avg avg leak_i from=1n to=201n
let leak_uw = leak_avg*v(vdda)[0]*1e6
let buffer_i = abs(@m.xdut.xbuf.xm_sf.msky130_fd_pr__nfet_01v8_lvt[id])
meas tran buffer_avg avg buffer_i from=1n to=201n
let buffer_uw = buffer_avg*v(vdda)[0]*1e6
let cmp1_i = abs(@m.xdut.xcmp1.xm10.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcmp1.xm4.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcmp1.xm2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcmp1.xm9.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcmp1.xm24.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcmp1.xm25.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcmp1.xm20.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcmp1.xm28.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcmp1.xm22.msky130_fd_pr__pfet_01v8[id])
meas tran cmp1_avg avg cmp1_i from=1n to=201n
let cmp1_uw = cmp1_avg*v(vdda)[0]*1e6
print csa_uw leak_uw buffer_uw cmp1_uw
print analog_uw digital_uw clock_uw threshold_uw total_uw
.endc

.end
