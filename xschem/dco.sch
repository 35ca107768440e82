v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO: three-stage starved ring, coarse MIM bank, unary fine MOS bank} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} 0 -200 0 0 {name=p7 lab=coarse[6:0]}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=fine[63:0]}
C {opin.sym} 0 -120 0 0 {name=p9 lab=out}
C {iopin.sym} 0 -80 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 -40 0 0 {name=p11 lab=vss}
T {ring stage 1} 360 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPS1 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l16 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {header} 470 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MP1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l20 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 380 100 0 1 {name=l21 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 130 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 100 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {p} 470 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MN1 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 200 0 1 {name=l27 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 230 0 0 {name=l28 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 420 200 0 0 {name=l29 sig_type=std_logic lab=vss}
T {n} 470 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MNS1 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l32 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 380 300 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l35 sig_type=std_logic lab=vss}
T {footer} 470 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 420 0 0 {name=CW1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 390 0 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 450 0 0 {name=l39 sig_type=std_logic lab=vss}
T {wire load estimate, w} 470 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CC1_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 630 0 0 {name=l43 sig_type=std_logic lab=cb1_0}
T {cc} 470 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MC1_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l46 sig_type=std_logic lab=cb1_0}
C {lab_pin.sym} 380 700 0 1 {name=l47 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 420 730 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l49 sig_type=std_logic lab=vss}
T {c} 470 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 820 0 0 {name=CC1_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 790 0 0 {name=l52 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 850 0 0 {name=l53 sig_type=std_logic lab=cb1_1}
T {2 unit capacitors} 470 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 920 0 0 {name=MC1_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l56 sig_type=std_logic lab=cb1_1}
C {lab_pin.sym} 380 920 0 1 {name=l57 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 420 950 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l59 sig_type=std_logic lab=vss}
T {2 unit switches keep R C equal in every bit} 470 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1040 0 0 {name=CC1_2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 400 1010 0 0 {name=l62 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 1070 0 0 {name=l63 sig_type=std_logic lab=cb1_2}
T {4 unit capacitors} 470 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1140 0 0 {name=MC1_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1110 0 0 {name=l66 sig_type=std_logic lab=cb1_2}
C {lab_pin.sym} 380 1140 0 1 {name=l67 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 420 1170 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1140 0 0 {name=l69 sig_type=std_logic lab=vss}
T {4 unit switches keep R C equal in every bit} 470 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1260 0 0 {name=CC1_3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 400 1230 0 0 {name=l72 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 1290 0 0 {name=l73 sig_type=std_logic lab=cb1_3}
T {8 unit capacitors} 470 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1360 0 0 {name=MC1_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l76 sig_type=std_logic lab=cb1_3}
C {lab_pin.sym} 380 1360 0 1 {name=l77 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 420 1390 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1360 0 0 {name=l79 sig_type=std_logic lab=vss}
T {8 unit switches keep R C equal in every bit} 470 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1480 0 0 {name=CC1_4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 400 1450 0 0 {name=l82 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 1510 0 0 {name=l83 sig_type=std_logic lab=cb1_4}
T {16 unit capacitors} 470 1460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1580 0 0 {name=MC1_4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1550 0 0 {name=l86 sig_type=std_logic lab=cb1_4}
C {lab_pin.sym} 380 1580 0 1 {name=l87 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 420 1610 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1580 0 0 {name=l89 sig_type=std_logic lab=vss}
T {16 unit switches keep R C equal in every bit} 470 1560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1700 0 0 {name=CC1_5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=32 spiceprefix=X}
C {lab_pin.sym} 400 1670 0 0 {name=l92 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 1730 0 0 {name=l93 sig_type=std_logic lab=cb1_5}
T {32 unit capacitors} 470 1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=MC1_5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l96 sig_type=std_logic lab=cb1_5}
C {lab_pin.sym} 380 1800 0 1 {name=l97 sig_type=std_logic lab=coarse[5]}
C {lab_pin.sym} 420 1830 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l99 sig_type=std_logic lab=vss}
T {32 unit switches keep R C equal in every bit} 470 1780 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1920 0 0 {name=CC1_6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=64 spiceprefix=X}
C {lab_pin.sym} 400 1890 0 0 {name=l102 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 1950 0 0 {name=l103 sig_type=std_logic lab=cb1_6}
T {64 unit capacitors} 470 1900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2020 0 0 {name=MC1_6 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1990 0 0 {name=l106 sig_type=std_logic lab=cb1_6}
C {lab_pin.sym} 380 2020 0 1 {name=l107 sig_type=std_logic lab=coarse[6]}
C {lab_pin.sym} 420 2050 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2020 0 0 {name=l109 sig_type=std_logic lab=vss}
T {64 unit switches keep R C equal in every bit} 470 2000 0 0 0.25 0.25 {}
T {ring stage 2} 1060 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MPS2 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 30 0 0 {name=l115 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1120 0 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {header} 1170 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=MP2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l119 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1080 100 0 1 {name=l120 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 130 0 0 {name=l121 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 100 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {p} 1170 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=MN2 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l125 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 200 0 1 {name=l126 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 230 0 0 {name=l127 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1120 200 0 0 {name=l128 sig_type=std_logic lab=vss}
T {n} 1170 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=MNS2 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l131 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1080 300 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 330 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l134 sig_type=std_logic lab=vss}
T {footer} 1170 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 420 0 0 {name=CW2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 390 0 0 {name=l137 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 450 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire load estimate, w} 1170 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CC2_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l141 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 630 0 0 {name=l142 sig_type=std_logic lab=cb2_0}
T {cc} 1170 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 700 0 0 {name=MC2_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l145 sig_type=std_logic lab=cb2_0}
C {lab_pin.sym} 1080 700 0 1 {name=l146 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 1120 730 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 700 0 0 {name=l148 sig_type=std_logic lab=vss}
T {c} 1170 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 820 0 0 {name=CC2_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1100 790 0 0 {name=l151 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 850 0 0 {name=l152 sig_type=std_logic lab=cb2_1}
T {2 unit capacitors} 1170 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 920 0 0 {name=MC2_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 890 0 0 {name=l155 sig_type=std_logic lab=cb2_1}
C {lab_pin.sym} 1080 920 0 1 {name=l156 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 1120 950 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 920 0 0 {name=l158 sig_type=std_logic lab=vss}
T {2 unit switches keep R C equal in every bit} 1170 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1040 0 0 {name=CC2_2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 0 {name=l161 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 1070 0 0 {name=l162 sig_type=std_logic lab=cb2_2}
T {4 unit capacitors} 1170 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1140 0 0 {name=MC2_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1110 0 0 {name=l165 sig_type=std_logic lab=cb2_2}
C {lab_pin.sym} 1080 1140 0 1 {name=l166 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 1120 1170 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1140 0 0 {name=l168 sig_type=std_logic lab=vss}
T {4 unit switches keep R C equal in every bit} 1170 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1260 0 0 {name=CC2_3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 0 {name=l171 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 1290 0 0 {name=l172 sig_type=std_logic lab=cb2_3}
T {8 unit capacitors} 1170 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1360 0 0 {name=MC2_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1330 0 0 {name=l175 sig_type=std_logic lab=cb2_3}
C {lab_pin.sym} 1080 1360 0 1 {name=l176 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 1120 1390 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1360 0 0 {name=l178 sig_type=std_logic lab=vss}
T {8 unit switches keep R C equal in every bit} 1170 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1480 0 0 {name=CC2_4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 1100 1450 0 0 {name=l181 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 1510 0 0 {name=l182 sig_type=std_logic lab=cb2_4}
T {16 unit capacitors} 1170 1460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1580 0 0 {name=MC2_4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1550 0 0 {name=l185 sig_type=std_logic lab=cb2_4}
C {lab_pin.sym} 1080 1580 0 1 {name=l186 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 1120 1610 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1580 0 0 {name=l188 sig_type=std_logic lab=vss}
T {16 unit switches keep R C equal in every bit} 1170 1560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1700 0 0 {name=CC2_5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=32 spiceprefix=X}
C {lab_pin.sym} 1100 1670 0 0 {name=l191 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 1730 0 0 {name=l192 sig_type=std_logic lab=cb2_5}
T {32 unit capacitors} 1170 1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1800 0 0 {name=MC2_5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l195 sig_type=std_logic lab=cb2_5}
C {lab_pin.sym} 1080 1800 0 1 {name=l196 sig_type=std_logic lab=coarse[5]}
C {lab_pin.sym} 1120 1830 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1800 0 0 {name=l198 sig_type=std_logic lab=vss}
T {32 unit switches keep R C equal in every bit} 1170 1780 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1920 0 0 {name=CC2_6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=64 spiceprefix=X}
C {lab_pin.sym} 1100 1890 0 0 {name=l201 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 1950 0 0 {name=l202 sig_type=std_logic lab=cb2_6}
T {64 unit capacitors} 1170 1900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 2020 0 0 {name=MC2_6 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1990 0 0 {name=l205 sig_type=std_logic lab=cb2_6}
C {lab_pin.sym} 1080 2020 0 1 {name=l206 sig_type=std_logic lab=coarse[6]}
C {lab_pin.sym} 1120 2050 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2020 0 0 {name=l208 sig_type=std_logic lab=vss}
T {64 unit switches keep R C equal in every bit} 1170 2000 0 0 0.25 0.25 {}
T {ring stage 3} 1760 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPS3 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 30 0 0 {name=l214 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1820 0 0 0 {name=l215 sig_type=std_logic lab=vdd}
T {header} 1870 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 100 0 0 {name=MP3 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l218 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1780 100 0 1 {name=l219 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 130 0 0 {name=l220 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1820 100 0 0 {name=l221 sig_type=std_logic lab=vdd}
T {p} 1870 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MN3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l224 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1780 200 0 1 {name=l225 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 230 0 0 {name=l226 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1820 200 0 0 {name=l227 sig_type=std_logic lab=vss}
T {n} 1870 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MNS3 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l230 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1780 300 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 330 0 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l233 sig_type=std_logic lab=vss}
T {footer} 1870 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 420 0 0 {name=CW3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 390 0 0 {name=l236 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1800 450 0 0 {name=l237 sig_type=std_logic lab=vss}
T {wire load estimate, w} 1870 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CC3_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l240 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1800 630 0 0 {name=l241 sig_type=std_logic lab=cb3_0}
T {cc} 1870 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 700 0 0 {name=MC3_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l244 sig_type=std_logic lab=cb3_0}
C {lab_pin.sym} 1780 700 0 1 {name=l245 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 1820 730 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 700 0 0 {name=l247 sig_type=std_logic lab=vss}
T {c} 1870 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 820 0 0 {name=CC3_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 790 0 0 {name=l250 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1800 850 0 0 {name=l251 sig_type=std_logic lab=cb3_1}
T {2 unit capacitors} 1870 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 920 0 0 {name=MC3_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 890 0 0 {name=l254 sig_type=std_logic lab=cb3_1}
C {lab_pin.sym} 1780 920 0 1 {name=l255 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 1820 950 0 0 {name=l256 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 920 0 0 {name=l257 sig_type=std_logic lab=vss}
T {2 unit switches keep R C equal in every bit} 1870 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1040 0 0 {name=CC3_2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 1010 0 0 {name=l260 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1800 1070 0 0 {name=l261 sig_type=std_logic lab=cb3_2}
T {4 unit capacitors} 1870 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1140 0 0 {name=MC3_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1110 0 0 {name=l264 sig_type=std_logic lab=cb3_2}
C {lab_pin.sym} 1780 1140 0 1 {name=l265 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 1820 1170 0 0 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1140 0 0 {name=l267 sig_type=std_logic lab=vss}
T {4 unit switches keep R C equal in every bit} 1870 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1260 0 0 {name=CC3_3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 1800 1230 0 0 {name=l270 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1800 1290 0 0 {name=l271 sig_type=std_logic lab=cb3_3}
T {8 unit capacitors} 1870 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1360 0 0 {name=MC3_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 0 {name=l274 sig_type=std_logic lab=cb3_3}
C {lab_pin.sym} 1780 1360 0 1 {name=l275 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 1820 1390 0 0 {name=l276 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1360 0 0 {name=l277 sig_type=std_logic lab=vss}
T {8 unit switches keep R C equal in every bit} 1870 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1480 0 0 {name=CC3_4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 1800 1450 0 0 {name=l280 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1800 1510 0 0 {name=l281 sig_type=std_logic lab=cb3_4}
T {16 unit capacitors} 1870 1460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1580 0 0 {name=MC3_4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1550 0 0 {name=l284 sig_type=std_logic lab=cb3_4}
C {lab_pin.sym} 1780 1580 0 1 {name=l285 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 1820 1610 0 0 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1580 0 0 {name=l287 sig_type=std_logic lab=vss}
T {16 unit switches keep R C equal in every bit} 1870 1560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1700 0 0 {name=CC3_5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=32 spiceprefix=X}
C {lab_pin.sym} 1800 1670 0 0 {name=l290 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1800 1730 0 0 {name=l291 sig_type=std_logic lab=cb3_5}
T {32 unit capacitors} 1870 1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1800 0 0 {name=MC3_5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l294 sig_type=std_logic lab=cb3_5}
C {lab_pin.sym} 1780 1800 0 1 {name=l295 sig_type=std_logic lab=coarse[5]}
C {lab_pin.sym} 1820 1830 0 0 {name=l296 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l297 sig_type=std_logic lab=vss}
T {32 unit switches keep R C equal in every bit} 1870 1780 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1920 0 0 {name=CC3_6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=64 spiceprefix=X}
C {lab_pin.sym} 1800 1890 0 0 {name=l300 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1800 1950 0 0 {name=l301 sig_type=std_logic lab=cb3_6}
T {64 unit capacitors} 1870 1900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2020 0 0 {name=MC3_6 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1990 0 0 {name=l304 sig_type=std_logic lab=cb3_6}
C {lab_pin.sym} 1780 2020 0 1 {name=l305 sig_type=std_logic lab=coarse[6]}
C {lab_pin.sym} 1820 2050 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2020 0 0 {name=l307 sig_type=std_logic lab=vss}
T {64 unit switches keep R C equal in every bit} 1870 2000 0 0 0.25 0.25 {}
T {fine bank} 400 2300 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2400 0 0 {name=MT[63:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l311 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 2400 0 1 {name=l312 sig_type=std_logic lab=fine[63:0]}
C {lab_pin.sym} 420 2430 0 0 {name=l313 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 2400 0 0 {name=l314 sig_type=std_logic lab=vss}
T {f} 470 2380 0 0 0.25 0.25 {}
T {output buffer} 2600 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MBP1 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 0 0 1 {name=l319 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2620 30 0 0 {name=l320 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2620 0 0 0 {name=l321 sig_type=std_logic lab=vdd}
T {b1} 2670 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 100 0 0 {name=MBN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l324 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2580 100 0 1 {name=l325 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2620 130 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 100 0 0 {name=l327 sig_type=std_logic lab=vss}
T {} 2670 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 0 0 0 {name=MBP2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 0 0 1 {name=l331 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3120 30 0 0 {name=l332 sig_type=std_logic lab=out}
C {lab_pin.sym} 3120 0 0 0 {name=l333 sig_type=std_logic lab=vdd}
T {b2} 3170 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 100 0 0 {name=MBN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 70 0 0 {name=l336 sig_type=std_logic lab=out}
C {lab_pin.sym} 3080 100 0 1 {name=l337 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3120 130 0 0 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 100 0 0 {name=l339 sig_type=std_logic lab=vss}
T {} 3170 80 0 0 0.25 0.25 {}
