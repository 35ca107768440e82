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
T {ck_n goes through an always-on gate in place of the first inverter, and its inverter is trimmed, so that both samplers fire the same time after their DCO edge.} -40 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Mcap L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l1 sig_type=std_logic lab=dco_b}
C {lab_pin.sym} -20 150 0 0 {name=l2 sig_type=std_logic lab=dco}
C {lab_pin.sym} 20 120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {first of two inversions, pull-up} -60 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 150 0 0 {name=Mcan L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 120 0 1 {name=l5 sig_type=std_logic lab=dco_b}
C {lab_pin.sym} 400 150 0 0 {name=l6 sig_type=std_logic lab=dco}
C {lab_pin.sym} 440 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {first of two inversions, pull-down} 360 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 150 0 0 {name=Mtgn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 120 0 1 {name=l9 sig_type=std_logic lab=dco_d}
C {lab_pin.sym} 820 150 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 180 0 1 {name=l11 sig_type=std_logic lab=dco}
C {lab_pin.sym} 860 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {always on, matches the first inverter delay} 780 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 150 0 0 {name=Mtgp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 180 0 1 {name=l13 sig_type=std_logic lab=dco_d}
C {lab_pin.sym} 1240 150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 120 0 1 {name=l15 sig_type=std_logic lab=dco}
C {lab_pin.sym} 1280 150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {always on, matches the first inverter delay} 1200 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 150 0 0 {name=Mcbp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 180 0 1 {name=l17 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1660 150 0 0 {name=l18 sig_type=std_logic lab=dco_b}
C {lab_pin.sym} 1700 120 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 150 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives 4 clock gates, pull-up} 1620 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=Mcbn L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l21 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2080 150 0 0 {name=l22 sig_type=std_logic lab=dco_b}
C {lab_pin.sym} 2120 180 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {drives 4 clock gates, pull-down} 2040 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=Mcnp L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l25 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} -20 450 0 0 {name=l26 sig_type=std_logic lab=dco_d}
C {lab_pin.sym} 20 420 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives 4 clock gates, trimmed to match ck, pull-up} -60 500 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 450 0 0 {name=Mcnn L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 420 0 1 {name=l29 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 400 450 0 0 {name=l30 sig_type=std_logic lab=dco_d}
C {lab_pin.sym} 440 480 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 450 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives 4 clock gates, trimmed to match ck, pull-down} 360 500 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 450 0 0 {name=Mxap L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l33 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 820 450 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 860 420 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 450 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {weak, aligns the two phases, pull-up} 780 500 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 450 0 0 {name=Mxan L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 420 0 1 {name=l37 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1240 450 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1280 480 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 450 0 1 {name=l40 sig_type=std_logic lab=vss}
T {weak, aligns the two phases, pull-down} 1200 500 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 450 0 0 {name=Mxbp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 480 0 1 {name=l41 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1660 450 0 0 {name=l42 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1700 420 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 450 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {weak, aligns the two phases, pull-up} 1620 500 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=Mxbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 420 0 1 {name=l45 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2080 450 0 0 {name=l46 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2120 480 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 450 0 1 {name=l48 sig_type=std_logic lab=vss}
T {weak, aligns the two phases, pull-down} 2040 500 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=Cck W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l49 sig_type=std_logic lab=ck}
C {lab_pin.sym} 0 780 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire load estimate} -60 800 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 750 0 0 {name=Cckn W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l51 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 420 780 0 1 {name=l52 sig_type=std_logic lab=vss}
T {wire load estimate} 360 800 0 0 0.22 0.22 {}
T {Sampler A, divclk on the rising DCO edge} -40 1080 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mdvp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l53 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} -20 1200 0 0 {name=l54 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 20 1170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {input of sampler A and select latch clock, pull-up} -60 1250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=Mdvn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l57 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 400 1200 0 0 {name=l58 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 440 1230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {input of sampler A and select latch clock, pull-down} 360 1250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=Mfap1d L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1230 0 1 {name=l61 sig_type=std_logic lab=fa_u1}
C {lab_pin.sym} 820 1200 0 0 {name=l62 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 860 1170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {2-stack pull-up, sized for a 1.6 GHz clock} 780 1250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=Mfap1c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 1 {name=l65 sig_type=std_logic lab=fa_s1}
C {lab_pin.sym} 1240 1200 0 0 {name=l66 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1280 1170 0 1 {name=l67 sig_type=std_logic lab=fa_u1}
C {lab_pin.sym} 1280 1200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2-stack pull-up, sized for a 1.6 GHz clock} 1200 1250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=Mfan1d L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l69 sig_type=std_logic lab=fa_s1}
C {lab_pin.sym} 1660 1200 0 0 {name=l70 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 1700 1230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {single pull-down} 1620 1250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=Mfap2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l73 sig_type=std_logic lab=fa_s2}
C {lab_pin.sym} 2080 1200 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2120 1170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {precharge, 1.6 GHz clock} 2040 1250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mfan2a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l77 sig_type=std_logic lab=fa_s2}
C {lab_pin.sym} -20 1500 0 0 {name=l78 sig_type=std_logic lab=fa_s1}
C {lab_pin.sym} 20 1530 0 1 {name=l79 sig_type=std_logic lab=fa_e2}
C {lab_pin.sym} 20 1500 0 1 {name=l80 sig_type=std_logic lab=vss}
T {evaluate 2-stack, 1.6 GHz clock} -60 1550 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1500 0 0 {name=Mfan2b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=l81 sig_type=std_logic lab=fa_e2}
C {lab_pin.sym} 400 1500 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 440 1530 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1500 0 1 {name=l84 sig_type=std_logic lab=vss}
T {evaluate 2-stack, 1.6 GHz clock} 360 1550 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1500 0 0 {name=Mfap3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l85 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 1500 0 0 {name=l86 sig_type=std_logic lab=fa_s2}
C {lab_pin.sym} 860 1470 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1500 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {output pull-up, drives a mux gate and an inverter} 780 1550 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1500 0 0 {name=Mfan3a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 1 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 1240 1500 0 0 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1280 1530 0 1 {name=l91 sig_type=std_logic lab=fa_e3}
C {lab_pin.sym} 1280 1500 0 1 {name=l92 sig_type=std_logic lab=vss}
T {output 2-stack, drives a mux gate and an inverter} 1200 1550 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1500 0 0 {name=Mfan3b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 1 {name=l93 sig_type=std_logic lab=fa_e3}
C {lab_pin.sym} 1660 1500 0 0 {name=l94 sig_type=std_logic lab=fa_s2}
C {lab_pin.sym} 1700 1530 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1500 0 1 {name=l96 sig_type=std_logic lab=vss}
T {output 2-stack, drives a mux gate and an inverter} 1620 1550 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=Mabp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l97 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 2080 1500 0 0 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 2120 1470 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1500 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {feeds sampler B, pull-up} 2040 1550 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Mabn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l101 sig_type=std_logic lab=a_b}
C {lab_pin.sym} -20 1800 0 0 {name=l102 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l104 sig_type=std_logic lab=vss}
T {feeds sampler B, pull-down} -60 1850 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1800 0 0 {name=Ca W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l105 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 1830 0 1 {name=l106 sig_type=std_logic lab=vss}
T {wire load estimate} 360 1850 0 0 0.22 0.22 {}
T {Sampler B, A on the falling DCO edge} -40 2130 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=Mfbp1d L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2280 0 1 {name=l107 sig_type=std_logic lab=fb_u1}
C {lab_pin.sym} -20 2250 0 0 {name=l108 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 20 2220 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2250 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {2-stack pull-up, sized for a 1.6 GHz clock} -60 2300 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2250 0 0 {name=Mfbp1c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2280 0 1 {name=l111 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 400 2250 0 0 {name=l112 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 440 2220 0 1 {name=l113 sig_type=std_logic lab=fb_u1}
C {lab_pin.sym} 440 2250 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {2-stack pull-up, sized for a 1.6 GHz clock} 360 2300 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2250 0 0 {name=Mfbn1d L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2220 0 1 {name=l115 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 820 2250 0 0 {name=l116 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 860 2280 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2250 0 1 {name=l118 sig_type=std_logic lab=vss}
T {single pull-down} 780 2300 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2250 0 0 {name=Mfbp2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2280 0 1 {name=l119 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 1240 2250 0 0 {name=l120 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1280 2220 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2250 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {precharge, 1.6 GHz clock} 1200 2300 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2250 0 0 {name=Mfbn2a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2220 0 1 {name=l123 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 1660 2250 0 0 {name=l124 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 1700 2280 0 1 {name=l125 sig_type=std_logic lab=fb_e2}
C {lab_pin.sym} 1700 2250 0 1 {name=l126 sig_type=std_logic lab=vss}
T {evaluate 2-stack, 1.6 GHz clock} 1620 2300 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2250 0 0 {name=Mfbn2b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2220 0 1 {name=l127 sig_type=std_logic lab=fb_e2}
C {lab_pin.sym} 2080 2250 0 0 {name=l128 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2120 2280 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2250 0 1 {name=l130 sig_type=std_logic lab=vss}
T {evaluate 2-stack, 1.6 GHz clock} 2040 2300 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2550 0 0 {name=Mfbp3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2580 0 1 {name=l131 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 2550 0 0 {name=l132 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 20 2520 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2550 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {output pull-up, drives a mux gate and an inverter} -60 2600 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2550 0 0 {name=Mfbn3a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2520 0 1 {name=l135 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 2550 0 0 {name=l136 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 440 2580 0 1 {name=l137 sig_type=std_logic lab=fb_e3}
C {lab_pin.sym} 440 2550 0 1 {name=l138 sig_type=std_logic lab=vss}
T {output 2-stack, drives a mux gate and an inverter} 360 2600 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2550 0 0 {name=Mfbn3b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2520 0 1 {name=l139 sig_type=std_logic lab=fb_e3}
C {lab_pin.sym} 820 2550 0 0 {name=l140 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 860 2580 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2550 0 1 {name=l142 sig_type=std_logic lab=vss}
T {output 2-stack, drives a mux gate and an inverter} 780 2600 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2550 0 0 {name=Mbbp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2580 0 1 {name=l143 sig_type=std_logic lab=b_b}
C {lab_pin.sym} 1240 2550 0 0 {name=l144 sig_type=std_logic lab=b}
C {lab_pin.sym} 1280 2520 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2550 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {dummy, same load on b as on a, pull-up} 1200 2600 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2550 0 0 {name=Mbbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2520 0 1 {name=l147 sig_type=std_logic lab=b_b}
C {lab_pin.sym} 1660 2550 0 0 {name=l148 sig_type=std_logic lab=b}
C {lab_pin.sym} 1700 2580 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2550 0 1 {name=l150 sig_type=std_logic lab=vss}
T {dummy, same load on b as on a, pull-down} 1620 2600 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2550 0 0 {name=Cb W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 2520 0 1 {name=l151 sig_type=std_logic lab=b}
C {lab_pin.sym} 2100 2580 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire load estimate} 2040 2600 0 0 0.22 0.22 {}
T {Select latch, captures sel on the rising edge of divclk} -40 2880 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=Mseltm_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l153 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} -20 3000 0 0 {name=l154 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 20 3030 0 1 {name=l155 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 3000 0 1 {name=l156 sig_type=std_logic lab=vss}
T {min master gate} -60 3050 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3000 0 0 {name=Mseltm_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3030 0 1 {name=l157 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 400 3000 0 0 {name=l158 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 440 2970 0 1 {name=l159 sig_type=std_logic lab=sel}
C {lab_pin.sym} 440 3000 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {min master gate} 360 3050 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3000 0 0 {name=Mselim_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3030 0 1 {name=l161 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 820 3000 0 0 {name=l162 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 860 2970 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 3000 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {min master inverter} 780 3050 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3000 0 0 {name=Mselim_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 1 {name=l165 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1240 3000 0 0 {name=l166 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 1280 3030 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3000 0 1 {name=l168 sig_type=std_logic lab=vss}
T {min master inverter} 1200 3050 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3000 0 0 {name=Mselfm_p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3030 0 1 {name=l169 sig_type=std_logic lab=sel_fmp}
C {lab_pin.sym} 1660 3000 0 0 {name=l170 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1700 2970 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 3000 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {min, keeper only} 1620 3050 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3000 0 0 {name=Mselfm_p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 1 {name=l173 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 2080 3000 0 0 {name=l174 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 2120 2970 0 1 {name=l175 sig_type=std_logic lab=sel_fmp}
C {lab_pin.sym} 2120 3000 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {min, keeper only} 2040 3050 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=Mselfm_n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l177 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} -20 3300 0 0 {name=l178 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 20 3330 0 1 {name=l179 sig_type=std_logic lab=sel_fmn}
C {lab_pin.sym} 20 3300 0 1 {name=l180 sig_type=std_logic lab=vss}
T {min, keeper only} -60 3350 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3300 0 0 {name=Mselfm_n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3270 0 1 {name=l181 sig_type=std_logic lab=sel_fmn}
C {lab_pin.sym} 400 3300 0 0 {name=l182 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 440 3330 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 3300 0 1 {name=l184 sig_type=std_logic lab=vss}
T {min, keeper only} 360 3350 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3300 0 0 {name=Mselts_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3270 0 1 {name=l185 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 820 3300 0 0 {name=l186 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 860 3330 0 1 {name=l187 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 860 3300 0 1 {name=l188 sig_type=std_logic lab=vss}
T {min slave gate} 780 3350 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3300 0 0 {name=Mselts_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3330 0 1 {name=l189 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 1240 3300 0 0 {name=l190 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 1280 3270 0 1 {name=l191 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1280 3300 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {min slave gate} 1200 3350 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3300 0 0 {name=Mselis_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3330 0 1 {name=l193 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 1660 3300 0 0 {name=l194 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 1700 3270 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 3300 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {min output, drives logic} 1620 3350 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3300 0 0 {name=Mselis_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 1 {name=l197 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 2080 3300 0 0 {name=l198 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 2120 3330 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3300 0 1 {name=l200 sig_type=std_logic lab=vss}
T {min output, drives logic} 2040 3350 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=Mselfs_p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l201 sig_type=std_logic lab=sel_fsp}
C {lab_pin.sym} -20 3600 0 0 {name=l202 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 20 3570 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3600 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {min, keeper only} -60 3650 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3600 0 0 {name=Mselfs_p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3630 0 1 {name=l205 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 400 3600 0 0 {name=l206 sig_type=std_logic lab=divclk}
C {lab_pin.sym} 440 3570 0 1 {name=l207 sig_type=std_logic lab=sel_fsp}
C {lab_pin.sym} 440 3600 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {min, keeper only} 360 3650 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3600 0 0 {name=Mselfs_n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3570 0 1 {name=l209 sig_type=std_logic lab=sel_s}
C {lab_pin.sym} 820 3600 0 0 {name=l210 sig_type=std_logic lab=divclk_b}
C {lab_pin.sym} 860 3630 0 1 {name=l211 sig_type=std_logic lab=sel_fsn}
C {lab_pin.sym} 860 3600 0 1 {name=l212 sig_type=std_logic lab=vss}
T {min, keeper only} 780 3650 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3600 0 0 {name=Mselfs_n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3570 0 1 {name=l213 sig_type=std_logic lab=sel_fsn}
C {lab_pin.sym} 1240 3600 0 0 {name=l214 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 1280 3630 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3600 0 1 {name=l216 sig_type=std_logic lab=vss}
T {min, keeper only} 1200 3650 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3600 0 0 {name=Msbp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3630 0 1 {name=l217 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1660 3600 0 0 {name=l218 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 1700 3570 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 3600 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {drives one mux gate, pull-up} 1620 3650 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3600 0 0 {name=Msbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3570 0 1 {name=l221 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2080 3600 0 0 {name=l222 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 2120 3630 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3600 0 1 {name=l224 sig_type=std_logic lab=vss}
T {drives one mux gate, pull-down} 2040 3650 0 0 0.22 0.22 {}
T {Edge mux and stop-line driver} -40 3930 0 0 0.5 0.5 {}
T {The output NAND is split into two half stacks with opposite input order, so both paths see the same gate.} -40 3970 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4050 0 0 {name=Mgapa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4080 0 1 {name=l225 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} -20 4050 0 0 {name=l226 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 4020 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4050 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {same as the B gate, parallel pull-up} -60 4100 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4050 0 0 {name=Mgapb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4080 0 1 {name=l229 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 400 4050 0 0 {name=l230 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 440 4020 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 4050 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {same as the B gate, parallel pull-up} 360 4100 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4050 0 0 {name=Mgana L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4020 0 1 {name=l233 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 820 4050 0 0 {name=l234 sig_type=std_logic lab=a}
C {lab_pin.sym} 860 4080 0 1 {name=l235 sig_type=std_logic lab=ga_x}
C {lab_pin.sym} 860 4050 0 1 {name=l236 sig_type=std_logic lab=vss}
T {same as the B gate, 2-stack} 780 4100 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4050 0 0 {name=Mganb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4020 0 1 {name=l237 sig_type=std_logic lab=ga_x}
C {lab_pin.sym} 1240 4050 0 0 {name=l238 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1280 4080 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 4050 0 1 {name=l240 sig_type=std_logic lab=vss}
T {same as the B gate, 2-stack} 1200 4100 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 4050 0 0 {name=Mgbpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4080 0 1 {name=l241 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1660 4050 0 0 {name=l242 sig_type=std_logic lab=b}
C {lab_pin.sym} 1700 4020 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 4050 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {same as the A gate, parallel pull-up} 1620 4100 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 4050 0 0 {name=Mgbpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 4080 0 1 {name=l245 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 2080 4050 0 0 {name=l246 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 2120 4020 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 4050 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {same as the A gate, parallel pull-up} 2040 4100 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4350 0 0 {name=Mgbna L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4320 0 1 {name=l249 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} -20 4350 0 0 {name=l250 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 4380 0 1 {name=l251 sig_type=std_logic lab=gb_x}
C {lab_pin.sym} 20 4350 0 1 {name=l252 sig_type=std_logic lab=vss}
T {same as the A gate, 2-stack} -60 4400 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4350 0 0 {name=Mgbnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4320 0 1 {name=l253 sig_type=std_logic lab=gb_x}
C {lab_pin.sym} 400 4350 0 0 {name=l254 sig_type=std_logic lab=sel_l}
C {lab_pin.sym} 440 4380 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 4350 0 1 {name=l256 sig_type=std_logic lab=vss}
T {same as the A gate, 2-stack} 360 4400 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4350 0 0 {name=Mgmpa L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4380 0 1 {name=l257 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 820 4350 0 0 {name=l258 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 860 4320 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 4350 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {parallel pull-up, drives the pre-driver} 780 4400 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4350 0 0 {name=Mgmpb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4380 0 1 {name=l261 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 1240 4350 0 0 {name=l262 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1280 4320 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 4350 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {parallel pull-up, drives the pre-driver} 1200 4400 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4350 0 0 {name=Mgmna1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4320 0 1 {name=l265 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 1660 4350 0 0 {name=l266 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 1700 4380 0 1 {name=l267 sig_type=std_logic lab=gm_x1}
C {lab_pin.sym} 1700 4350 0 1 {name=l268 sig_type=std_logic lab=vss}
T {half stack, input A on top} 1620 4400 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 4350 0 0 {name=Mgmnb1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 4320 0 1 {name=l269 sig_type=std_logic lab=gm_x1}
C {lab_pin.sym} 2080 4350 0 0 {name=l270 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 2120 4380 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 4350 0 1 {name=l272 sig_type=std_logic lab=vss}
T {half stack, input A on top} 2040 4400 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4650 0 0 {name=Mgmnb2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4620 0 1 {name=l273 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} -20 4650 0 0 {name=l274 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 20 4680 0 1 {name=l275 sig_type=std_logic lab=gm_x2}
C {lab_pin.sym} 20 4650 0 1 {name=l276 sig_type=std_logic lab=vss}
T {half stack, input B on top} -60 4700 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4650 0 0 {name=Mgmna2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4620 0 1 {name=l277 sig_type=std_logic lab=gm_x2}
C {lab_pin.sym} 400 4650 0 0 {name=l278 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 440 4680 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 4650 0 1 {name=l280 sig_type=std_logic lab=vss}
T {half stack, input B on top} 360 4700 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4650 0 0 {name=Md1p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4680 0 1 {name=l281 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} 820 4650 0 0 {name=l282 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 860 4620 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 4650 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {pre-driver, fan-out about 2.5 into the driver, for edges near 50 ps on ckr_b at tt} 780 4700 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4650 0 0 {name=Md1n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4620 0 1 {name=l285 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} 1240 4650 0 0 {name=l286 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 1280 4680 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 4650 0 1 {name=l288 sig_type=std_logic lab=vss}
T {pre-driver, fan-out about 2.5 into the driver, for edges near 50 ps on ckr_b at tt} 1200 4700 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 4650 0 0 {name=Md2p L=0.15 W=3 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4680 0 1 {name=l289 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 1660 4650 0 0 {name=l290 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} 1700 4620 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 4650 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {3 x 3 um, fan-out about 3 into the TDC's stop stage and its 35 fF of wire, so ckr rises in 64 ps at tt} 1620 4700 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 4650 0 0 {name=Md2n L=0.15 W=1.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 4620 0 1 {name=l293 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 2080 4650 0 0 {name=l294 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} 2120 4680 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 4650 0 1 {name=l296 sig_type=std_logic lab=vss}
T {3 x 1.5 um, same fan-out, ckr falls in 45 ps at tt} 2040 4700 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4950 0 0 {name=Cgm W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 4920 0 1 {name=l297 sig_type=std_logic lab=ckr_pre}
C {lab_pin.sym} 0 4980 0 1 {name=l298 sig_type=std_logic lab=vss}
T {wire load estimate} -60 5000 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 4950 0 0 {name=Cd1 W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 4920 0 1 {name=l299 sig_type=std_logic lab=ckr_b}
C {lab_pin.sym} 420 4980 0 1 {name=l300 sig_type=std_logic lab=vss}
T {wire load estimate} 360 5000 0 0 0.22 0.22 {}
T {Dual-edge retimer} -400 -150 0 0 0.6 0.6 {}
T {sel low passes A, sel high passes B. sel is captured on the rising edge of divclk, while A and B are low.} -400 -90 0 0 0.35 0.35 {}
