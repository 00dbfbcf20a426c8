v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -1000 -140 -1000 {lab=vdda}
N -140 -1000 -20 -1000 {lab=vdda}
N -20 -1000 580 -1000 {lab=vdda}
N 580 -1000 700 -1000 {lab=vdda}
N 700 -1000 1000 -1000 {lab=vdda}
N 1000 -1000 1120 -1000 {lab=vdda}
N 1120 -1000 1620 -1000 {lab=vdda}
N 1620 -1000 1740 -1000 {lab=vdda}
N 1740 -1000 2020 -1000 {lab=vdda}
N 2020 -1000 2140 -1000 {lab=vdda}
N -260 0 140 0 {lab=vssa}
N 140 0 1120 0 {lab=vssa}
N 1120 0 1220 0 {lab=vssa}
N 1220 0 2020 0 {lab=vssa}
N 2020 0 2140 0 {lab=vssa}
N 2140 0 2400 0 {lab=vssa}
N -20 -930 -20 -1000 {lab=vdda}
N -20 -900 -140 -900 {lab=vdda}
N -140 -900 -140 -1000 {lab=vdda}
N -140 -700 -140 -900 {lab=vdda}
N -20 -870 -20 -830 {lab=ib_fb}
N -20 -830 20 -830 {lab=ib_fb}
N 20 -830 20 -900 {lab=ib_fb}
N 20 -830 100 -830 {lab=ib_fb}
N 20 -900 540 -900 {lab=ib_fb}
N 580 -930 580 -1000 {lab=vdda}
N 580 -900 700 -900 {lab=vdda}
N 700 -900 700 -1000 {lab=vdda}
N 700 -700 700 -900 {lab=vdda}
N 580 -870 580 -780 {lab=tail}
N 580 -780 580 -730 {lab=tail}
N 580 -780 140 -780 {lab=tail}
N 140 -780 140 -730 {lab=tail}
N 140 -700 -140 -700 {lab=vdda}
N 140 -670 140 0 {lab=vssa}
N 180 -700 300 -700 {lab=fb}
N 300 -700 300 -620 {lab=fb}
N 300 -620 300 -530 {lab=fb}
N 300 -620 360 -620 {lab=fb}
N 580 -700 700 -700 {lab=vdda}
N 500 -700 540 -700 {lab=vbl}
N 580 -670 580 -100 {lab=in}
N 300 -470 300 -100 {lab=in}
N 260 -100 300 -100 {lab=in}
N 300 -100 580 -100 {lab=in}
N 580 -100 1080 -100 {lab=in}
N 1120 -930 1120 -1000 {lab=vdda}
N 1120 -900 1000 -900 {lab=vdda}
N 1000 -900 1000 -1000 {lab=vdda}
N 1120 -780 1000 -780 {lab=vdda}
N 1000 -780 1000 -900 {lab=vdda}
N 1120 -870 1120 -810 {lab=load_mid}
N 1160 -900 1160 -780 {lab=ib_csa}
N 1160 -780 1160 -700 {lab=ib_csa}
N 1120 -750 1120 -600 {lab=out}
N 1120 -600 1120 -530 {lab=out}
N 1120 -600 1350 -600 {lab=out}
N 1120 -500 1300 -500 {lab=vssa}
N 1020 -500 1080 -500 {lab=cg}
N 1120 -470 1120 -300 {lab=drain_in}
N 1120 -300 1120 -130 {lab=drain_in}
N 1120 -300 1980 -300 {lab=drain_in}
N 1120 -70 1120 0 {lab=vssa}
N 1120 -100 1220 -100 {lab=vssa}
N 1220 -100 1220 0 {lab=vssa}
N 1620 -930 1620 -1000 {lab=vdda}
N 1620 -900 1740 -900 {lab=vdda}
N 1740 -900 1740 -1000 {lab=vdda}
N 1620 -780 1740 -780 {lab=vdda}
N 1740 -780 1740 -900 {lab=vdda}
N 1620 -870 1620 -810 {lab=ref_mid}
N 1580 -900 1580 -780 {lab=ib_csa}
N 1580 -780 1580 -700 {lab=ib_csa}
N 1580 -700 1580 -650 {lab=ib_csa}
N 1520 -650 1580 -650 {lab=ib_csa}
N 1620 -750 1620 -700 {lab=ib_csa}
N 1160 -700 1580 -700 {lab=ib_csa}
N 1580 -700 1620 -700 {lab=ib_csa}
N 1620 -700 1980 -700 {lab=ib_csa}
N 2020 -930 2020 -1000 {lab=vdda}
N 2020 -900 2140 -900 {lab=vdda}
N 2140 -900 2140 -1000 {lab=vdda}
N 2020 -780 2140 -780 {lab=vdda}
N 2140 -780 2140 -900 {lab=vdda}
N 2020 -870 2020 -810 {lab=boost_mid}
N 1980 -900 1980 -780 {lab=ib_csa}
N 1980 -780 1980 -700 {lab=ib_csa}
N 2020 -750 2020 -450 {lab=bst}
N 2020 -450 2020 -330 {lab=bst}
N 2020 -450 2400 -450 {lab=bst}
N 2400 -450 2550 -450 {lab=bst}
N 2400 -450 2400 -430 {lab=bst}
N 2400 -370 2400 0 {lab=vssa}
N 2020 -270 2020 0 {lab=vssa}
N 2020 -300 2140 -300 {lab=vssa}
N 2140 -300 2140 0 {lab=vssa}
C {devices/iopin.sym} 260 -100 0 1 {name=p_in lab=in}
C {devices/opin.sym} 1350 -600 0 0 {name=p_out lab=out}
C {devices/ipin.sym} 360 -620 0 1 {name=p_fb lab=fb}
C {devices/opin.sym} 2550 -450 0 0 {name=p_bst lab=bst}
C {devices/ipin.sym} 1020 -500 0 0 {name=p_cg lab=cg}
C {devices/ipin.sym} 500 -700 0 0 {name=p_vbl lab=vbl}
C {devices/ipin.sym} 1520 -650 0 0 {name=p_ib_csa lab=ib_csa}
C {devices/ipin.sym} 100 -830 0 1 {name=p_ib_fb lab=ib_fb}
C {devices/iopin.sym} -260 -1000 0 1 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -260 0 0 1 {name=p_vssa lab=vssa}
C {devices/lab_pin.sym} 1300 -500 0 1 {name=l_cas_b sig_type=std_logic lab=vssa}
C {devices/lab_wire.sym} 360 -780 0 0 {name=l_tail sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1600 -300 0 0 {name=l_drain_in sig_type=std_logic lab=drain_in}
C {devices/lab_wire.sym} 1120 -840 0 0 {name=l_load_mid sig_type=std_logic lab=load_mid}
C {devices/lab_wire.sym} 1620 -840 0 1 {name=l_ref_mid sig_type=std_logic lab=ref_mid}
C {devices/lab_wire.sym} 2020 -840 0 1 {name=l_boost_mid sig_type=std_logic lab=boost_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M_IN W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4.05 uA near moderate inversion, gm 89 uS,
gate about 11 fF against the 50 fF sensor} 1235 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -500 0 0 {name=M_CAS W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low vt and wide, so bst stays low enough
for the booster load at 1.6 V} 1235 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -300 0 0 {name=M_BST W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low vt at 0.45 uA, holds drain_in
at 0.34 to 0.47 V for out headroom} 2155 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=M_REF1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.45 uA unit, long so the
load adds little noise} 1755 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -780 0 0 {name=M_REF2 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {self-cascode, eight times
the unit w/l} 1755 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -900 0 1 {name=M_LD1 W=1 L=2 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {9 units, 4.05 uA into out} 1210 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -780 0 1 {name=M_LD2 W=0.6 L=0.15 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {self-cascode of the load} 1210 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=M_BL1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one unit, 0.45 uA for the booster} 2155 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -780 0 0 {name=M_BL2 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {self-cascode of the booster load} 2155 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 2 1 {name=C_F model=cap_mim_m3_1 W=1.58 L=1.58 MF=1 spiceprefix=X}
T {6 fF, 26.7 mV/ke at out} 390 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 1 {name=M_FB W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode of the 1 nA
discharge bias} -160 -925 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -900 0 0 {name=M_TAIL W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 nA tail, at most 0.5 nA net discharge for hits} 715 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -700 0 0 {name=M_DA W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low vt, body at vdda, weak inversion,
g_F near 8 nS, tail stays between in and vdda} 715 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -700 0 1 {name=M_DB W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches M_DA} -160 -725 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -400 0 0 {name=C_BST model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
T {10 fF, booster margin
near 69 deg} 2545 -415 0 0 0.2 0.2 {}
