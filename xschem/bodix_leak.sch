v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -1200 1330 -1200 {lab=vdda}
N 1330 -1200 1440 -1200 {lab=vdda}
N 1440 -1200 1880 -1200 {lab=vdda}
N 1880 -1200 1970 -1200 {lab=vdda}
N 1970 -1200 2180 -1200 {lab=vdda}
N 2180 -1200 2570 -1200 {lab=vdda}
N 2570 -1200 2680 -1200 {lab=vdda}
N 2680 -1200 3580 -1200 {lab=vdda}
N 3580 -1200 4240 -1200 {lab=vdda}
N 4240 -1200 4350 -1200 {lab=vdda}
N -100 0 120 0 {lab=vssa}
N 120 0 210 0 {lab=vssa}
N 210 0 270 0 {lab=vssa}
N 270 0 360 0 {lab=vssa}
N 360 0 420 0 {lab=vssa}
N 420 0 510 0 {lab=vssa}
N 510 0 570 0 {lab=vssa}
N 570 0 660 0 {lab=vssa}
N 660 0 760 0 {lab=vssa}
N 760 0 865 0 {lab=vssa}
N 865 0 970 0 {lab=vssa}
N 970 0 1120 0 {lab=vssa}
N 1120 0 1225 0 {lab=vssa}
N 1225 0 1330 0 {lab=vssa}
N 1330 0 1480 0 {lab=vssa}
N 1480 0 1585 0 {lab=vssa}
N 1585 0 1690 0 {lab=vssa}
N 1690 0 1880 0 {lab=vssa}
N 1880 0 2000 0 {lab=vssa}
N 2000 0 2180 0 {lab=vssa}
N 2180 0 2295 0 {lab=vssa}
N 2295 0 2410 0 {lab=vssa}
N 2410 0 2570 0 {lab=vssa}
N 2570 0 2685 0 {lab=vssa}
N 2685 0 2800 0 {lab=vssa}
N 2800 0 2960 0 {lab=vssa}
N 2960 0 3075 0 {lab=vssa}
N 3075 0 3190 0 {lab=vssa}
N 3190 0 3350 0 {lab=vssa}
N 3350 0 3460 0 {lab=vssa}
N 3460 0 3700 0 {lab=vssa}
N 3700 0 3960 0 {lab=vssa}
N 3960 0 4240 0 {lab=vssa}
N 4240 0 4350 0 {lab=vssa}
N 20 -280 80 -280 {lab=ib_leak}
N 80 -280 120 -280 {lab=ib_leak}
N 120 -280 230 -280 {lab=ib_leak}
N 230 -280 270 -280 {lab=ib_leak}
N 270 -280 380 -280 {lab=ib_leak}
N 380 -280 420 -280 {lab=ib_leak}
N 420 -280 530 -280 {lab=ib_leak}
N 530 -280 570 -280 {lab=ib_leak}
N 570 -280 720 -280 {lab=ib_leak}
N 720 -280 720 -150 {lab=ib_leak}
N 80 -150 80 -280 {lab=ib_leak}
N 120 -180 120 -280 {lab=ib_leak}
N 120 -120 120 0 {lab=vssa}
N 120 -150 210 -150 {lab=vssa}
N 210 -150 210 0 {lab=vssa}
N 230 -150 230 -280 {lab=ib_leak}
N 270 -180 270 -280 {lab=ib_leak}
N 270 -120 270 0 {lab=vssa}
N 270 -150 360 -150 {lab=vssa}
N 360 -150 360 0 {lab=vssa}
N 380 -150 380 -280 {lab=ib_leak}
N 420 -180 420 -280 {lab=ib_leak}
N 420 -120 420 0 {lab=vssa}
N 420 -150 510 -150 {lab=vssa}
N 510 -150 510 0 {lab=vssa}
N 530 -150 530 -280 {lab=ib_leak}
N 570 -180 570 -280 {lab=ib_leak}
N 570 -120 570 0 {lab=vssa}
N 570 -150 660 -150 {lab=vssa}
N 660 -150 660 0 {lab=vssa}
N 760 -180 760 -230 {lab=pbias}
N 970 -180 970 -230 {lab=pbias}
N 1120 -180 1120 -230 {lab=pbias}
N 1330 -180 1330 -230 {lab=pbias}
N 1480 -180 1480 -230 {lab=pbias}
N 1690 -180 1690 -230 {lab=pbias}
N 760 -230 970 -230 {lab=pbias}
N 970 -230 1120 -230 {lab=pbias}
N 1120 -230 1330 -230 {lab=pbias}
N 1330 -230 1480 -230 {lab=pbias}
N 1480 -230 1690 -230 {lab=pbias}
N 760 -120 760 0 {lab=vssa}
N 970 -120 970 0 {lab=vssa}
N 1120 -120 1120 0 {lab=vssa}
N 1330 -120 1330 0 {lab=vssa}
N 1480 -120 1480 0 {lab=vssa}
N 1690 -120 1690 0 {lab=vssa}
N 760 -150 865 -150 {lab=vssa}
N 970 -150 865 -150 {lab=vssa}
N 865 -150 865 0 {lab=vssa}
N 1120 -150 1225 -150 {lab=vssa}
N 1330 -150 1225 -150 {lab=vssa}
N 1225 -150 1225 0 {lab=vssa}
N 1480 -150 1585 -150 {lab=vssa}
N 1690 -150 1585 -150 {lab=vssa}
N 1585 -150 1585 0 {lab=vssa}
N 1010 -150 1080 -150 {lab=ib_leak}
N 1370 -150 1440 -150 {lab=ib_leak}
N 1730 -150 1770 -150 {lab=ib_leak}
N 1330 -230 1330 -1000 {lab=pbias}
N 1330 -1130 1330 -1200 {lab=vdda}
N 1330 -1100 1440 -1100 {lab=vdda}
N 1440 -1100 1440 -1200 {lab=vdda}
N 1290 -1100 1290 -1000 {lab=pbias}
N 1330 -1070 1330 -1000 {lab=pbias}
N 1290 -1000 1330 -1000 {lab=pbias}
N 1330 -1000 1840 -1000 {lab=pbias}
N 1840 -1000 1840 -1100 {lab=pbias}
N 1880 -1130 1880 -1200 {lab=vdda}
N 1880 -1100 1970 -1100 {lab=vdda}
N 1970 -1100 1970 -1200 {lab=vdda}
N 1880 -1070 1880 -950 {lab=vbl}
N 1880 -950 1880 -850 {lab=vbl}
N 1880 -850 1880 -760 {lab=vbl}
N 1880 -760 1880 -730 {lab=vbl}
N 1840 -760 1880 -760 {lab=vbl}
N 1840 -700 1840 -760 {lab=vbl}
N 1880 -950 1940 -950 {lab=vbl}
N 1880 -850 2100 -850 {lab=vbl}
N 2100 -850 2100 -450 {lab=vbl}
N 2100 -450 2140 -450 {lab=vbl}
N 1880 -670 1880 -620 {lab=vbl_mid}
N 1880 -620 1880 -590 {lab=vbl_mid}
N 1840 -620 1880 -620 {lab=vbl_mid}
N 1840 -560 1840 -620 {lab=vbl_mid}
N 1880 -530 1880 0 {lab=vssa}
N 1880 -700 2000 -700 {lab=vssa}
N 2000 -700 2000 -560 {lab=vssa}
N 1880 -560 2000 -560 {lab=vssa}
N 2000 -560 2000 0 {lab=vssa}
N 2180 -480 2180 -1200 {lab=vdda}
N 2410 -480 2410 -560 {lab=filter}
N 2570 -480 2570 -560 {lab=filter}
N 2800 -480 2800 -560 {lab=filter}
N 2960 -480 2960 -560 {lab=filter}
N 3190 -480 3190 -560 {lab=filter}
N 3350 -480 3350 -560 {lab=filter}
N 2410 -560 2570 -560 {lab=filter}
N 2570 -560 2800 -560 {lab=filter}
N 2800 -560 2960 -560 {lab=filter}
N 2960 -560 3190 -560 {lab=filter}
N 3190 -560 3350 -560 {lab=filter}
N 3350 -560 3580 -560 {lab=filter}
N 3580 -560 3700 -560 {lab=filter}
N 3700 -560 3960 -560 {lab=filter}
N 3960 -560 4200 -560 {lab=filter}
N 2180 -420 2180 -300 {lab=ota_tail}
N 2410 -420 2410 -300 {lab=ota_tail}
N 2570 -420 2570 -300 {lab=ota_tail}
N 2800 -420 2800 -300 {lab=ota_tail}
N 2960 -420 2960 -300 {lab=ota_tail}
N 3190 -420 3190 -300 {lab=ota_tail}
N 3350 -420 3350 -300 {lab=ota_tail}
N 2180 -300 2410 -300 {lab=ota_tail}
N 2410 -300 2570 -300 {lab=ota_tail}
N 2570 -300 2800 -300 {lab=ota_tail}
N 2800 -300 2960 -300 {lab=ota_tail}
N 2960 -300 3190 -300 {lab=ota_tail}
N 3190 -300 3350 -300 {lab=ota_tail}
N 2180 -300 2180 -180 {lab=ota_tail}
N 2410 -300 2410 -180 {lab=ota_tail}
N 2570 -300 2570 -180 {lab=ota_tail}
N 2800 -300 2800 -180 {lab=ota_tail}
N 2960 -300 2960 -180 {lab=ota_tail}
N 3190 -300 3190 -180 {lab=ota_tail}
N 3350 -300 3350 -180 {lab=ota_tail}
N 2180 -450 2410 -450 {lab=vssa}
N 2570 -450 2800 -450 {lab=vssa}
N 2960 -450 3190 -450 {lab=vssa}
N 3350 -450 3460 -450 {lab=vssa}
N 3460 -450 3460 -150 {lab=vssa}
N 2450 -450 2530 -450 {lab=sense}
N 2840 -450 2920 -450 {lab=sense}
N 3230 -450 3310 -450 {lab=sense}
N 2180 -120 2180 0 {lab=vssa}
N 2410 -120 2410 0 {lab=vssa}
N 2570 -120 2570 0 {lab=vssa}
N 2800 -120 2800 0 {lab=vssa}
N 2960 -120 2960 0 {lab=vssa}
N 3190 -120 3190 0 {lab=vssa}
N 3350 -120 3350 0 {lab=vssa}
N 2180 -150 2295 -150 {lab=vssa}
N 2410 -150 2295 -150 {lab=vssa}
N 2295 -150 2295 0 {lab=vssa}
N 2570 -150 2685 -150 {lab=vssa}
N 2800 -150 2685 -150 {lab=vssa}
N 2685 -150 2685 0 {lab=vssa}
N 2960 -150 3075 -150 {lab=vssa}
N 3190 -150 3075 -150 {lab=vssa}
N 3075 -150 3075 0 {lab=vssa}
N 3350 -150 3460 -150 {lab=vssa}
N 3460 -150 3460 0 {lab=vssa}
N 2140 -150 2100 -150 {lab=ib_leak}
N 2450 -150 2530 -150 {lab=ib_leak}
N 2840 -150 2920 -150 {lab=ib_leak}
N 3230 -150 3310 -150 {lab=ib_leak}
N 2570 -1130 2570 -1200 {lab=vdda}
N 2570 -1100 2680 -1100 {lab=vdda}
N 2680 -1100 2680 -1200 {lab=vdda}
N 2530 -1100 2490 -1100 {lab=pbias}
N 2570 -1070 2570 -830 {lab=up_mid}
N 2570 -800 2680 -800 {lab=vdda}
N 2680 -800 2680 -1100 {lab=vdda}
N 2530 -800 2470 -800 {lab=sense}
N 2570 -770 2570 -560 {lab=filter}
N 3580 -830 3580 -1200 {lab=vdda}
N 3580 -770 3580 -560 {lab=filter}
N 3700 -430 3700 -560 {lab=filter}
N 3700 -370 3700 0 {lab=vssa}
N 3960 -430 3960 -560 {lab=filter}
N 3960 -370 3960 0 {lab=vssa}
N 4240 -1130 4240 -1200 {lab=vdda}
N 4240 -1100 4350 -1100 {lab=vdda}
N 4350 -1100 4350 -1200 {lab=vdda}
N 4200 -560 4200 -1100 {lab=filter}
N 4240 -1070 4240 -600 {lab=in}
N 4240 -600 4240 -180 {lab=in}
N 4240 -600 4300 -600 {lab=in}
N 4240 -120 4240 0 {lab=vssa}
N 4240 -150 4350 -150 {lab=vssa}
N 4350 -150 4350 0 {lab=vssa}
N 4200 -150 4160 -150 {lab=ib_leak}
C {devices/ipin.sym} 2470 -800 0 0 {name=p_sense lab=sense}
C {devices/iopin.sym} 4300 -600 0 0 {name=p_in lab=in}
C {devices/opin.sym} 1940 -950 0 0 {name=p_vbl lab=vbl}
C {devices/ipin.sym} 20 -280 0 0 {name=p_ib_leak lab=ib_leak}
C {devices/iopin.sym} -100 -1200 0 1 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -100 0 0 1 {name=p_vssa lab=vssa}
C {devices/lab_wire.sym} 1075 -150 0 0 {name=l_fold_g23 sig_type=std_logic lab=ib_leak}
C {devices/lab_wire.sym} 1435 -150 0 0 {name=l_fold_g45 sig_type=std_logic lab=ib_leak}
C {devices/lab_pin.sym} 1770 -150 0 1 {name=l_fold_g6 sig_type=std_logic lab=ib_leak}
C {devices/lab_pin.sym} 2100 -150 0 0 {name=l_tl_g1 sig_type=std_logic lab=ib_leak}
C {devices/lab_wire.sym} 2525 -150 0 0 {name=l_tl_g23 sig_type=std_logic lab=ib_leak}
C {devices/lab_wire.sym} 2915 -150 0 0 {name=l_tl_g45 sig_type=std_logic lab=ib_leak}
C {devices/lab_wire.sym} 3305 -150 0 0 {name=l_tl_g67 sig_type=std_logic lab=ib_leak}
C {devices/lab_pin.sym} 4160 -150 0 0 {name=l_sink_g sig_type=std_logic lab=ib_leak}
C {devices/lab_wire.sym} 2525 -450 0 0 {name=l_o2_g12 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 2915 -450 0 0 {name=l_o2_g34 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 3305 -450 0 0 {name=l_o2_g56 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 2315 -450 0 0 {name=l_o_b1 sig_type=std_logic lab=vssa}
C {devices/lab_wire.sym} 2705 -450 0 0 {name=l_o_b2 sig_type=std_logic lab=vssa}
C {devices/lab_wire.sym} 3095 -450 0 0 {name=l_o_b3 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2490 -1100 0 0 {name=l_up_g sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 1330 -600 0 1 {name=l_pbias sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 2360 -300 0 0 {name=l_ota_tail sig_type=std_logic lab=ota_tail}
C {devices/lab_wire.sym} 3520 -560 0 0 {name=l_filter sig_type=std_logic lab=filter}
C {devices/lab_wire.sym} 2570 -950 0 1 {name=l_up_mid sig_type=std_logic lab=up_mid}
C {devices/lab_wire.sym} 1880 -640 0 1 {name=l_vbl_mid sig_type=std_logic lab=vbl_mid}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M_REF_1 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 -150 0 0 {name=M_REF_2 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M_REF_3 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 550 -150 0 0 {name=M_REF_4 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M_REF_1 to M_REF_4: diode, four 0.5 nA units} 80 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4220 -150 0 0 {name=M_SINK W=0.5 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 nA sink keeps M_L
at 1.5 nA or more} 4365 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -150 0 0 {name=M_TL_1 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2430 -150 0 1 {name=M_TL_2 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -150 0 0 {name=M_TL_3 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -150 0 1 {name=M_TL_4 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -150 0 0 {name=M_TL_5 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3210 -150 0 1 {name=M_TL_6 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3330 -150 0 0 {name=M_TL_7 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M_TL_1 to M_TL_7: 3.5 nA ota tail, 0.5 nA more than the pull-up} 2160 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -150 0 0 {name=M_FOLD_1 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 990 -150 0 1 {name=M_FOLD_2 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=M_FOLD_3 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -150 0 1 {name=M_FOLD_4 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -150 0 0 {name=M_FOLD_5 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1710 -150 0 1 {name=M_FOLD_6 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M_FOLD_1 to M_FOLD_6: 3 nA into the pmos diode} 740 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1310 -1100 0 0 {name=M_PD W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pmos diode} 1455 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -1100 0 0 {name=M_UP W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 nA pull-up, fast return
for out below vbl} 2695 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 -800 0 0 {name=M_UPC W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode gated by out: cuts the pull-up when out
nears vdda, so the filter falls at the full tail;
minimum size keeps the coupling from out small} 2695 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -1100 0 0 {name=M_VB W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 nA into the vbl diodes} 1985 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -700 0 0 {name=M_V1 W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low vt, vbl 0.86 V at ss_cold} 1820 -715 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -560 0 0 {name=M_V2 W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3/1 so vbl stays under 0.9 V at ss_cold} 1820 -575 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -450 0 0 {name=M_O1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reference side, one unit} 2200 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2430 -450 0 1 {name=M_O2_1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -450 0 0 {name=M_O2_2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -450 0 1 {name=M_O2_3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -450 0 0 {name=M_O2_4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3210 -450 0 1 {name=M_O2_5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3330 -450 0 0 {name=M_O2_6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M_O2_1 to M_O2_6: six units, balance the pull-up
at sense = vbl, small gates on out} 2720 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4220 -1100 0 0 {name=M_L W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long, reaches 12 nA at ss_cold
inside the filter range} 4365 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 -800 2 1 {name=C_LA model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {150 fF to vdda} 3675 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -400 0 0 {name=C_LB model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {150 fF to vssa; with C_LA it starts
the filter near mid-supply at power-up} 3715 -340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3960 -400 0 0 {name=C_WF m=1 value=1f}
T {estimated wire load} 3975 -340 0 0 0.2 0.2 {}
