retimer setup bench
.include corner.spice
* Read fin and late of this run from stimulus.spice
.include stimulus.spice
.include cells.spice
.include divider.spice
.include retimer.spice
.include tdc_stop.spice

.options klu
.param T={1/fin} td={2*T}
Vbench vbench 0 {vdd}
Vdiv vdiv 0 {vdd}
Vret vret 0 {vdd}
Vstop vstop 0 {vdd}

* Drive the DCO net from a pulse through a kit buffer, with edges like the ring output
Vdco dco_src 0 pulse(0 {vdd} {td} 60p 60p {T/2-60p} {T})
Xdco dco_src 0 0 vbench vbench dco sky130_fd_sc_hd__buf_2

* Run the divider at ratio 6 into its own retimer for the real divclk delay
Vrestart restart_src 0 pwl(0 {vdd} {td+9.5*T} {vdd} {td+9.5*T+100p} 0)
Xrestart restart_src 0 0 vbench vbench restart sky130_fd_sc_hd__buf_2
Vmod2 mod2_src 0 {vdd}
Xmod2 mod2_src 0 0 vbench vbench mod2 sky130_fd_sc_hd__buf_2
Vmod1 mod1_src 0 {vdd}
Xmod1 mod1_src 0 0 vbench vbench mod1 sky130_fd_sc_hd__buf_2
Vlow low_src 0 0
Xlow low_src 0 0 vbench vbench low sky130_fd_sc_hd__buf_2
Xdivider dco low mod2 mod1 low restart divclk vdiv 0 divider
Xretimer dco divclk low ckr vret 0 retimer
* Load divclk with its route, and ckr with the TDC's own stop stage and the route of the loop (wire load estimates)
Xwire_divclk divclk 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
Xstop ckr vstop 0 tdc_stop
Xwire_ckr ckr 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

* Sweep the arrival of pulses 1.5 periods wide from a kit clock buffer into a second retimer
Vlate late_src 0 pwl({0} {0} {td+10*T+(0.55+0*0.02)*T} {0} {td+10*T+(0.55+0*0.02)*T+60p} {vdd} {td+11.5*T+(0.55+0*0.02)*T} {vdd}
+ {td+11.5*T+(0.55+0*0.02)*T+60p} {0} {td+16*T+(0.55+1*0.02)*T} {0} {td+16*T+(0.55+1*0.02)*T+60p} {vdd} {td+17.5*T+(0.55+1*0.02)*T} {vdd}
+ {td+17.5*T+(0.55+1*0.02)*T+60p} {0} {td+22*T+(0.55+2*0.02)*T} {0} {td+22*T+(0.55+2*0.02)*T+60p} {vdd} {td+23.5*T+(0.55+2*0.02)*T} {vdd}
+ {td+23.5*T+(0.55+2*0.02)*T+60p} {0} {td+28*T+(0.55+3*0.02)*T} {0} {td+28*T+(0.55+3*0.02)*T+60p} {vdd} {td+29.5*T+(0.55+3*0.02)*T} {vdd}
+ {td+29.5*T+(0.55+3*0.02)*T+60p} {0} {td+34*T+(0.55+4*0.02)*T} {0} {td+34*T+(0.55+4*0.02)*T+60p} {vdd} {td+35.5*T+(0.55+4*0.02)*T} {vdd}
+ {td+35.5*T+(0.55+4*0.02)*T+60p} {0} {td+40*T+(0.55+5*0.02)*T} {0} {td+40*T+(0.55+5*0.02)*T+60p} {vdd} {td+41.5*T+(0.55+5*0.02)*T} {vdd}
+ {td+41.5*T+(0.55+5*0.02)*T+60p} {0} {td+46*T+(0.55+6*0.02)*T} {0} {td+46*T+(0.55+6*0.02)*T+60p} {vdd} {td+47.5*T+(0.55+6*0.02)*T} {vdd}
+ {td+47.5*T+(0.55+6*0.02)*T+60p} {0} {td+52*T+(0.55+7*0.02)*T} {0} {td+52*T+(0.55+7*0.02)*T+60p} {vdd} {td+53.5*T+(0.55+7*0.02)*T} {vdd}
+ {td+53.5*T+(0.55+7*0.02)*T+60p} {0} {td+58*T+(0.55+8*0.02)*T} {0} {td+58*T+(0.55+8*0.02)*T+60p} {vdd} {td+59.5*T+(0.55+8*0.02)*T} {vdd}
+ {td+59.5*T+(0.55+8*0.02)*T+60p} {0} {td+64*T+(0.55+9*0.02)*T} {0} {td+64*T+(0.55+9*0.02)*T+60p} {vdd} {td+65.5*T+(0.55+9*0.02)*T} {vdd}
+ {td+65.5*T+(0.55+9*0.02)*T+60p} {0} {td+70*T+(0.55+10*0.02)*T} {0} {td+70*T+(0.55+10*0.02)*T+60p} {vdd} {td+71.5*T+(0.55+10*0.02)*T} {vdd}
+ {td+71.5*T+(0.55+10*0.02)*T+60p} {0} {td+76*T+(0.55+11*0.02)*T} {0} {td+76*T+(0.55+11*0.02)*T+60p} {vdd} {td+77.5*T+(0.55+11*0.02)*T} {vdd}
+ {td+77.5*T+(0.55+11*0.02)*T+60p} {0} {td+82*T+(0.55+12*0.02)*T} {0} {td+82*T+(0.55+12*0.02)*T+60p} {vdd} {td+83.5*T+(0.55+12*0.02)*T} {vdd}
+ {td+83.5*T+(0.55+12*0.02)*T+60p} {0} {td+88*T+(0.55+13*0.02)*T} {0} {td+88*T+(0.55+13*0.02)*T+60p} {vdd} {td+89.5*T+(0.55+13*0.02)*T} {vdd}
+ {td+89.5*T+(0.55+13*0.02)*T+60p} {0} {td+94*T+(0.55+14*0.02)*T} {0} {td+94*T+(0.55+14*0.02)*T+60p} {vdd} {td+95.5*T+(0.55+14*0.02)*T} {vdd}
+ {td+95.5*T+(0.55+14*0.02)*T+60p} {0} {td+100*T+(0.55+15*0.02)*T} {0} {td+100*T+(0.55+15*0.02)*T+60p} {vdd} {td+101.5*T+(0.55+15*0.02)*T} {vdd}
+ {td+101.5*T+(0.55+15*0.02)*T+60p} {0} {td+106*T+(0.55+16*0.02)*T} {0} {td+106*T+(0.55+16*0.02)*T+60p} {vdd} {td+107.5*T+(0.55+16*0.02)*T} {vdd}
+ {td+107.5*T+(0.55+16*0.02)*T+60p} {0} {td+112*T+(0.55+17*0.02)*T} {0} {td+112*T+(0.55+17*0.02)*T+60p} {vdd} {td+113.5*T+(0.55+17*0.02)*T} {vdd}
+ {td+113.5*T+(0.55+17*0.02)*T+60p} {0} {td+118*T+(0.55+18*0.02)*T} {0} {td+118*T+(0.55+18*0.02)*T+60p} {vdd} {td+119.5*T+(0.55+18*0.02)*T} {vdd}
+ {td+119.5*T+(0.55+18*0.02)*T+60p} {0} {td+124*T+(0.55+19*0.02)*T} {0} {td+124*T+(0.55+19*0.02)*T+60p} {vdd} {td+125.5*T+(0.55+19*0.02)*T} {vdd}
+ {td+125.5*T+(0.55+19*0.02)*T+60p} {0} {td+130*T+(0.55+20*0.02)*T} {0} {td+130*T+(0.55+20*0.02)*T+60p} {vdd} {td+131.5*T+(0.55+20*0.02)*T} {vdd}
+ {td+131.5*T+(0.55+20*0.02)*T+60p} {0} {td+136*T+(0.55+21*0.02)*T} {0} {td+136*T+(0.55+21*0.02)*T+60p} {vdd} {td+137.5*T+(0.55+21*0.02)*T} {vdd}
+ {td+137.5*T+(0.55+21*0.02)*T+60p} {0} {td+142*T+(0.55+22*0.02)*T} {0} {td+142*T+(0.55+22*0.02)*T+60p} {vdd} {td+143.5*T+(0.55+22*0.02)*T} {vdd}
+ {td+143.5*T+(0.55+22*0.02)*T+60p} {0} {td+148*T+(0.55+23*0.02)*T} {0} {td+148*T+(0.55+23*0.02)*T+60p} {vdd} {td+149.5*T+(0.55+23*0.02)*T} {vdd}
+ {td+149.5*T+(0.55+23*0.02)*T+60p} {0} {td+154*T+(0.55+24*0.02)*T} {0} {td+154*T+(0.55+24*0.02)*T+60p} {vdd} {td+155.5*T+(0.55+24*0.02)*T} {vdd}
+ {td+155.5*T+(0.55+24*0.02)*T+60p} {0} {td+160*T+(0.55+25*0.02)*T} {0} {td+160*T+(0.55+25*0.02)*T+60p} {vdd} {td+161.5*T+(0.55+25*0.02)*T} {vdd}
+ {td+161.5*T+(0.55+25*0.02)*T+60p} {0} {td+166*T+(0.55+26*0.02)*T} {0} {td+166*T+(0.55+26*0.02)*T+60p} {vdd} {td+167.5*T+(0.55+26*0.02)*T} {vdd}
+ {td+167.5*T+(0.55+26*0.02)*T+60p} {0} {td+172*T+(0.55+27*0.02)*T} {0} {td+172*T+(0.55+27*0.02)*T+60p} {vdd} {td+173.5*T+(0.55+27*0.02)*T} {vdd}
+ {td+173.5*T+(0.55+27*0.02)*T+60p} {0} {td+178*T+(0.55+28*0.02)*T} {0} {td+178*T+(0.55+28*0.02)*T+60p} {vdd} {td+179.5*T+(0.55+28*0.02)*T} {vdd}
+ {td+179.5*T+(0.55+28*0.02)*T+60p} {0} {td+184*T+(0.55+29*0.02)*T} {0} {td+184*T+(0.55+29*0.02)*T+60p} {vdd} {td+185.5*T+(0.55+29*0.02)*T} {vdd}
+ {td+185.5*T+(0.55+29*0.02)*T+60p} {0})
Xlate late_src 0 0 vbench vbench late sky130_fd_sc_hd__clkbuf_4
Xwire_late late 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
Xswept dco late low ckr_swept vret 0 retimer
Xstop_swept ckr_swept vstop 0 tdc_stop
Xwire_swept ckr_swept 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

.tran 1p {td+194*T} 0 {T/100}
.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
run
wrdata retimer_setup.txt v(dco) v(divclk) v(late) v(xswept.a)
quit
.endc
.end
