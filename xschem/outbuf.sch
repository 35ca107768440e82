v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -420 0 0 0.6 0.6 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=in}
C {opin.sym} 0 -260 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {small first stage, about 5 fF on the DCO output} 460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l9 sig_type=std_logic lab=t1}
C {lab_pin.sym} 380 150 0 1 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 180 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {half the width of MP1 for even edges} 460 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP2 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l14 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1120 30 0 0 {name=l15 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1120 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {taper of about 2.5 a stage} 1160 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MN2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l17 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1080 150 0 1 {name=l18 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1120 180 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 150 0 0 {name=l20 sig_type=std_logic lab=vss}
T {taper of about 2.5 a stage} 1160 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP3 L=0.15 W=15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l22 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {taper of about 2.5 a stage} 1860 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MN3 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l25 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1780 150 0 1 {name=l26 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 180 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {fingers of 3 to 4 um} 1860 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MP4 L=0.15 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 0 0 1 {name=l30 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2520 30 0 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 2520 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {pfet 2.6 times the nfet, since rising edges are the slower ones at ss, -40 C} 2560 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=MN4 L=0.15 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 120 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 2480 150 0 1 {name=l34 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2520 180 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 150 0 0 {name=l36 sig_type=std_logic lab=vss}
T {with MP4, 85 ps (20-80%) into 200 fF at ss, -40 C, leaving room for wiring under 150 ps} 2560 185 0 0 0.2 0.2 {}
