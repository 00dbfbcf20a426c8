.subckt bodix_channel in clk th1 th2 th3 rst_n code1 code0 valid bubble
+ ib_csa ib_fb ib_leak ib_sf ib_cmp1 ib_cmp2 vdda vssa vddd vssd

* front end
xcsa in out out bst bst vbl ib_csa ib_fb vdda vssa bodix_csa
xleak out in vbl ib_leak vdda vssa bodix_leak
xbuf out buf ib_sf vdda vssa bodix_buffer

* comparators
xcmp1 buf th1 phi phib hit1 ib_cmp1 ib_cmp2 vdda vssa bodix_comparator
xcmp2 buf th2 phi phib hit2 ib_cmp1 ib_cmp2 vdda vssa bodix_comparator
xcmp3 buf th3 phi phib hit3 ib_cmp1 ib_cmp2 vdda vssa bodix_comparator

* clock drivers
* phi and phib are taken behind the code logic's clock, so the switches close after the sampling edge
xclkbuf clk vssd vssd vddd vddd clkd sky130_fd_sc_hd__clkbuf_1
* the smallest kit clock inverters, each drives about 8 fF of switch gates and 4 fF of wire
xphib clkd vssd vssd vddd vddd phib sky130_fd_sc_hd__clkinv_1
xphi phib vssd vssd vddd vddd phi sky130_fd_sc_hd__clkinv_1

* code logic, the synthesised netlist of kit cells
xcode clkd rst_n hit3 hit2 hit1 code1 code0 valid bubble vddd vssd bodix_code

* wire loads, estimated for a 25 x 50 um front end
* phi and phib are about 30 um of met1 each and clkd about 25 um, at 0.13 fF/um
cw_out out vssa 3f
cw_buf buf vssa 8f
cw_phi phi vssd 4f
cw_phib phib vssd 4f
cw_clkd clkd vssd 3f
cw_hit1 hit1 vssd 2f
cw_hit2 hit2 vssd 2f
cw_hit3 hit3 vssd 2f

.ends bodix_channel
