v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -600 420 -600 {lab=vdda}
N 420 -600 1100 -600 {lab=vdda}
N -100 0 70 0 {lab=vssa}
N 70 0 180 0 {lab=vssa}
N 180 0 420 0 {lab=vssa}
N 420 0 530 0 {lab=vssa}
N 530 0 900 0 {lab=vssa}
N 900 0 1100 0 {lab=vssa}
N 420 -450 420 -600 {lab=vdda}
N 300 -420 380 -420 {lab=in}
N 420 -390 420 -330 {lab=out}
N 420 -330 420 -230 {lab=out}
N 420 -420 530 -420 {lab=out}
N 530 -420 530 -330 {lab=out}
N 420 -330 530 -330 {lab=out}
N 530 -330 900 -330 {lab=out}
N 900 -330 1050 -330 {lab=out}
N 900 -270 900 0 {lab=vssa}
N 420 -170 420 0 {lab=vssa}
N 420 -200 530 -200 {lab=vssa}
N 530 -200 530 0 {lab=vssa}
N 220 -200 380 -200 {lab=ib_sf}
N 220 -200 220 -270 {lab=ib_sf}
N 180 -230 180 -270 {lab=ib_sf}
N 180 -270 220 -270 {lab=ib_sf}
N 100 -270 180 -270 {lab=ib_sf}
N 180 -170 180 0 {lab=vssa}
N 180 -200 70 -200 {lab=vssa}
N 70 -200 70 0 {lab=vssa}
C {devices/ipin.sym} 300 -420 0 0 {name=p_in lab=in}
C {devices/opin.sym} 1050 -330 0 0 {name=p_out lab=out}
C {devices/ipin.sym} 100 -270 0 0 {name=p_ib_sf lab=ib_sf}
C {devices/iopin.sym} -100 -600 0 1 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -100 0 0 1 {name=p_vssa lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -420 0 0 {name=M_SF W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low vt, own p-well: buf 0.28 V
above the sink vdsat at ss_cold} 545 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 1 {name=M_SR W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, 0.25 uA} 55 -225 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M_SK W=1 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 units, 2 uA, vdsat near 60 mV} 545 -225 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -300 0 0 {name=C_WOUT m=1 value=5f}
T {estimated wire load} 975 -295 0 0 0.2 0.2 {}
