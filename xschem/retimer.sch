v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=dco}
C {ipin.sym} -400 40 0 0 {name=p2 lab=divclk}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sel}
C {opin.sym} -400 120 0 0 {name=p4 lab=ckr}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {Clock phases, ck rises on the rising and ck_n on the falling DCO edge} -40 30 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=Mcap L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l1 sig_type=std_logic lab=dco_b}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=dco}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {first of two inversions, pull-up} -60 170 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=Mcan L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 90 0 1 {name=l5 sig_type=std_logic lab=dco_b}
C {lab_pin.sym} 340 120 0 0 {name=l6 sig_type=std_logic lab=dco}
C {lab_pin.sym} 380 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {first of two inversions, pull-down} 300 170 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=Mtgn L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 90 0 1 {name=l9 sig_type=std_logic lab=dco_d}
C {lab_pin.sym} 700 120 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 150 0 1 {name=l11 sig_type=std_logic lab=dco}
C {lab_pin.sym} 740 120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {always on, matches the first inverter delay} 660 170 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 120 0 0 {name=Mtgp L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 150 0 1 {name=l13 sig_type=std_logic lab=dco_d}
C {lab_pin.sym} 1060 120 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 90 0 1 {name=l15 sig_type=std_logic lab=dco}
C {lab_pin.sym} 1100 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {always on, matches the first inverter delay} 1020 170 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 120 0 0 {name=Mcbp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 150 0 1 {name=l17 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 120 0 0 {name=l18 sig_type=std_logic lab=dco_b}
C {lab_pin.sym} 1460 90 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 120 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives 4 clock gates, pull-up} 1380 170 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=Mcbn L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l21 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 120 0 0 {name=l22 sig_type=std_logic lab=dco_b}
C {lab_pin.sym} 1820 150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 120 0 1 {name=l24 sig_type=std_logic lab=vss}
T {drives 4 clock gates, pull-down} 1740 170 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=Mcnp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l25 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} -20 420 0 0 {name=l26 sig_type=std_logic lab=dco_d}
C {lab_pin.sym} 20 390 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives 4 clock gates, same as ck, pull-up} -60 470 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 420 0 0 {name=Mcnn L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 390 0 1 {name=l29 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 340 420 0 0 {name=l30 sig_type=std_logic lab=dco_d}
C {lab_pin.sym} 380 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives 4 clock gates, same as ck, pull-down} 300 470 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 420 0 0 {name=Mxap L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l33 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 700 420 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 740 390 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {weak, aligns the two phases, pull-up} 660 470 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 420 0 0 {name=Mxan L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 390 0 1 {name=l37 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1060 420 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 450 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 420 0 1 {name=l40 sig_type=std_logic lab=vss}
T {weak, aligns the two phases, pull-down} 1020 470 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 420 0 0 {name=Mxbp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l41 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 420 0 0 {name=l42 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1460 390 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 420 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {weak, aligns the two phases, pull-up} 1380 470 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=Mxbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 390 0 1 {name=l45 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 420 0 0 {name=l46 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1820 450 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 420 0 1 {name=l48 sig_type=std_logic lab=vss}
T {weak, aligns the two phases, pull-down} 1740 470 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=Cck W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=l49 sig_type=std_logic lab=ck}
C {lab_pin.sym} 0 750 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire load estimate} -60 770 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 720 0 0 {name=Cckn W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 690 0 1 {name=l51 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 360 750 0 1 {name=l52 sig_type=std_logic lab=vss}
T {wire load estimate} 300 770 0 0 0.22 0.22 {}
T {Sampler A, divclk on the rising DCO edge} -40 1050 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=Mdvp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l53 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} -20 1140 0 0 {name=l54 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 20 1110 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1140 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {input of sampler A and select latch clock, pull-up} -60 1190 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1140 0 0 {name=Mdvn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1110 0 1 {name=l57 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 340 1140 0 0 {name=l58 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 380 1170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1140 0 1 {name=l60 sig_type=std_logic lab=vss}
T {input of sampler A and select latch clock, pull-down} 300 1190 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1140 0 0 {name=Mfap1d L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l61 sig_type=std_logic lab=fa_u1}
C {lab_pin.sym} 700 1140 0 0 {name=l62 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 740 1110 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1140 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {2-stack pull-up, sized for a 1.6 GHz clock} 660 1190 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1140 0 0 {name=Mfap1c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l65 sig_type=std_logic lab=fa_s1}
C {lab_pin.sym} 1060 1140 0 0 {name=l66 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 1110 0 1 {name=l67 sig_type=std_logic lab=fa_u1}
C {lab_pin.sym} 1100 1140 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2-stack pull-up, sized for a 1.6 GHz clock} 1020 1190 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1140 0 0 {name=Mfan1d L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1110 0 1 {name=l69 sig_type=std_logic lab=fa_s1}
C {lab_pin.sym} 1420 1140 0 0 {name=l70 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 1460 1170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1140 0 1 {name=l72 sig_type=std_logic lab=vss}
T {single pull-down} 1380 1190 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1140 0 0 {name=Mfap2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l73 sig_type=std_logic lab=fa_s2}
C {lab_pin.sym} 1780 1140 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 1110 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1140 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {same as the other sampler, precharge} 1740 1190 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=Mfan2a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l77 sig_type=std_logic lab=fa_s2}
C {lab_pin.sym} -20 1440 0 0 {name=l78 sig_type=std_logic lab=fa_s1}
C {lab_pin.sym} 20 1470 0 1 {name=l79 sig_type=std_logic lab=fa_e2}
C {lab_pin.sym} 20 1440 0 1 {name=l80 sig_type=std_logic lab=vss}
T {same as the other sampler, evaluate 2-stack} -60 1490 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1440 0 0 {name=Mfan2b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1410 0 1 {name=l81 sig_type=std_logic lab=fa_e2}
C {lab_pin.sym} 340 1440 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 1470 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1440 0 1 {name=l84 sig_type=std_logic lab=vss}
T {same as the other sampler, evaluate 2-stack} 300 1490 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1440 0 0 {name=Mfap3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l85 sig_type=std_logic lab=a}
C {lab_pin.sym} 700 1440 0 0 {name=l86 sig_type=std_logic lab=fa_s2}
C {lab_pin.sym} 740 1410 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1440 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {same as the other sampler, output pull-up} 660 1490 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1440 0 0 {name=Mfan3a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 1 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 1440 0 0 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 1470 0 1 {name=l91 sig_type=std_logic lab=fa_e3}
C {lab_pin.sym} 1100 1440 0 1 {name=l92 sig_type=std_logic lab=vss}
T {same as the other sampler, output 2-stack} 1020 1490 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1440 0 0 {name=Mfan3b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 1 {name=l93 sig_type=std_logic lab=fa_e3}
C {lab_pin.sym} 1420 1440 0 0 {name=l94 sig_type=std_logic lab=fa_s2}
C {lab_pin.sym} 1460 1470 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1440 0 1 {name=l96 sig_type=std_logic lab=vss}
T {same as the other sampler, output 2-stack} 1380 1490 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=Mabp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l97 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 1780 1440 0 0 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 1410 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1440 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {feeds sampler B, pull-up} 1740 1490 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1740 0 0 {name=Mabn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l101 sig_type=std_logic lab=a_b}
C {lab_pin.sym} -20 1740 0 0 {name=l102 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1770 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1740 0 1 {name=l104 sig_type=std_logic lab=vss}
T {feeds sampler B, pull-down} -60 1790 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1740 0 0 {name=Ca W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 1710 0 1 {name=l105 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 1770 0 1 {name=l106 sig_type=std_logic lab=vss}
T {wire load estimate} 300 1790 0 0 0.22 0.22 {}
T {Sampler B, A on the falling DCO edge} -40 2070 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=Mfbp1d L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l107 sig_type=std_logic lab=fb_u1}
C {lab_pin.sym} -20 2160 0 0 {name=l108 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 20 2130 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {2-stack pull-up, sized for a 1.6 GHz clock} -60 2210 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2160 0 0 {name=Mfbp1c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2190 0 1 {name=l111 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 340 2160 0 0 {name=l112 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 380 2130 0 1 {name=l113 sig_type=std_logic lab=fb_u1}
C {lab_pin.sym} 380 2160 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {2-stack pull-up, sized for a 1.6 GHz clock} 300 2210 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2160 0 0 {name=Mfbn1d L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2130 0 1 {name=l115 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 700 2160 0 0 {name=l116 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 740 2190 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2160 0 1 {name=l118 sig_type=std_logic lab=vss}
T {single pull-down} 660 2210 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2160 0 0 {name=Mfbp2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2190 0 1 {name=l119 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 1060 2160 0 0 {name=l120 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1100 2130 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2160 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {same as the other sampler, precharge} 1020 2210 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2160 0 0 {name=Mfbn2a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2130 0 1 {name=l123 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 1420 2160 0 0 {name=l124 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 1460 2190 0 1 {name=l125 sig_type=std_logic lab=fb_e2}
C {lab_pin.sym} 1460 2160 0 1 {name=l126 sig_type=std_logic lab=vss}
T {same as the other sampler, evaluate 2-stack} 1380 2210 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2160 0 0 {name=Mfbn2b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 1 {name=l127 sig_type=std_logic lab=fb_e2}
C {lab_pin.sym} 1780 2160 0 0 {name=l128 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1820 2190 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2160 0 1 {name=l130 sig_type=std_logic lab=vss}
T {same as the other sampler, evaluate 2-stack} 1740 2210 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2460 0 0 {name=Mfbp3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l131 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 2460 0 0 {name=l132 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 20 2430 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2460 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {same as the other sampler, output pull-up} -60 2510 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2460 0 0 {name=Mfbn3a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2430 0 1 {name=l135 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 2460 0 0 {name=l136 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 380 2490 0 1 {name=l137 sig_type=std_logic lab=fb_e3}
C {lab_pin.sym} 380 2460 0 1 {name=l138 sig_type=std_logic lab=vss}
T {same as the other sampler, output 2-stack} 300 2510 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2460 0 0 {name=Mfbn3b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2430 0 1 {name=l139 sig_type=std_logic lab=fb_e3}
C {lab_pin.sym} 700 2460 0 0 {name=l140 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 740 2490 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2460 0 1 {name=l142 sig_type=std_logic lab=vss}
T {same as the other sampler, output 2-stack} 660 2510 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2460 0 0 {name=Mbbp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2490 0 1 {name=l143 sig_type=std_logic lab=b_b}
C {lab_pin.sym} 1060 2460 0 0 {name=l144 sig_type=std_logic lab=b}
C {lab_pin.sym} 1100 2430 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2460 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {dummy, same load on b as on a, pull-up} 1020 2510 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2460 0 0 {name=Mbbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2430 0 1 {name=l147 sig_type=std_logic lab=b_b}
C {lab_pin.sym} 1420 2460 0 0 {name=l148 sig_type=std_logic lab=b}
C {lab_pin.sym} 1460 2490 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 2460 0 1 {name=l150 sig_type=std_logic lab=vss}
T {dummy, same load on b as on a, pull-down} 1380 2510 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2460 0 0 {name=Cb W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 2430 0 1 {name=l151 sig_type=std_logic lab=b}
C {lab_pin.sym} 1800 2490 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire load estimate} 1740 2510 0 0 0.22 0.22 {}
T {Select latch, captures sel on the rising edge of divclk} -40 2790 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=Mseltm_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l153 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} -20 2880 0 0 {name=l154 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 20 2910 0 1 {name=l155 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 2880 0 1 {name=l156 sig_type=std_logic lab=vss}
T {min master gate} -60 2930 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2880 0 0 {name=Mseltm_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2910 0 1 {name=l157 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 340 2880 0 0 {name=l158 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 380 2850 0 1 {name=l159 sig_type=std_logic lab=sel}
C {lab_pin.sym} 380 2880 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {min master gate} 300 2930 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2880 0 0 {name=Mselim_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2910 0 1 {name=l161 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 700 2880 0 0 {name=l162 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 740 2850 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2880 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {min master inverter} 660 2930 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2880 0 0 {name=Mselim_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2850 0 1 {name=l165 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1060 2880 0 0 {name=l166 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 1100 2910 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 2880 0 1 {name=l168 sig_type=std_logic lab=vss}
T {min master inverter} 1020 2930 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2880 0 0 {name=Mselfm_p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2910 0 1 {name=l169 sig_type=std_logic lab=sel_fmp}
C {lab_pin.sym} 1420 2880 0 0 {name=l170 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1460 2850 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2880 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {min, keeper only} 1380 2930 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2880 0 0 {name=Mselfm_p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2910 0 1 {name=l173 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 1780 2880 0 0 {name=l174 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 1820 2850 0 1 {name=l175 sig_type=std_logic lab=sel_fmp}
C {lab_pin.sym} 1820 2880 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {min, keeper only} 1740 2930 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3180 0 0 {name=Mselfm_n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3150 0 1 {name=l177 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} -20 3180 0 0 {name=l178 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 20 3210 0 1 {name=l179 sig_type=std_logic lab=sel_fmn}
C {lab_pin.sym} 20 3180 0 1 {name=l180 sig_type=std_logic lab=vss}
T {min, keeper only} -60 3230 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3180 0 0 {name=Mselfm_n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3150 0 1 {name=l181 sig_type=std_logic lab=sel_fmn}
C {lab_pin.sym} 340 3180 0 0 {name=l182 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 380 3210 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3180 0 1 {name=l184 sig_type=std_logic lab=vss}
T {min, keeper only} 300 3230 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3180 0 0 {name=Mselts_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3150 0 1 {name=l185 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 700 3180 0 0 {name=l186 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 740 3210 0 1 {name=l187 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 740 3180 0 1 {name=l188 sig_type=std_logic lab=vss}
T {min slave gate} 660 3230 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3180 0 0 {name=Mselts_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3210 0 1 {name=l189 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 1060 3180 0 0 {name=l190 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 1100 3150 0 1 {name=l191 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1100 3180 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {min slave gate} 1020 3230 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3180 0 0 {name=Mselis_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3210 0 1 {name=l193 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 1420 3180 0 0 {name=l194 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 1460 3150 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 3180 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {min output, drives logic} 1380 3230 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3180 0 0 {name=Mselis_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3150 0 1 {name=l197 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 1780 3180 0 0 {name=l198 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 1820 3210 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3180 0 1 {name=l200 sig_type=std_logic lab=vss}
T {min output, drives logic} 1740 3230 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3480 0 0 {name=Mselfs_p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3510 0 1 {name=l201 sig_type=std_logic lab=sel_fsp}
C {lab_pin.sym} -20 3480 0 0 {name=l202 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 20 3450 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3480 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {min, keeper only} -60 3530 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 3480 0 0 {name=Mselfs_p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3510 0 1 {name=l205 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 340 3480 0 0 {name=l206 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 380 3450 0 1 {name=l207 sig_type=std_logic lab=sel_fsp}
C {lab_pin.sym} 380 3480 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {min, keeper only} 300 3530 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3480 0 0 {name=Mselfs_n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3450 0 1 {name=l209 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 700 3480 0 0 {name=l210 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 740 3510 0 1 {name=l211 sig_type=std_logic lab=sel_fsn}
C {lab_pin.sym} 740 3480 0 1 {name=l212 sig_type=std_logic lab=vss}
T {min, keeper only} 660 3530 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3480 0 0 {name=Mselfs_n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3450 0 1 {name=l213 sig_type=std_logic lab=sel_fsn}
C {lab_pin.sym} 1060 3480 0 0 {name=l214 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 1100 3510 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3480 0 1 {name=l216 sig_type=std_logic lab=vss}
T {min, keeper only} 1020 3530 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3480 0 0 {name=Msbp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3510 0 1 {name=l217 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1420 3480 0 0 {name=l218 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 1460 3450 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 3480 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {drives one mux gate, pull-up} 1380 3530 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3480 0 0 {name=Msbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3450 0 1 {name=l221 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1780 3480 0 0 {name=l222 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 1820 3510 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3480 0 1 {name=l224 sig_type=std_logic lab=vss}
T {drives one mux gate, pull-down} 1740 3530 0 0 0.22 0.22 {}
T {Edge mux and stop-line driver} -40 3810 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=Mgapa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3930 0 1 {name=l225 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} -20 3900 0 0 {name=l226 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 3870 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3900 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {same as the B gate, parallel pull-up} -60 3950 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 3900 0 0 {name=Mgapb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3930 0 1 {name=l229 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 340 3900 0 0 {name=l230 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 380 3870 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 3900 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {same as the B gate, parallel pull-up} 300 3950 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3900 0 0 {name=Mgana L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3870 0 1 {name=l233 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 700 3900 0 0 {name=l234 sig_type=std_logic lab=a}
C {lab_pin.sym} 740 3930 0 1 {name=l235 sig_type=std_logic lab=ga_x}
C {lab_pin.sym} 740 3900 0 1 {name=l236 sig_type=std_logic lab=vss}
T {same as the B gate, 2-stack} 660 3950 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3900 0 0 {name=Mganb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3870 0 1 {name=l237 sig_type=std_logic lab=ga_x}
C {lab_pin.sym} 1060 3900 0 0 {name=l238 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1100 3930 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3900 0 1 {name=l240 sig_type=std_logic lab=vss}
T {same as the B gate, 2-stack} 1020 3950 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3900 0 0 {name=Mgbpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3930 0 1 {name=l241 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1420 3900 0 0 {name=l242 sig_type=std_logic lab=b}
C {lab_pin.sym} 1460 3870 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 3900 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {same as the A gate, parallel pull-up} 1380 3950 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3900 0 0 {name=Mgbpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3930 0 1 {name=l245 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1780 3900 0 0 {name=l246 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 1820 3870 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3900 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {same as the A gate, parallel pull-up} 1740 3950 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4200 0 0 {name=Mgbna L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l249 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} -20 4200 0 0 {name=l250 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 4230 0 1 {name=l251 sig_type=std_logic lab=gb_x}
C {lab_pin.sym} 20 4200 0 1 {name=l252 sig_type=std_logic lab=vss}
T {same as the A gate, 2-stack} -60 4250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 4200 0 0 {name=Mgbnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 4170 0 1 {name=l253 sig_type=std_logic lab=gb_x}
C {lab_pin.sym} 340 4200 0 0 {name=l254 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 380 4230 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 4200 0 1 {name=l256 sig_type=std_logic lab=vss}
T {same as the A gate, 2-stack} 300 4250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 4200 0 0 {name=Mgmpa L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4230 0 1 {name=l257 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 700 4200 0 0 {name=l258 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 740 4170 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 4200 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {drives the pre-driver, parallel pull-up} 660 4250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 4200 0 0 {name=Mgmpb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 4230 0 1 {name=l261 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 1060 4200 0 0 {name=l262 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1100 4170 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 4200 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {drives the pre-driver, parallel pull-up} 1020 4250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 4200 0 0 {name=Mgmna L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 4170 0 1 {name=l265 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 1420 4200 0 0 {name=l266 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 1460 4230 0 1 {name=l267 sig_type=std_logic lab=gm_x}
C {lab_pin.sym} 1460 4200 0 1 {name=l268 sig_type=std_logic lab=vss}
T {drives the pre-driver, 2-stack} 1380 4250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4200 0 0 {name=Mgmnb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4170 0 1 {name=l269 sig_type=std_logic lab=gm_x}
C {lab_pin.sym} 1780 4200 0 0 {name=l270 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1820 4230 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 4200 0 1 {name=l272 sig_type=std_logic lab=vss}
T {drives the pre-driver, 2-stack} 1740 4250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4500 0 0 {name=Md1p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=l273 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} -20 4500 0 0 {name=l274 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 20 4470 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4500 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {pre-driver, fanout about 4, pull-up} -60 4550 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 4500 0 0 {name=Md1n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 4470 0 1 {name=l277 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} 340 4500 0 0 {name=l278 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 380 4530 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 4500 0 1 {name=l280 sig_type=std_logic lab=vss}
T {pre-driver, fanout about 4, pull-down} 300 4550 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 4500 0 0 {name=Md2p L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4530 0 1 {name=l281 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 700 4500 0 0 {name=l282 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} 740 4470 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 4500 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {drives 80 sense-amp clocks, about 150 fF} 660 4550 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 4500 0 0 {name=Md2n L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 4470 0 1 {name=l285 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 1060 4500 0 0 {name=l286 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} 1100 4530 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 4500 0 1 {name=l288 sig_type=std_logic lab=vss}
T {drives 80 sense-amp clocks, about 150 fF} 1020 4550 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 4500 0 0 {name=Cgm W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 4470 0 1 {name=l289 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 1440 4530 0 1 {name=l290 sig_type=std_logic lab=vss}
T {wire load estimate} 1380 4550 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4500 0 0 {name=Cd1 W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 4470 0 1 {name=l291 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} 1800 4530 0 1 {name=l292 sig_type=std_logic lab=vss}
T {wire load estimate} 1740 4550 0 0 0.22 0.22 {}
T {Dual-edge retimer} -400 -140 0 0 0.6 0.6 {}
