v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC with an 80-stage delay line, complementary StrongARM flops and buffered outputs} 0 -400 0 0 0.5 0.5 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=start}
C {ipin.sym} 0 -260 0 0 {name=p2 lab=stop}
C {opin.sym} 200 -300 0 0 {name=p3 lab=q[79:0]}
C {iopin.sym} 200 -260 0 0 {name=p4 lab=vdd}
C {iopin.sym} 200 -220 0 0 {name=p5 lab=vss}
T {Delay line} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLP[79:0] L=0.15 W=5.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=n[80:1]}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n[79:1],start}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {standard Vt, the kit lvt pfet needs L = 0.35 and gave 40 ps steps} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MLN[79:0] L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=n[80:1]}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=n[79:1],start}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {lvt, sized with the pfet for 27 ps at tt and over 20 ps at ff} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MDP L=0.15 W=5.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=n[81]}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=n[80]}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {dummy stage, loads n[80] like every other node} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=MDN L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l13 sig_type=std_logic lab=n[81]}
C {lab_pin.sym} 380 120 0 0 {name=l14 sig_type=std_logic lab=n[80]}
C {lab_pin.sym} 420 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l16 sig_type=std_logic lab=vss}
T {dummy stage, loads n[80] like every other node} 460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=CW[79:0] model=cap_mim_m3_1 W=0.92 L=0.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l17 sig_type=std_logic lab=n[80:1]}
C {lab_pin.sym} 800 90 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire load estimate, 2.4 fF per line node: 12 um of metal1 (one 5 um stage pitch and two 3.5 um drops to the flop inputs) at 0.2 fF/um, min width between neighbours by the kit's extraction rules (25.8 aF/um2, 40.6 aF/um fringe, 44 aF/um side wall). MIM 2 fF/um2 and 0.19 fF/um of edge} 830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 60 0 0 {name=CWS model=cap_mim_m3_1 W=0.75 L=0.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l19 sig_type=std_logic lab=start}
C {lab_pin.sym} 1000 90 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wire load estimate, 1.7 fF on start: one stage pitch and one drop, 8.5 um at 0.2 fF/um} 1030 40 0 0 0.2 0.2 {}
T {Stop pulse generator} 1300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MDLP[3:1] L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=d[3:1]}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=d[2:1],stop}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {long channel, three stages hold the flop clock high for 0.8 ns at tt} 1360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MDLN[3:1] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l25 sig_type=std_logic lab=d[3:1]}
C {lab_pin.sym} 1280 120 0 0 {name=l26 sig_type=std_logic lab=d[2:1],stop}
C {lab_pin.sym} 1320 150 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 120 0 0 {name=l28 sig_type=std_logic lab=vss}
T {long channel, 0.58 ns at ff is still long enough for every latch write} 1360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MGP1 L=0.15 W=6.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l29 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1580 -100 0 0 {name=l30 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1620 -130 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -100 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {NAND of stop and its delayed inverse drives the clock driver} 1660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MGP2 L=0.15 W=6.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l33 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=d[3]}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {NAND of stop and its delayed inverse drives the clock driver} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MGN1 L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l37 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1580 120 0 0 {name=l38 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1620 150 0 0 {name=l39 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1620 120 0 0 {name=l40 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 1660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MGN2 L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l41 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1580 220 0 0 {name=l42 sig_type=std_logic lab=d[3]}
C {lab_pin.sym} 1620 250 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 220 0 0 {name=l44 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 1660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MCP L=0.15 W=18.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1880 0 0 0 {name=l46 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1920 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {40 nfet flops and the spine, sized so that they decide when the pfet flops do} 1960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 120 0 0 {name=MCN L=0.15 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 90 0 0 {name=l49 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1880 120 0 0 {name=l50 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1920 150 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 120 0 0 {name=l52 sig_type=std_logic lab=vss}
T {40 nfet flops and the spine, sized so that they decide when the pfet flops do} 1960 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 60 0 0 {name=CWC model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 30 0 0 {name=l53 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2200 90 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire load estimate, 75 fF for the clock spine, 80 stage pitches of 5 um} 2230 40 0 0 0.2 0.2 {}
T {Flops on even stages (nfet StrongARM, the compared nodes cross near 1.45 V)} 0 350 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MTE[39:0] L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l55 sig_type=std_logic lab=tail[78:0:2]}
C {lab_pin.sym} -20 800 0 0 {name=l56 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 830 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l58 sig_type=std_logic lab=vss}
T {tail, twice the input device for a fast decision} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=MAE[39:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l59 sig_type=std_logic lab=x[78:0:2]}
C {lab_pin.sym} -220 700 0 0 {name=l60 sig_type=std_logic lab=n[78:2:2],start}
C {lab_pin.sym} -180 730 0 0 {name=l61 sig_type=std_logic lab=tail[78:0:2]}
C {lab_pin.sym} -180 700 0 0 {name=l62 sig_type=std_logic lab=vss}
T {small, two of these load every line node} -140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MBE[39:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l63 sig_type=std_logic lab=y[78:0:2]}
C {lab_pin.sym} 180 700 0 0 {name=l64 sig_type=std_logic lab=n[79:1:2]}
C {lab_pin.sym} 220 730 0 0 {name=l65 sig_type=std_logic lab=tail[78:0:2]}
C {lab_pin.sym} 220 700 0 0 {name=l66 sig_type=std_logic lab=vss}
T {small, two of these load every line node} 260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=MXE[39:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=l67 sig_type=std_logic lab=sn[78:0:2]}
C {lab_pin.sym} -220 600 0 0 {name=l68 sig_type=std_logic lab=sp[78:0:2]}
C {lab_pin.sym} -180 630 0 0 {name=l69 sig_type=std_logic lab=x[78:0:2]}
C {lab_pin.sym} -180 600 0 0 {name=l70 sig_type=std_logic lab=vss}
T {regenerating pair} -140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MYE[39:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l71 sig_type=std_logic lab=sp[78:0:2]}
C {lab_pin.sym} 180 600 0 0 {name=l72 sig_type=std_logic lab=sn[78:0:2]}
C {lab_pin.sym} 220 630 0 0 {name=l73 sig_type=std_logic lab=y[78:0:2]}
C {lab_pin.sym} 220 600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {regenerating pair} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 500 0 0 {name=MUE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 530 0 0 {name=l75 sig_type=std_logic lab=sn[78:0:2]}
C {lab_pin.sym} -220 500 0 0 {name=l76 sig_type=std_logic lab=sp[78:0:2]}
C {lab_pin.sym} -180 470 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 500 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {minimum, restores the high side} -140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MVE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l79 sig_type=std_logic lab=sp[78:0:2]}
C {lab_pin.sym} 180 500 0 0 {name=l80 sig_type=std_logic lab=sn[78:0:2]}
C {lab_pin.sym} 220 470 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {minimum, restores the high side} 260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 500 0 0 {name=MPAE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 530 0 0 {name=l83 sig_type=std_logic lab=sn[78:0:2]}
C {lab_pin.sym} -520 500 0 0 {name=l84 sig_type=std_logic lab=clk}
C {lab_pin.sym} -480 470 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 500 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {precharge, minimum to keep the clock load low} -440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MPBE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l87 sig_type=std_logic lab=sp[78:0:2]}
C {lab_pin.sym} 480 500 0 0 {name=l88 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 470 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 500 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {precharge, minimum to keep the clock load low} 560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MSE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l91 sig_type=std_logic lab=latch[78:0:2]}
C {lab_pin.sym} 880 500 0 0 {name=l92 sig_type=std_logic lab=sn[78:0:2]}
C {lab_pin.sym} 920 470 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 500 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {set, minimum, as its foot takes the keeper nfet off q while sn is low} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MRE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 530 0 0 {name=l95 sig_type=std_logic lab=qb[78:0:2]}
C {lab_pin.sym} 1280 500 0 0 {name=l96 sig_type=std_logic lab=sp[78:0:2]}
C {lab_pin.sym} 1320 470 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 500 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {reset, minimum, as its foot takes the keeper nfet off qb while sp is low} 1360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MKPE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 730 0 0 {name=l99 sig_type=std_logic lab=latch[78:0:2]}
C {lab_pin.sym} 880 700 0 0 {name=l100 sig_type=std_logic lab=qb[78:0:2]}
C {lab_pin.sym} 920 670 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 700 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {keeper, minimum} 960 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=MKNE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 790 0 0 {name=l103 sig_type=std_logic lab=latch[78:0:2]}
C {lab_pin.sym} 880 820 0 0 {name=l104 sig_type=std_logic lab=qb[78:0:2]}
C {lab_pin.sym} 920 850 0 0 {name=l105 sig_type=std_logic lab=sfoot[78:0:2]}
C {lab_pin.sym} 920 820 0 0 {name=l106 sig_type=std_logic lab=vss}
T {keeper, minimum, so that the latch regenerates fast after the pulse} 960 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MJPE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 730 0 0 {name=l107 sig_type=std_logic lab=qb[78:0:2]}
C {lab_pin.sym} 1280 700 0 0 {name=l108 sig_type=std_logic lab=latch[78:0:2]}
C {lab_pin.sym} 1320 670 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 700 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {keeper, minimum} 1360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 820 0 0 {name=MJNE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 790 0 0 {name=l111 sig_type=std_logic lab=qb[78:0:2]}
C {lab_pin.sym} 1280 820 0 0 {name=l112 sig_type=std_logic lab=latch[78:0:2]}
C {lab_pin.sym} 1320 850 0 0 {name=l113 sig_type=std_logic lab=rfoot[78:0:2]}
C {lab_pin.sym} 1320 820 0 0 {name=l114 sig_type=std_logic lab=vss}
T {keeper, minimum, so that the latch regenerates fast after the pulse} 1360 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 940 0 0 {name=MFSE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 910 0 0 {name=l253 sig_type=std_logic lab=sfoot[78:0:2]}
C {lab_pin.sym} 880 940 0 0 {name=l254 sig_type=std_logic lab=sn[78:0:2]}
C {lab_pin.sym} 920 970 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 940 0 0 {name=l256 sig_type=std_logic lab=vss}
T {foot, minimum, opens the keeper while sn is low, so that the latch is two NAND gates and its true node is written against nothing} 960 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 940 0 0 {name=MFRE[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 910 0 0 {name=l257 sig_type=std_logic lab=rfoot[78:0:2]}
C {lab_pin.sym} 1280 940 0 0 {name=l258 sig_type=std_logic lab=sp[78:0:2]}
C {lab_pin.sym} 1320 970 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 940 0 0 {name=l260 sig_type=std_logic lab=vss}
T {foot, minimum, opens the keeper while sp is low, so that the latch is two NAND gates and qb is written against nothing} 1360 920 0 0 0.2 0.2 {}
T {Flops on odd stages (pfet StrongARM, the compared nodes cross near 0.2 V)} 0 1250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MTO[39:0] L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l176 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1730 0 0 {name=l177 sig_type=std_logic lab=tail[79:1:2]}
C {lab_pin.sym} 20 1700 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {tail, four times the input device, as holes are slower} 60 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1600 0 0 {name=MAO[39:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1570 0 0 {name=l179 sig_type=std_logic lab=tail[79:1:2]}
C {lab_pin.sym} -220 1600 0 0 {name=l180 sig_type=std_logic lab=n[79:1:2]}
C {lab_pin.sym} -180 1630 0 0 {name=l181 sig_type=std_logic lab=x[79:1:2]}
C {lab_pin.sym} -180 1600 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {same gate area as an nfet input, so every line node carries one load} -140 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MBO[39:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l183 sig_type=std_logic lab=tail[79:1:2]}
C {lab_pin.sym} 180 1600 0 0 {name=l184 sig_type=std_logic lab=n[80:2:2]}
C {lab_pin.sym} 220 1630 0 0 {name=l185 sig_type=std_logic lab=y[79:1:2]}
C {lab_pin.sym} 220 1600 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {same gate area as an nfet input, so every line node carries one load} 260 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1500 0 0 {name=MXO[39:0] L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1470 0 0 {name=l187 sig_type=std_logic lab=x[79:1:2]}
C {lab_pin.sym} -220 1500 0 0 {name=l188 sig_type=std_logic lab=sp[79:1:2]}
C {lab_pin.sym} -180 1530 0 0 {name=l189 sig_type=std_logic lab=sn[79:1:2]}
C {lab_pin.sym} -180 1500 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {regenerating pair, twice the nfet pair for hole mobility} -140 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MYO[39:0] L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l191 sig_type=std_logic lab=y[79:1:2]}
C {lab_pin.sym} 180 1500 0 0 {name=l192 sig_type=std_logic lab=sn[79:1:2]}
C {lab_pin.sym} 220 1530 0 0 {name=l193 sig_type=std_logic lab=sp[79:1:2]}
C {lab_pin.sym} 220 1500 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {regenerating pair, twice the nfet pair for hole mobility} 260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1400 0 0 {name=MUO[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1370 0 0 {name=l195 sig_type=std_logic lab=sn[79:1:2]}
C {lab_pin.sym} -220 1400 0 0 {name=l196 sig_type=std_logic lab=sp[79:1:2]}
C {lab_pin.sym} -180 1430 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1400 0 0 {name=l198 sig_type=std_logic lab=vss}
T {minimum, restores the low side} -140 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MVO[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l199 sig_type=std_logic lab=sp[79:1:2]}
C {lab_pin.sym} 180 1400 0 0 {name=l200 sig_type=std_logic lab=sn[79:1:2]}
C {lab_pin.sym} 220 1430 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l202 sig_type=std_logic lab=vss}
T {minimum, restores the low side} 260 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 1400 0 0 {name=MPAO[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1370 0 0 {name=l203 sig_type=std_logic lab=sn[79:1:2]}
C {lab_pin.sym} -520 1400 0 0 {name=l204 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -480 1430 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 1400 0 0 {name=l206 sig_type=std_logic lab=vss}
T {discharge, minimum to keep the clkb load low} -440 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=MPBO[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l207 sig_type=std_logic lab=sp[79:1:2]}
C {lab_pin.sym} 480 1400 0 0 {name=l208 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 520 1430 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l210 sig_type=std_logic lab=vss}
T {discharge, minimum to keep the clkb load low} 560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MSO[39:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l211 sig_type=std_logic lab=qb[79:1:2]}
C {lab_pin.sym} 880 1400 0 0 {name=l212 sig_type=std_logic lab=sn[79:1:2]}
C {lab_pin.sym} 920 1430 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l214 sig_type=std_logic lab=vss}
T {set, overpowers the minimum keeper pfet, which is far weaker} 960 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MRO[39:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l215 sig_type=std_logic lab=latch[79:1:2]}
C {lab_pin.sym} 1280 1400 0 0 {name=l216 sig_type=std_logic lab=sp[79:1:2]}
C {lab_pin.sym} 1320 1430 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l218 sig_type=std_logic lab=vss}
T {reset, overpowers the minimum keeper pfet, which is far weaker} 1360 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MKPO[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l220 sig_type=std_logic lab=qb[79:1:2]}
C {lab_pin.sym} 920 1630 0 0 {name=l221 sig_type=std_logic lab=latch[79:1:2]}
C {lab_pin.sym} 920 1600 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {keeper, minimum, so that the latch resolves as fast as the even one} 960 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1720 0 0 {name=MKNO[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1690 0 0 {name=l223 sig_type=std_logic lab=latch[79:1:2]}
C {lab_pin.sym} 880 1720 0 0 {name=l224 sig_type=std_logic lab=qb[79:1:2]}
C {lab_pin.sym} 920 1750 0 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1720 0 0 {name=l226 sig_type=std_logic lab=vss}
T {keeper, minimum} 960 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=MJPO[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1600 0 0 {name=l228 sig_type=std_logic lab=latch[79:1:2]}
C {lab_pin.sym} 1320 1630 0 0 {name=l229 sig_type=std_logic lab=qb[79:1:2]}
C {lab_pin.sym} 1320 1600 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {keeper, minimum, so that the latch resolves as fast as the even one} 1360 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1720 0 0 {name=MJNO[39:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1690 0 0 {name=l231 sig_type=std_logic lab=qb[79:1:2]}
C {lab_pin.sym} 1280 1720 0 0 {name=l232 sig_type=std_logic lab=latch[79:1:2]}
C {lab_pin.sym} 1320 1750 0 0 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1720 0 0 {name=l234 sig_type=std_logic lab=vss}
T {keeper, minimum} 1360 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MBP1 L=0.15 W=48.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l236 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 2520 30 0 0 {name=l237 sig_type=std_logic lab=clock_c}
C {lab_pin.sym} 2520 0 0 0 {name=l238 sig_type=std_logic lab=vdd}
T {predriver, sized with the driver so that clkb falls in time with clk} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 120 0 0 {name=MBN1 L=0.15 W=24.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 90 0 0 {name=l239 sig_type=std_logic lab=clock_c}
C {lab_pin.sym} 2480 120 0 0 {name=l240 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 2520 150 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 120 0 0 {name=l242 sig_type=std_logic lab=vss}
T {predriver, sized with the driver so that clkb falls in time with clk} 2560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MBP2 L=0.15 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l244 sig_type=std_logic lab=clock_c}
C {lab_pin.sym} 2820 30 0 0 {name=l245 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2820 0 0 0 {name=l246 sig_type=std_logic lab=vdd}
T {40 pfet flops and their spine, the rising edge only ends a decision} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 120 0 0 {name=MBN2 L=0.15 W=96.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 90 0 0 {name=l247 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2780 120 0 0 {name=l248 sig_type=std_logic lab=clock_c}
C {lab_pin.sym} 2820 150 0 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 120 0 0 {name=l250 sig_type=std_logic lab=vss}
T {40 pfet flops and their spine, the falling edge starts the odd decisions} 2860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 60 0 0 {name=CWCB model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 30 0 0 {name=l251 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3100 90 0 0 {name=l252 sig_type=std_logic lab=vss}
T {wire load estimate, 75 fF for the clkb spine, which runs beside the clk spine} 3130 40 0 0 0.2 0.2 {}
T {Output buffers, on the TDC's own supply} 0 2050 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MOAP[79:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l301 sig_type=std_logic lab=latch_b[79:0]}
C {lab_pin.sym} -20 2200 0 0 {name=l302 sig_type=std_logic lab=latch[79:0]}
C {lab_pin.sym} 20 2170 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {minimum, half the gate of a kit inv_1, so the latch node no longer carries the logic's wire and input} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=MOAN[79:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2290 0 0 {name=l305 sig_type=std_logic lab=latch_b[79:0]}
C {lab_pin.sym} -20 2320 0 0 {name=l306 sig_type=std_logic lab=latch[79:0]}
C {lab_pin.sym} 20 2350 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2320 0 0 {name=l308 sig_type=std_logic lab=vss}
T {minimum, half the gate of a kit inv_1, so the latch node no longer carries the logic's wire and input} 60 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=MOBP[79:0] L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2230 0 0 {name=l309 sig_type=std_logic lab=q[79:0]}
C {lab_pin.sym} 780 2200 0 0 {name=l310 sig_type=std_logic lab=latch_b[79:0]}
C {lab_pin.sym} 820 2170 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2200 0 0 {name=l312 sig_type=std_logic lab=vdd}
T {kit inv_1 sizes, fan-out about 5 into the logic's wire and input, about 12 fF} 860 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2320 0 0 {name=MOBN[79:0] L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2290 0 0 {name=l313 sig_type=std_logic lab=q[79:0]}
C {lab_pin.sym} 780 2320 0 0 {name=l314 sig_type=std_logic lab=latch_b[79:0]}
C {lab_pin.sym} 820 2350 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2320 0 0 {name=l316 sig_type=std_logic lab=vss}
T {kit inv_1 sizes, fan-out about 5 into the logic's wire and input, about 12 fF} 860 2300 0 0 0.2 0.2 {}
