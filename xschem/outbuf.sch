v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer: tapered inverter chain into the tile clock} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} 0 -200 0 0 {name=p7 lab=in}
C {opin.sym} 0 -160 0 0 {name=p8 lab=out}
C {iopin.sym} 0 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 -80 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {a} 470 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l18 sig_type=std_logic lab=t1}
C {lab_pin.sym} 380 100 0 1 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 130 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {} 470 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l25 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 30 0 0 {name=l26 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {b} 1070 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l30 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 100 0 1 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 130 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l33 sig_type=std_logic lab=vss}
T {} 1070 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP3 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l37 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1620 30 0 0 {name=l38 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1620 0 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {c} 1670 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MN3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l42 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1580 100 0 1 {name=l43 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1620 130 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l45 sig_type=std_logic lab=vss}
T {} 1670 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP4 L=0.15 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=l49 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2220 30 0 0 {name=l50 sig_type=std_logic lab=out}
C {lab_pin.sym} 2220 0 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {d} 2270 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MN4 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 100 0 1 {name=l55 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2220 130 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=l57 sig_type=std_logic lab=vss}
T {} 2270 80 0 0 0.25 0.25 {}
