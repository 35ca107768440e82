v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO} 0 -420 0 0 0.6 0.6 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=coarse[6:0]}
C {ipin.sym} 0 -260 0 0 {name=p2 lab=fine[63:0]}
C {opin.sym} 0 -220 0 0 {name=p3 lab=out}
C {iopin.sym} 0 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -140 0 0 {name=p5 lab=vss}
T {ring} 380 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP1 L=0.35 W=15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l7 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 30 0 0 {name=l8 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {W 15 for edges even with MN1; four fingers to cut drain capacitance} 460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=MN1 L=0.3 W=8.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 150 0 1 {name=l11 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 180 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l13 sig_type=std_logic lab=vss}
T {L 0.3 (twice minimum) for flicker noise; W 8.5 reaches 1.36 GHz at ss 125 C, code 0} 460 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 320 0 0 {name=CW1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 350 0 0 {name=l15 sig_type=std_logic lab=vss}
T {wire load estimate: 50 fF, 46% of the 109 fF device capacitance of n1 at code 0} 480 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MP2 L=0.35 W=15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 30 0 0 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {as MP1, equal stages} 1160 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 150 0 0 {name=MN2 L=0.3 W=8.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l20 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 150 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 180 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 150 0 0 {name=l23 sig_type=std_logic lab=vss}
T {as MN1, equal stages} 1160 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 320 0 0 {name=CW2 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l24 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 350 0 0 {name=l25 sig_type=std_logic lab=vss}
T {wire load estimate: 40 fF, 46% of the 86 fF device capacitance of n2 at code 0} 1180 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MP3 L=0.35 W=15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 30 0 0 {name=l28 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1820 0 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {as MP1, equal stages} 1860 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 150 0 0 {name=MN3 L=0.3 W=8.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l30 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1780 150 0 1 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 150 0 0 {name=l33 sig_type=std_logic lab=vss}
T {as MN1, equal stages} 1860 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 320 0 0 {name=CW3 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l34 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1820 350 0 0 {name=l35 sig_type=std_logic lab=vss}
T {wire load estimate: 41 fF, 45% of the 91 fF device capacitance of n3 at code 0} 1880 355 0 0 0.2 0.2 {}
T {output buffer} 2480 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MBP1 L=0.35 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 0 0 1 {name=l37 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2520 30 0 0 {name=l38 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2520 0 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {small first stage keeps the load on n3 light} 2560 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 150 0 0 {name=MBN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 120 0 0 {name=l40 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2480 150 0 1 {name=l41 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2520 180 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 150 0 0 {name=l43 sig_type=std_logic lab=vss}
T {threshold set with MBP1 for a 49% duty cycle at out} 2560 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 0 0 0 {name=MBP2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 0 0 1 {name=l45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3120 30 0 0 {name=l46 sig_type=std_logic lab=out}
C {lab_pin.sym} 3120 0 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {drives the divider, retimer and outbuf inputs} 3160 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 150 0 0 {name=MBN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 120 0 0 {name=l48 sig_type=std_logic lab=out}
C {lab_pin.sym} 3080 150 0 1 {name=l49 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3120 180 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 150 0 0 {name=l51 sig_type=std_logic lab=vss}
T {as MBP2; edges of 30 to 50 ps (20-80%) at tt} 3160 185 0 0 0.2 0.2 {}
T {coarse bank, bits 0 and 1 on n2} 380 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 640 0 0 {name=CL0 model=cap_mim_m3_1 W=3.05 L=3.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l52 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 670 0 0 {name=l53 sig_type=std_logic lab=cl0}
T {one band step: 0.44 of the fine range at tt, -40 C and 0.56 at ss, -40 C, so every pair of bands overlaps by at least 37%} 480 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=ML0 L=0.15 W=0.97 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l54 sig_type=std_logic lab=cl0}
C {lab_pin.sym} 380 800 0 1 {name=l55 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 420 830 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l57 sig_type=std_logic lab=vss}
T {two fingers share the drain, halving the junction on the floating plate; W follows C as in bits 2 to 6} 460 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 640 0 0 {name=CL1 model=cap_mim_m3_1 W=3.05 L=3.05 MF=2 spiceprefix=X}
C {lab_pin.sym} 1120 610 0 0 {name=l58 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 670 0 0 {name=l59 sig_type=std_logic lab=cl1}
T {two band steps} 1180 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 800 0 0 {name=ML1 L=0.15 W=0.97 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l60 sig_type=std_logic lab=cl1}
C {lab_pin.sym} 1080 800 0 1 {name=l61 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 1120 830 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l63 sig_type=std_logic lab=vss}
T {two unit switches, R C as bit 0} 1160 835 0 0 0.2 0.2 {}
T {coarse bank, bits 2 to 6 on every ring node} 380 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1100 0 0 {name=CH1_2 model=cap_mim_m3_1 W=3.47 L=3.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l64 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 1130 0 0 {name=l65 sig_type=std_logic lab=ch1_2}
T {4/3 band step a node, so bits 2 to 6 slow every stage alike} 480 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1260 0 0 {name=MH1_2 L=0.15 W=1.28 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l66 sig_type=std_logic lab=ch1_2}
C {lab_pin.sym} 380 1260 0 1 {name=l67 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 420 1290 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1260 0 0 {name=l69 sig_type=std_logic lab=vss}
T {W follows C, so every coarse unit has the same R C (17 ps at tt)} 460 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1100 0 0 {name=CH1_3 model=cap_mim_m3_1 W=3.47 L=3.47 MF=2 spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 1130 0 0 {name=l71 sig_type=std_logic lab=ch1_3}
T {8 band steps over three nodes} 1180 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1260 0 0 {name=MH1_3 L=0.15 W=1.28 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1230 0 0 {name=l72 sig_type=std_logic lab=ch1_3}
C {lab_pin.sym} 1080 1260 0 1 {name=l73 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 1120 1290 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1260 0 0 {name=l75 sig_type=std_logic lab=vss}
T {2 unit switches, R C as bit 2} 1160 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1100 0 0 {name=CH1_4 model=cap_mim_m3_1 W=3.47 L=3.47 MF=4 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l76 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1820 1130 0 0 {name=l77 sig_type=std_logic lab=ch1_4}
T {16 band steps over three nodes} 1880 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1260 0 0 {name=MH1_4 L=0.15 W=1.28 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l78 sig_type=std_logic lab=ch1_4}
C {lab_pin.sym} 1780 1260 0 1 {name=l79 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 1820 1290 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1260 0 0 {name=l81 sig_type=std_logic lab=vss}
T {4 unit switches, R C as bit 2} 1860 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1100 0 0 {name=CH1_5 model=cap_mim_m3_1 W=3.47 L=3.47 MF=8 spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 0 {name=l82 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2520 1130 0 0 {name=l83 sig_type=std_logic lab=ch1_5}
T {32 band steps over three nodes} 2580 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1260 0 0 {name=MH1_5 L=0.15 W=1.28 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 0 {name=l84 sig_type=std_logic lab=ch1_5}
C {lab_pin.sym} 2480 1260 0 1 {name=l85 sig_type=std_logic lab=coarse[5]}
C {lab_pin.sym} 2520 1290 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1260 0 0 {name=l87 sig_type=std_logic lab=vss}
T {8 unit switches, R C as bit 2} 2560 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 1100 0 0 {name=CH1_6 model=cap_mim_m3_1 W=3.47 L=3.47 MF=16 spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 0 {name=l88 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3220 1130 0 0 {name=l89 sig_type=std_logic lab=ch1_6}
T {64 band steps over three nodes} 3280 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1260 0 0 {name=MH1_6 L=0.15 W=1.28 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 0 {name=l90 sig_type=std_logic lab=ch1_6}
C {lab_pin.sym} 3180 1260 0 1 {name=l91 sig_type=std_logic lab=coarse[6]}
C {lab_pin.sym} 3220 1290 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1260 0 0 {name=l93 sig_type=std_logic lab=vss}
T {16 unit switches, R C as bit 2} 3260 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1480 0 0 {name=CH2_2 model=cap_mim_m3_1 W=3.47 L=3.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1450 0 0 {name=l94 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 1510 0 0 {name=l95 sig_type=std_logic lab=ch2_2}
T {4 band steps over three nodes} 480 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1640 0 0 {name=MH2_2 L=0.15 W=1.28 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1610 0 0 {name=l96 sig_type=std_logic lab=ch2_2}
C {lab_pin.sym} 380 1640 0 1 {name=l97 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 420 1670 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1640 0 0 {name=l99 sig_type=std_logic lab=vss}
T {one unit switch, R C as bit 2} 460 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1480 0 0 {name=CH2_3 model=cap_mim_m3_1 W=3.47 L=3.47 MF=2 spiceprefix=X}
C {lab_pin.sym} 1120 1450 0 0 {name=l100 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 1510 0 0 {name=l101 sig_type=std_logic lab=ch2_3}
T {8 band steps over three nodes} 1180 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1640 0 0 {name=MH2_3 L=0.15 W=1.28 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1610 0 0 {name=l102 sig_type=std_logic lab=ch2_3}
C {lab_pin.sym} 1080 1640 0 1 {name=l103 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 1120 1670 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1640 0 0 {name=l105 sig_type=std_logic lab=vss}
T {2 unit switches, R C as bit 2} 1160 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1480 0 0 {name=CH2_4 model=cap_mim_m3_1 W=3.47 L=3.47 MF=4 spiceprefix=X}
C {lab_pin.sym} 1820 1450 0 0 {name=l106 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 1510 0 0 {name=l107 sig_type=std_logic lab=ch2_4}
T {16 band steps over three nodes} 1880 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1640 0 0 {name=MH2_4 L=0.15 W=1.28 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1610 0 0 {name=l108 sig_type=std_logic lab=ch2_4}
C {lab_pin.sym} 1780 1640 0 1 {name=l109 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 1820 1670 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1640 0 0 {name=l111 sig_type=std_logic lab=vss}
T {4 unit switches, R C as bit 2} 1860 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1480 0 0 {name=CH2_5 model=cap_mim_m3_1 W=3.47 L=3.47 MF=8 spiceprefix=X}
C {lab_pin.sym} 2520 1450 0 0 {name=l112 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2520 1510 0 0 {name=l113 sig_type=std_logic lab=ch2_5}
T {32 band steps over three nodes} 2580 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1640 0 0 {name=MH2_5 L=0.15 W=1.28 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1610 0 0 {name=l114 sig_type=std_logic lab=ch2_5}
C {lab_pin.sym} 2480 1640 0 1 {name=l115 sig_type=std_logic lab=coarse[5]}
C {lab_pin.sym} 2520 1670 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1640 0 0 {name=l117 sig_type=std_logic lab=vss}
T {8 unit switches, R C as bit 2} 2560 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 1480 0 0 {name=CH2_6 model=cap_mim_m3_1 W=3.47 L=3.47 MF=16 spiceprefix=X}
C {lab_pin.sym} 3220 1450 0 0 {name=l118 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3220 1510 0 0 {name=l119 sig_type=std_logic lab=ch2_6}
T {64 band steps over three nodes} 3280 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1640 0 0 {name=MH2_6 L=0.15 W=1.28 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1610 0 0 {name=l120 sig_type=std_logic lab=ch2_6}
C {lab_pin.sym} 3180 1640 0 1 {name=l121 sig_type=std_logic lab=coarse[6]}
C {lab_pin.sym} 3220 1670 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1640 0 0 {name=l123 sig_type=std_logic lab=vss}
T {16 unit switches, R C as bit 2} 3260 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1860 0 0 {name=CH3_2 model=cap_mim_m3_1 W=3.47 L=3.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l124 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 1890 0 0 {name=l125 sig_type=std_logic lab=ch3_2}
T {4 band steps over three nodes} 480 1895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2020 0 0 {name=MH3_2 L=0.15 W=1.28 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1990 0 0 {name=l126 sig_type=std_logic lab=ch3_2}
C {lab_pin.sym} 380 2020 0 1 {name=l127 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 420 2050 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2020 0 0 {name=l129 sig_type=std_logic lab=vss}
T {one unit switch, R C as bit 2} 460 2055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1860 0 0 {name=CH3_3 model=cap_mim_m3_1 W=3.47 L=3.47 MF=2 spiceprefix=X}
C {lab_pin.sym} 1120 1830 0 0 {name=l130 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1120 1890 0 0 {name=l131 sig_type=std_logic lab=ch3_3}
T {8 band steps over three nodes} 1180 1895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 2020 0 0 {name=MH3_3 L=0.15 W=1.28 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1990 0 0 {name=l132 sig_type=std_logic lab=ch3_3}
C {lab_pin.sym} 1080 2020 0 1 {name=l133 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 1120 2050 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2020 0 0 {name=l135 sig_type=std_logic lab=vss}
T {2 unit switches, R C as bit 2} 1160 2055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1860 0 0 {name=CH3_4 model=cap_mim_m3_1 W=3.47 L=3.47 MF=4 spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l136 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1820 1890 0 0 {name=l137 sig_type=std_logic lab=ch3_4}
T {16 band steps over three nodes} 1880 1895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2020 0 0 {name=MH3_4 L=0.15 W=1.28 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1990 0 0 {name=l138 sig_type=std_logic lab=ch3_4}
C {lab_pin.sym} 1780 2020 0 1 {name=l139 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 1820 2050 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2020 0 0 {name=l141 sig_type=std_logic lab=vss}
T {4 unit switches, R C as bit 2} 1860 2055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1860 0 0 {name=CH3_5 model=cap_mim_m3_1 W=3.47 L=3.47 MF=8 spiceprefix=X}
C {lab_pin.sym} 2520 1830 0 0 {name=l142 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2520 1890 0 0 {name=l143 sig_type=std_logic lab=ch3_5}
T {32 band steps over three nodes} 2580 1895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2020 0 0 {name=MH3_5 L=0.15 W=1.28 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1990 0 0 {name=l144 sig_type=std_logic lab=ch3_5}
C {lab_pin.sym} 2480 2020 0 1 {name=l145 sig_type=std_logic lab=coarse[5]}
C {lab_pin.sym} 2520 2050 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 2020 0 0 {name=l147 sig_type=std_logic lab=vss}
T {8 unit switches, R C as bit 2} 2560 2055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 1860 0 0 {name=CH3_6 model=cap_mim_m3_1 W=3.47 L=3.47 MF=16 spiceprefix=X}
C {lab_pin.sym} 3220 1830 0 0 {name=l148 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3220 1890 0 0 {name=l149 sig_type=std_logic lab=ch3_6}
T {64 band steps over three nodes} 3280 1895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 2020 0 0 {name=MH3_6 L=0.15 W=1.28 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1990 0 0 {name=l150 sig_type=std_logic lab=ch3_6}
C {lab_pin.sym} 3180 2020 0 1 {name=l151 sig_type=std_logic lab=coarse[6]}
C {lab_pin.sym} 3220 2050 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2020 0 0 {name=l153 sig_type=std_logic lab=vss}
T {16 unit switches, R C as bit 2} 3260 2055 0 0 0.2 0.2 {}
T {fine bank} 380 2260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MT[63:0] L=0.48 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l154 sig_type=std_logic lab=fine[63:0]}
C {lab_pin.sym} 380 2400 0 1 {name=l155 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 2430 0 0 {name=l156 sig_type=std_logic lab=fine[63:0]}
C {lab_pin.sym} 420 2400 0 0 {name=l157 sig_type=std_logic lab=vdd}
T {gate on n1, channel fed by fine[i], so a 1 adds capacitance; L 0.48 sets the fine step to about 0.08% at 990 MHz at tt} 460 2435 0 0 0.2 0.2 {}
