v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=in}
C {opin.sym} 200 -200 0 0 {name=p2 lab=out}
C {iopin.sym} 200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} 200 -120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP L=0.15 W=6.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2.2 times the nfet, 90 ps rise at tt} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {drives the 50 fF clock tree and the TDC start input, 71 ps fall at tt} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 75 0 0 {name=CW model=cap_mim_m3_1 W=0.85 L=0.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 45 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 105 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wire load estimate, 2 fF to the TDC start pin} 430 55 0 0 0.2 0.2 {}
