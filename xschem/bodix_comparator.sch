v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -1200 1120 -1200 {lab=vdda}
N 1120 -1200 1220 -1200 {lab=vdda}
N 1220 -1200 2220 -1200 {lab=vdda}
N 2220 -1200 2320 -1200 {lab=vdda}
N 2320 -1200 3240 -1200 {lab=vdda}
N 3240 -1200 3340 -1200 {lab=vdda}
N 3340 -1200 3820 -1200 {lab=vdda}
N 3820 -1200 3920 -1200 {lab=vdda}
N 3920 -1200 5720 -1200 {lab=vdda}
N 5720 -1200 6740 -1200 {lab=vdda}
N 6740 -1200 6840 -1200 {lab=vdda}
N 6840 -1200 7120 -1200 {lab=vdda}
N 7120 -1200 7220 -1200 {lab=vdda}
N 7220 -1200 7620 -1200 {lab=vdda}
N 7620 -1200 7720 -1200 {lab=vdda}
N 7720 -1200 8120 -1200 {lab=vdda}
N 8120 -1200 8220 -1200 {lab=vdda}
N -100 0 300 0 {lab=vssa}
N 300 0 800 0 {lab=vssa}
N 800 0 1120 0 {lab=vssa}
N 1120 0 1740 0 {lab=vssa}
N 1740 0 1840 0 {lab=vssa}
N 1840 0 1960 0 {lab=vssa}
N 1960 0 2220 0 {lab=vssa}
N 2220 0 2320 0 {lab=vssa}
N 2320 0 2760 0 {lab=vssa}
N 2760 0 3120 0 {lab=vssa}
N 3120 0 3820 0 {lab=vssa}
N 3820 0 3920 0 {lab=vssa}
N 3920 0 4120 0 {lab=vssa}
N 4120 0 5720 0 {lab=vssa}
N 5720 0 5820 0 {lab=vssa}
N 5820 0 5960 0 {lab=vssa}
N 5960 0 6200 0 {lab=vssa}
N 6200 0 6340 0 {lab=vssa}
N 6340 0 6740 0 {lab=vssa}
N 6740 0 6840 0 {lab=vssa}
N 6840 0 7060 0 {lab=vssa}
N 7060 0 7620 0 {lab=vssa}
N 7620 0 7720 0 {lab=vssa}
N 7720 0 8120 0 {lab=vssa}
N 8120 0 8220 0 {lab=vssa}
N 0 -600 360 -600 {lab=th}
N 360 -600 360 -570 {lab=th}
N 800 -800 1500 -800 {lab=g}
N 1120 -1130 1120 -1200 {lab=vdda}
N 1120 -1100 1220 -1100 {lab=vdda}
N 1220 -1100 1220 -1200 {lab=vdda}
N 960 -1025 1040 -1025 {lab=phi}
N 1080 -1100 1040 -1100 {lab=phi}
N 1040 -1100 1040 -1025 {lab=phi}
N 1040 -1025 1040 -950 {lab=phi}
N 1040 -950 1080 -950 {lab=phi}
N 1120 -1070 1120 -1025 {lab=late}
N 1120 -1025 1120 -980 {lab=late}
N 1120 -1025 1200 -1025 {lab=late}
N 1120 -920 1120 -850 {lab=vssa}
N 1120 -950 1220 -950 {lab=vssa}
N 1220 -950 1220 -850 {lab=vssa}
N 1220 -850 1120 -850 {lab=vssa}
N 1120 -850 1120 0 {lab=vssa}
N 1500 -800 1740 -800 {lab=g}
N 1740 -800 1740 -730 {lab=g}
N 1740 -670 1740 -640 {lab=g}
N 1740 -640 1500 -640 {lab=g}
N 1500 -800 1500 -640 {lab=g}
N 1500 -640 1500 -560 {lab=g}
N 1500 -560 1500 -100 {lab=g}
N 1740 -480 1740 -560 {lab=g}
N 1740 -560 1500 -560 {lab=g}
N 1500 -100 1700 -100 {lab=g}
N 1700 -700 1640 -700 {lab=late}
N 1740 -700 1860 -700 {lab=vssa}
N 1700 -450 1640 -450 {lab=phi}
N 1740 -450 1860 -450 {lab=vssa}
N 1740 -420 1740 -250 {lab=d1}
N 1740 -250 1740 -130 {lab=d1}
N 1740 -70 1740 0 {lab=vssa}
N 1740 -100 1840 -100 {lab=vssa}
N 1840 -100 1840 0 {lab=vssa}
N 1740 -250 1960 -250 {lab=d1}
N 1960 -250 2140 -250 {lab=d1}
N 2140 -250 2220 -250 {lab=d1}
N 2220 -130 2220 -250 {lab=d1}
N 2180 -100 2140 -100 {lab=d1}
N 2140 -100 2140 -250 {lab=d1}
N 2220 -70 2220 0 {lab=vssa}
N 2220 -100 2320 -100 {lab=vssa}
N 2320 -100 2320 0 {lab=vssa}
N 2220 -1130 2220 -1200 {lab=vdda}
N 2220 -1100 2320 -1100 {lab=vdda}
N 2320 -1100 2320 -1200 {lab=vdda}
N 2180 -1100 2120 -1100 {lab=ib_cmp1}
N 2220 -1070 2220 -250 {lab=d1}
N 2220 -250 2500 -250 {lab=d1}
N 2500 -250 2660 -250 {lab=d1}
N 2660 -250 3000 -250 {lab=d1}
N 2660 -130 2660 -250 {lab=d1}
N 2660 -70 2660 -40 {lab=d1}
N 2660 -40 2500 -40 {lab=d1}
N 2500 -40 2500 -250 {lab=d1}
N 2620 -100 2580 -100 {lab=late}
N 2660 -100 2760 -100 {lab=vssa}
N 2760 -100 2760 0 {lab=vssa}
N 3000 -250 3000 -270 {lab=d1}
N 3000 -330 3000 -400 {lab=g2}
N 3000 -400 3000 -480 {lab=g2}
N 3000 -480 3000 -610 {lab=g2}
N 3000 -610 3000 -690 {lab=g2}
N 3000 -690 3000 -1100 {lab=g2}
N 3000 -1100 3200 -1100 {lab=g2}
N 3240 -1130 3240 -1200 {lab=vdda}
N 3240 -1100 3340 -1100 {lab=vdda}
N 3340 -1100 3340 -1200 {lab=vdda}
N 3240 -1070 3240 -950 {lab=d2}
N 3240 -950 3240 -830 {lab=d2}
N 3240 -770 3240 -690 {lab=g2}
N 3240 -690 3000 -690 {lab=g2}
N 3200 -800 3140 -800 {lab=phib}
N 3240 -800 3360 -800 {lab=vdda}
N 3240 -580 3240 -610 {lab=g2}
N 3240 -610 3000 -610 {lab=g2}
N 3240 -520 3240 -480 {lab=g2}
N 3240 -480 3000 -480 {lab=g2}
N 3200 -550 3140 -550 {lab=phi}
N 3240 -550 3360 -550 {lab=vdda}
N 3820 -1130 3820 -1200 {lab=vdda}
N 3820 -1100 3920 -1100 {lab=vdda}
N 3920 -1100 3920 -1200 {lab=vdda}
N 3780 -1100 3740 -1100 {lab=d2}
N 3740 -1100 3740 -950 {lab=d2}
N 3820 -1070 3820 -950 {lab=d2}
N 3240 -950 3740 -950 {lab=d2}
N 3740 -950 3820 -950 {lab=d2}
N 3820 -950 3820 -700 {lab=d2}
N 3820 -700 3820 -130 {lab=d2}
N 3780 -100 3720 -100 {lab=ib_cmp2}
N 3820 -70 3820 0 {lab=vssa}
N 3820 -100 3920 -100 {lab=vssa}
N 3920 -100 3920 0 {lab=vssa}
N 3820 -700 4120 -700 {lab=d2}
N 4120 -700 4400 -700 {lab=d2}
N 4400 -700 4400 -730 {lab=d2}
N 4400 -790 4400 -1000 {lab=p}
N 4400 -1000 4640 -1000 {lab=p}
N 4640 -1000 5080 -1000 {lab=p}
N 5080 -1000 5220 -1000 {lab=p}
N 5220 -1000 6520 -1000 {lab=p}
N 4640 -1000 4640 -930 {lab=p}
N 4600 -900 4540 -900 {lab=phi}
N 4640 -900 4760 -900 {lab=vssa}
N 4640 -870 4640 -600 {lab=pre}
N 5220 -1000 5220 -930 {lab=p}
N 5220 -870 5220 -840 {lab=p}
N 5220 -840 5080 -840 {lab=p}
N 5080 -840 5080 -1000 {lab=p}
N 5180 -900 5140 -900 {lab=late}
N 5220 -900 5340 -900 {lab=vssa}
N 5720 -880 5720 -920 {lab=vdda}
N 5720 -920 5720 -1200 {lab=vdda}
N 5720 -850 5820 -850 {lab=vdda}
N 5820 -850 5820 -920 {lab=vdda}
N 5820 -920 5720 -920 {lab=vdda}
N 5680 -850 5620 -850 {lab=ib_cmp1}
N 4640 -600 5720 -600 {lab=pre}
N 5720 -820 5720 -600 {lab=pre}
N 5720 -600 5720 -560 {lab=pre}
N 5720 -560 5720 -500 {lab=pre}
N 5720 -500 5720 -430 {lab=pre}
N 5680 -400 5640 -400 {lab=pre}
N 5640 -400 5640 -500 {lab=pre}
N 5640 -500 5720 -500 {lab=pre}
N 5720 -370 5720 0 {lab=vssa}
N 5720 -400 5820 -400 {lab=vssa}
N 5820 -400 5820 0 {lab=vssa}
N 5720 -560 5960 -560 {lab=pre}
N 5960 -560 5960 -530 {lab=pre}
N 5960 -470 5960 0 {lab=vssa}
N 6520 -1000 6520 -400 {lab=p}
N 6520 -400 6520 -100 {lab=p}
N 6520 -100 6700 -100 {lab=p}
N 6600 -1100 6700 -1100 {lab=phib}
N 6740 -1130 6740 -1200 {lab=vdda}
N 6740 -1100 6840 -1100 {lab=vdda}
N 6840 -1100 6840 -1200 {lab=vdda}
N 6740 -1070 6740 -700 {lab=x}
N 6740 -700 6740 -500 {lab=x}
N 6740 -500 6740 -130 {lab=x}
N 6740 -70 6740 0 {lab=vssa}
N 6740 -100 6840 -100 {lab=vssa}
N 6840 -100 6840 0 {lab=vssa}
N 7120 -1130 7120 -1200 {lab=vdda}
N 7120 -1100 7220 -1100 {lab=vdda}
N 7220 -1100 7220 -1200 {lab=vdda}
N 7080 -1100 7020 -1100 {lab=ib_cmp1}
N 7120 -1070 7120 -880 {lab=keep}
N 7080 -850 7020 -850 {lab=out}
N 7120 -850 7220 -850 {lab=vdda}
N 7220 -850 7220 -1100 {lab=vdda}
N 7120 -820 7120 -700 {lab=x}
N 7120 -700 6740 -700 {lab=x}
N 6740 -500 7060 -500 {lab=x}
N 7060 -500 7540 -500 {lab=x}
N 7540 -1100 7540 -500 {lab=x}
N 7540 -500 7540 -100 {lab=x}
N 7540 -1100 7580 -1100 {lab=x}
N 7540 -100 7580 -100 {lab=x}
N 7620 -1130 7620 -1200 {lab=vdda}
N 7620 -1100 7720 -1100 {lab=vdda}
N 7720 -1100 7720 -1200 {lab=vdda}
N 7620 -1070 7620 -500 {lab=out}
N 7620 -500 7620 -130 {lab=out}
N 7620 -500 7800 -500 {lab=out}
N 7620 -70 7620 0 {lab=vssa}
N 7620 -100 7720 -100 {lab=vssa}
N 7720 -100 7720 0 {lab=vssa}
N 8120 -1130 8120 -1200 {lab=vdda}
N 8120 -1100 8220 -1100 {lab=vdda}
N 8220 -1100 8220 -1200 {lab=vdda}
N 8120 -1070 8120 -1040 {lab=ib_cmp1}
N 8120 -1040 8080 -1040 {lab=ib_cmp1}
N 8080 -1040 8080 -1100 {lab=ib_cmp1}
N 8080 -1040 8000 -1040 {lab=ib_cmp1}
N 8120 -70 8120 0 {lab=vssa}
N 8120 -100 8220 -100 {lab=vssa}
N 8220 -100 8220 0 {lab=vssa}
N 8120 -130 8120 -160 {lab=ib_cmp2}
N 8120 -160 8080 -160 {lab=ib_cmp2}
N 8080 -160 8080 -100 {lab=ib_cmp2}
N 8080 -160 8000 -160 {lab=ib_cmp2}
N 0 -660 160 -660 {lab=in}
N 160 -660 240 -660 {lab=in}
N 160 -660 160 -690 {lab=in}
N 240 -660 240 -690 {lab=in}
N 160 -750 160 -800 {lab=g}
N 240 -750 240 -800 {lab=g}
N 460 -750 460 -800 {lab=g}
N 540 -750 540 -800 {lab=g}
N 160 -800 240 -800 {lab=g}
N 240 -800 460 -800 {lab=g}
N 460 -800 540 -800 {lab=g}
N 540 -800 800 -800 {lab=g}
N 460 -690 460 -650 {lab=thd}
N 540 -690 540 -650 {lab=thd}
N 460 -650 500 -650 {lab=thd}
N 500 -650 540 -650 {lab=thd}
N 500 -650 500 -190 {lab=thd}
N 360 -190 500 -190 {lab=thd}
N 360 -510 360 -490 {}
N 360 -430 360 -410 {}
N 360 -350 360 -330 {}
N 360 -270 360 -250 {}
N 340 -540 300 -540 {lab=vssa}
N 340 -460 300 -460 {lab=vssa}
N 340 -380 300 -380 {lab=vssa}
N 340 -300 300 -300 {lab=vssa}
N 340 -220 300 -220 {lab=vssa}
N 300 -540 300 -460 {lab=vssa}
N 300 -460 300 -380 {lab=vssa}
N 300 -380 300 -300 {lab=vssa}
N 300 -300 300 -220 {lab=vssa}
N 300 -220 300 0 {lab=vssa}
C {devices/ipin.sym} 0 -660 0 0 {name=p_in lab=in}
C {devices/ipin.sym} 0 -600 0 0 {name=p_th lab=th}
C {devices/ipin.sym} 960 -1025 0 0 {name=p_phi lab=phi}
C {devices/ipin.sym} 6600 -1100 0 0 {name=p_phib lab=phib}
C {devices/opin.sym} 7800 -500 0 0 {name=p_out lab=out}
C {devices/iopin.sym} 8000 -1040 0 1 {name=p_ib_cmp1 lab=ib_cmp1}
C {devices/iopin.sym} 8000 -160 0 1 {name=p_ib_cmp2 lab=ib_cmp2}
C {devices/iopin.sym} -100 -1200 0 1 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -100 0 0 1 {name=p_vssa lab=vssa}
C {devices/lab_wire.sym} 680 -800 0 0 {name=l_g sig_type=std_logic lab=g}
C {devices/lab_wire.sym} 430 -190 0 0 {name=l_thd sig_type=std_logic lab=thd}
C {devices/lab_pin.sym} 1200 -1025 0 1 {name=l_late sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1640 -700 0 0 {name=l_m7_g sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1860 -700 0 1 {name=l_m7_b sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1640 -450 0 0 {name=l_m5_g sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 1860 -450 0 1 {name=l_m5_b sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2120 -1100 0 0 {name=l_m4_g sig_type=std_logic lab=ib_cmp1}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l_m6_g sig_type=std_logic lab=late}
C {devices/lab_wire.sym} 2420 -250 0 0 {name=l_d1 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 3000 -900 0 0 {name=l_g2 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3140 -800 0 0 {name=l_m13_g sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 3360 -800 0 1 {name=l_m13_b sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3140 -550 0 0 {name=l_m15_g sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 3360 -550 0 1 {name=l_m15_b sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 3500 -950 0 0 {name=l_d2 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3720 -100 0 0 {name=l_m12_g sig_type=std_logic lab=ib_cmp2}
C {devices/lab_wire.sym} 4520 -1000 0 0 {name=l_p sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 4540 -900 0 0 {name=l_m17_g sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 4760 -900 0 1 {name=l_m17_b sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 5140 -900 0 0 {name=l_m18_g sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 5340 -900 0 1 {name=l_m18_b sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 5620 -850 0 0 {name=l_m25_g sig_type=std_logic lab=ib_cmp1}
C {devices/lab_wire.sym} 5000 -600 0 0 {name=l_pre sig_type=std_logic lab=pre}
C {devices/lab_wire.sym} 6520 -250 0 1 {name=l_p_m19 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 7020 -1100 0 0 {name=l_m28_g sig_type=std_logic lab=ib_cmp1}
C {devices/lab_pin.sym} 7020 -850 0 0 {name=l_m27_g sig_type=std_logic lab=out}
C {devices/lab_wire.sym} 7120 -975 0 0 {name=l_keep sig_type=std_logic lab=keep}
C {devices/lab_wire.sym} 7300 -500 0 0 {name=l_x sig_type=std_logic lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -720 0 0 {name=C1a model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -720 0 0 {name=C1b model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
T {C1, two 15 fF units interleaved with C2's,
same shape so the ratio holds} 60 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -720 0 0 {name=C2a model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -720 0 0 {name=C2b model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
T {C2, two 15 fF units,
threshold into the gate} 440 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 -540 0 0 {name=R_TH1 W=0.35 L=7.02 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 360 -460 0 0 {name=R_TH2 W=0.35 L=7.02 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 360 -380 0 0 {name=R_TH3 W=0.35 L=7.02 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 360 -300 0 0 {name=R_TH4 W=0.35 L=7.02 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 360 -220 0 0 {name=R_TH5 W=0.35 L=7.02 model=res_xhigh_po spiceprefix=X mult=1}
T {R_TH, five 7.02 um segments in
series, about 250 kohm: the
threshold step arrives with the
signal, so stage 2 sees no long dip} 20 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8100 -1100 0 0 {name=M10 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ib_cmp1 diode, 0.1 uA per cell} 8235 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8100 -100 0 0 {name=M11 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ib_cmp2 diode, 0.1 uA per cell} 8235 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -100 0 0 {name=M1 W=4.2 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {single input transistor, near
weak inversion for gm per uA} 1520 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode beside M1, carries an
eighth, gain about 6, clamps
d1 for thresholds} 2335 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1100 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.1 uA into the first stage} 2335 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -450 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {S1, closes g to d1
while phi is high} 1920 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -700 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half-size dummy of S1 on g} 1920 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half-size dummy of S1 on d1} 2775 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -950 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {local inverter, the dummies turn
on after the switches open} 1235 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1100 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, the local inverter
drives only gates} 1235 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -300 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {8 fF coupling into
the second stage} 2985 -345 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -1100 0 0 {name=M2 W=4.2 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second stage, wide
for gm at 1.3 uA} 3020 -1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1100 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak diode, clamps d2 for
thresholds, leaves hits free} 3935 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -100 0 0 {name=M12 W=2.52 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.3 uA sink, wide because
narrow nfets mirror poorly} 3935 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 -800 0 0 {name=M13 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {S2, low-vt pmos so it still closes at
ss_cold, where g2 and d2 rest near 0.6 V} 3420 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 -550 0 0 {name=M15 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half-size dummy of S2 on g2,
same type and length} 3420 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -760 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {8 fF, d2 step onto
the clocked inverter} 4385 -830 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 -900 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {resets p to pre
while phi is high} 4820 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -900 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half-size dummy of M17 on p} 5400 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -850 0 0 {name=M25 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.1 uA into
the pre diode} 5835 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -400 0 0 {name=M26 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice M19, keeps M19 at pre
well under the keeper current} 5625 -425 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5960 -500 0 0 {name=C5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {8 fF, holds pre
while M17 opens} 6080 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6720 -100 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked inverter, pulls x
down for a hit} 6855 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6720 -1100 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharges x while phi is high} 6560 -1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -850 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper switch, lets go
once out rises} 7235 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -1100 0 0 {name=M28 W=0.84 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.2 uA keeper, holds x against
M19 leakage at ff_hot} 7235 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7600 -100 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter} 7735 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7600 -1100 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, drives one
register input} 7735 -1125 0 0 0.2 0.2 {}
