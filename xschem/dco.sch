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
T {one band step: 0.43 of the fine range at tt, -40 C and 0.54 at ss, -40 C; the plate ties make the carries the largest steps, and every pair of bands overlaps by at least 36%} 480 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=ML0 L=0.15 W=0.97 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l54 sig_type=std_logic lab=cl0}
C {lab_pin.sym} 380 800 0 1 {name=l55 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 420 830 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l57 sig_type=std_logic lab=vss}
T {two fingers share the drain, halving the junction on the open plate; W follows C as in bits 2 to 6} 460 835 0 0 0.2 0.2 {}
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
T {plate ties} 380 2640 0 0 0.4 0.4 {}
T {while a coarse bit is off, its plates are tied to their own ring node, so each plate rests at its node's mean, mid-rail, whatever the phase at which the bit opened; a tie carries only the few tens of mV that the plate's own parasitic divides off, so it takes no static current and adds no loss} 380 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2800 0 0 {name=MIP[6:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=lt1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2800 0 1 {name=lt2 sig_type=std_logic lab=coarse[6:0]}
C {lab_pin.sym} 420 2830 0 0 {name=lt3 sig_type=std_logic lab=hold[6:0]}
C {lab_pin.sym} 420 2800 0 0 {name=lt4 sig_type=std_logic lab=vdd}
T {minimum size on the DCO rail; hold[i] is high while coarse[i] is off and drives only the tie gates} 460 2835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2950 0 0 {name=MIN[6:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2920 0 0 {name=lt5 sig_type=std_logic lab=hold[6:0]}
C {lab_pin.sym} 380 2950 0 1 {name=lt6 sig_type=std_logic lab=coarse[6:0]}
C {lab_pin.sym} 420 2980 0 0 {name=lt7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2950 0 0 {name=lt8 sig_type=std_logic lab=vss}
T {as MIP} 460 2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 3200 0 0 {name=RL0 L=7.15 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 3170 0 0 {name=lt9 sig_type=std_logic lab=cl0}
C {lab_pin.sym} 420 3230 0 0 {name=lt10 sig_type=std_logic lab=tie_cl0}
C {lab_pin.sym} 400 3200 0 1 {name=lt11 sig_type=std_logic lab=vss}
T {53 kOhm with the 23 fF plate of bit 0 and a tie that conducts in the low half: the plate finds its level within 2.5 ns} 460 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3400 0 0 {name=MTL0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3370 0 0 {name=lt12 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 3400 0 1 {name=lt13 sig_type=std_logic lab=hold[0]}
C {lab_pin.sym} 420 3430 0 0 {name=lt14 sig_type=std_logic lab=tie_cl0}
C {lab_pin.sym} 420 3400 0 0 {name=lt15 sig_type=std_logic lab=vss}
T {minimum nfet at the ring node, on in the low half while the bit is off, off while the bit grounds the plate, so no static current} 460 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 3200 0 0 {name=RL1 L=3.45 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 3170 0 0 {name=lt16 sig_type=std_logic lab=cl1}
C {lab_pin.sym} 1120 3230 0 0 {name=lt17 sig_type=std_logic lab=tie_cl1}
C {lab_pin.sym} 1100 3200 0 1 {name=lt18 sig_type=std_logic lab=vss}
T {half of RL0 for two units, the same time constant} 1160 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3400 0 0 {name=MTL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 3370 0 0 {name=lt19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 3400 0 1 {name=lt20 sig_type=std_logic lab=hold[1]}
C {lab_pin.sym} 1120 3430 0 0 {name=lt21 sig_type=std_logic lab=tie_cl1}
C {lab_pin.sym} 1120 3400 0 0 {name=lt22 sig_type=std_logic lab=vss}
T {as MTL0} 1160 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 3620 0 0 {name=RH1_2 L=5.45 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 3590 0 0 {name=lt23 sig_type=std_logic lab=ch1_2}
C {lab_pin.sym} 420 3650 0 0 {name=lt24 sig_type=std_logic lab=tie_ch1_2}
C {lab_pin.sym} 400 3620 0 1 {name=lt25 sig_type=std_logic lab=vss}
T {40 kOhm for one 30 fF unit, 2.5 ns as RL0} 460 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3820 0 0 {name=MTH1_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3790 0 0 {name=lt26 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 3820 0 1 {name=lt27 sig_type=std_logic lab=hold[2]}
C {lab_pin.sym} 420 3850 0 0 {name=lt28 sig_type=std_logic lab=tie_ch1_2}
C {lab_pin.sym} 420 3820 0 0 {name=lt29 sig_type=std_logic lab=vss}
T {as MTL0} 460 3855 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 3620 0 0 {name=RH1_3 L=2.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 3590 0 0 {name=lt30 sig_type=std_logic lab=ch1_3}
C {lab_pin.sym} 1120 3650 0 0 {name=lt31 sig_type=std_logic lab=tie_ch1_3}
C {lab_pin.sym} 1100 3620 0 1 {name=lt32 sig_type=std_logic lab=vss}
T {half of RH1_2 for two units} 1160 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3820 0 0 {name=MTH1_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 3790 0 0 {name=lt33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1080 3820 0 1 {name=lt34 sig_type=std_logic lab=hold[3]}
C {lab_pin.sym} 1120 3850 0 0 {name=lt35 sig_type=std_logic lab=tie_ch1_3}
C {lab_pin.sym} 1120 3820 0 0 {name=lt36 sig_type=std_logic lab=vss}
T {as MTL0} 1160 3855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3820 0 0 {name=MTH1_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3790 0 0 {name=lt37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1780 3820 0 1 {name=lt38 sig_type=std_logic lab=hold[4]}
C {lab_pin.sym} 1820 3850 0 0 {name=lt39 sig_type=std_logic lab=ch1_4}
C {lab_pin.sym} 1820 3820 0 0 {name=lt40 sig_type=std_logic lab=vss}
T {no resistor from four units up: the nfet alone ties these plates within a few ns, and nine more resistors of the kit model took a third more CPU time in the band sweep} 1860 3855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3820 0 0 {name=MTH1_5 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 3790 0 0 {name=lt41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2480 3820 0 1 {name=lt42 sig_type=std_logic lab=hold[5]}
C {lab_pin.sym} 2520 3850 0 0 {name=lt43 sig_type=std_logic lab=ch1_5}
C {lab_pin.sym} 2520 3820 0 0 {name=lt44 sig_type=std_logic lab=vss}
T {two minimum nfets for eight units} 2560 3855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 3820 0 0 {name=MTH1_6 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 3790 0 0 {name=lt45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3180 3820 0 1 {name=lt46 sig_type=std_logic lab=hold[6]}
C {lab_pin.sym} 3220 3850 0 0 {name=lt47 sig_type=std_logic lab=ch1_6}
C {lab_pin.sym} 3220 3820 0 0 {name=lt48 sig_type=std_logic lab=vss}
T {four minimum nfets for sixteen units} 3260 3855 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 4040 0 0 {name=RH2_2 L=5.45 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 4010 0 0 {name=lt49 sig_type=std_logic lab=ch2_2}
C {lab_pin.sym} 420 4070 0 0 {name=lt50 sig_type=std_logic lab=tie_ch2_2}
C {lab_pin.sym} 400 4040 0 1 {name=lt51 sig_type=std_logic lab=vss}
T {as RH1_2} 460 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4240 0 0 {name=MTH2_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4210 0 0 {name=lt52 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 4240 0 1 {name=lt53 sig_type=std_logic lab=hold[2]}
C {lab_pin.sym} 420 4270 0 0 {name=lt54 sig_type=std_logic lab=tie_ch2_2}
C {lab_pin.sym} 420 4240 0 0 {name=lt55 sig_type=std_logic lab=vss}
T {as MTL0} 460 4275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 4040 0 0 {name=RH2_3 L=2.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 4010 0 0 {name=lt56 sig_type=std_logic lab=ch2_3}
C {lab_pin.sym} 1120 4070 0 0 {name=lt57 sig_type=std_logic lab=tie_ch2_3}
C {lab_pin.sym} 1100 4040 0 1 {name=lt58 sig_type=std_logic lab=vss}
T {as RH1_3} 1160 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4240 0 0 {name=MTH2_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 4210 0 0 {name=lt59 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 4240 0 1 {name=lt60 sig_type=std_logic lab=hold[3]}
C {lab_pin.sym} 1120 4270 0 0 {name=lt61 sig_type=std_logic lab=tie_ch2_3}
C {lab_pin.sym} 1120 4240 0 0 {name=lt62 sig_type=std_logic lab=vss}
T {as MTL0} 1160 4275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4240 0 0 {name=MTH2_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4210 0 0 {name=lt63 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1780 4240 0 1 {name=lt64 sig_type=std_logic lab=hold[4]}
C {lab_pin.sym} 1820 4270 0 0 {name=lt65 sig_type=std_logic lab=ch2_4}
C {lab_pin.sym} 1820 4240 0 0 {name=lt66 sig_type=std_logic lab=vss}
T {as MTH1_4} 1860 4275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 4240 0 0 {name=MTH2_5 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 4210 0 0 {name=lt67 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2480 4240 0 1 {name=lt68 sig_type=std_logic lab=hold[5]}
C {lab_pin.sym} 2520 4270 0 0 {name=lt69 sig_type=std_logic lab=ch2_5}
C {lab_pin.sym} 2520 4240 0 0 {name=lt70 sig_type=std_logic lab=vss}
T {as MTH1_5} 2560 4275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 4240 0 0 {name=MTH2_6 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 4210 0 0 {name=lt71 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3180 4240 0 1 {name=lt72 sig_type=std_logic lab=hold[6]}
C {lab_pin.sym} 3220 4270 0 0 {name=lt73 sig_type=std_logic lab=ch2_6}
C {lab_pin.sym} 3220 4240 0 0 {name=lt74 sig_type=std_logic lab=vss}
T {as MTH1_6} 3260 4275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 4460 0 0 {name=RH3_2 L=5.45 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 4430 0 0 {name=lt75 sig_type=std_logic lab=ch3_2}
C {lab_pin.sym} 420 4490 0 0 {name=lt76 sig_type=std_logic lab=tie_ch3_2}
C {lab_pin.sym} 400 4460 0 1 {name=lt77 sig_type=std_logic lab=vss}
T {as RH1_2} 460 4450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4660 0 0 {name=MTH3_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4630 0 0 {name=lt78 sig_type=std_logic lab=n3}
C {lab_pin.sym} 380 4660 0 1 {name=lt79 sig_type=std_logic lab=hold[2]}
C {lab_pin.sym} 420 4690 0 0 {name=lt80 sig_type=std_logic lab=tie_ch3_2}
C {lab_pin.sym} 420 4660 0 0 {name=lt81 sig_type=std_logic lab=vss}
T {as MTL0} 460 4695 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 4460 0 0 {name=RH3_3 L=2.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 4430 0 0 {name=lt82 sig_type=std_logic lab=ch3_3}
C {lab_pin.sym} 1120 4490 0 0 {name=lt83 sig_type=std_logic lab=tie_ch3_3}
C {lab_pin.sym} 1100 4460 0 1 {name=lt84 sig_type=std_logic lab=vss}
T {as RH1_3} 1160 4450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4660 0 0 {name=MTH3_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 4630 0 0 {name=lt85 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1080 4660 0 1 {name=lt86 sig_type=std_logic lab=hold[3]}
C {lab_pin.sym} 1120 4690 0 0 {name=lt87 sig_type=std_logic lab=tie_ch3_3}
C {lab_pin.sym} 1120 4660 0 0 {name=lt88 sig_type=std_logic lab=vss}
T {as MTL0} 1160 4695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4660 0 0 {name=MTH3_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4630 0 0 {name=lt89 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1780 4660 0 1 {name=lt90 sig_type=std_logic lab=hold[4]}
C {lab_pin.sym} 1820 4690 0 0 {name=lt91 sig_type=std_logic lab=ch3_4}
C {lab_pin.sym} 1820 4660 0 0 {name=lt92 sig_type=std_logic lab=vss}
T {as MTH1_4} 1860 4695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 4660 0 0 {name=MTH3_5 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 4630 0 0 {name=lt93 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2480 4660 0 1 {name=lt94 sig_type=std_logic lab=hold[5]}
C {lab_pin.sym} 2520 4690 0 0 {name=lt95 sig_type=std_logic lab=ch3_5}
C {lab_pin.sym} 2520 4660 0 0 {name=lt96 sig_type=std_logic lab=vss}
T {as MTH1_5} 2560 4695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 4660 0 0 {name=MTH3_6 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 4630 0 0 {name=lt97 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3180 4660 0 1 {name=lt98 sig_type=std_logic lab=hold[6]}
C {lab_pin.sym} 3220 4690 0 0 {name=lt99 sig_type=std_logic lab=ch3_6}
C {lab_pin.sym} 3220 4660 0 0 {name=lt100 sig_type=std_logic lab=vss}
T {as MTH1_6} 3260 4695 0 0 0.2 0.2 {}
