retimer and divider at 545 MHz with mod and sel launched on the reference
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

* Make a 100 MHz reference to time the launches
Vref ref_src 0 pulse(0 {vdd} {td+14*T+0.2n-100p} 100p 100p {5n-100p} 10n)
Xref ref_src 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2

* Release restart, then launch mod and sel after each falling reference edge, late by the logic delay
Vrestart restart_src 0 pwl(0 {vdd} {td+9.5*T} {vdd} {td+9.5*T+100p} 0)
Xrestart restart_src 0 0 vbench vbench restart sky130_fd_sc_hd__buf_2
Vmod0 mod0_src 0 pwl({0} {1*vdd} {td+22.1750*T+0.2n+late} {1*vdd} {td+22.1750*T+0.2n+late+100p} {0*vdd} {td+27.6250*T+0.2n+late} {0*vdd}
+ {td+27.6250*T+0.2n+late+100p} {1*vdd} {td+33.0750*T+0.2n+late} {1*vdd} {td+33.0750*T+0.2n+late+100p} {0*vdd} {td+38.5250*T+0.2n+late} {0*vdd}
+ {td+38.5250*T+0.2n+late+100p} {1*vdd} {td+43.9750*T+0.2n+late} {1*vdd} {td+43.9750*T+0.2n+late+100p} {0*vdd} {td+49.4250*T+0.2n+late} {0*vdd}
+ {td+49.4250*T+0.2n+late+100p} {1*vdd} {td+54.8750*T+0.2n+late} {1*vdd} {td+54.8750*T+0.2n+late+100p} {0*vdd} {td+60.3250*T+0.2n+late} {0*vdd}
+ {td+60.3250*T+0.2n+late+100p} {1*vdd} {td+71.2250*T+0.2n+late} {1*vdd} {td+71.2250*T+0.2n+late+100p} {0*vdd} {td+76.6750*T+0.2n+late} {0*vdd}
+ {td+76.6750*T+0.2n+late+100p} {1*vdd} {td+82.1250*T+0.2n+late} {1*vdd} {td+82.1250*T+0.2n+late+100p} {0*vdd} {td+87.5750*T+0.2n+late} {0*vdd}
+ {td+87.5750*T+0.2n+late+100p} {1*vdd} {td+93.0250*T+0.2n+late} {1*vdd} {td+93.0250*T+0.2n+late+100p} {0*vdd} {td+98.4750*T+0.2n+late} {0*vdd}
+ {td+98.4750*T+0.2n+late+100p} {1*vdd} {td+103.9250*T+0.2n+late} {1*vdd} {td+103.9250*T+0.2n+late+100p} {0*vdd} {td+109.3750*T+0.2n+late} {0*vdd}
+ {td+109.3750*T+0.2n+late+100p} {1*vdd} {td+114.8250*T+0.2n+late} {1*vdd} {td+114.8250*T+0.2n+late+100p} {0*vdd})
Xmod0 mod0_src 0 0 vbench vbench mod0 sky130_fd_sc_hd__buf_2
Vmod1 mod1_src 0 pwl({0} {0*vdd} {td+22.1750*T+0.2n+late} {0*vdd} {td+22.1750*T+0.2n+late+100p} {1*vdd} {td+27.6250*T+0.2n+late} {1*vdd}
+ {td+27.6250*T+0.2n+late+100p} {0*vdd} {td+33.0750*T+0.2n+late} {0*vdd} {td+33.0750*T+0.2n+late+100p} {1*vdd} {td+38.5250*T+0.2n+late} {1*vdd}
+ {td+38.5250*T+0.2n+late+100p} {0*vdd} {td+43.9750*T+0.2n+late} {0*vdd} {td+43.9750*T+0.2n+late+100p} {1*vdd} {td+49.4250*T+0.2n+late} {1*vdd}
+ {td+49.4250*T+0.2n+late+100p} {0*vdd} {td+54.8750*T+0.2n+late} {0*vdd} {td+54.8750*T+0.2n+late+100p} {1*vdd} {td+60.3250*T+0.2n+late} {1*vdd}
+ {td+60.3250*T+0.2n+late+100p} {0*vdd} {td+71.2250*T+0.2n+late} {0*vdd} {td+71.2250*T+0.2n+late+100p} {1*vdd} {td+76.6750*T+0.2n+late} {1*vdd}
+ {td+76.6750*T+0.2n+late+100p} {0*vdd} {td+82.1250*T+0.2n+late} {0*vdd} {td+82.1250*T+0.2n+late+100p} {1*vdd} {td+87.5750*T+0.2n+late} {1*vdd}
+ {td+87.5750*T+0.2n+late+100p} {0*vdd} {td+93.0250*T+0.2n+late} {0*vdd} {td+93.0250*T+0.2n+late+100p} {1*vdd} {td+98.4750*T+0.2n+late} {1*vdd}
+ {td+98.4750*T+0.2n+late+100p} {0*vdd} {td+103.9250*T+0.2n+late} {0*vdd} {td+103.9250*T+0.2n+late+100p} {1*vdd} {td+109.3750*T+0.2n+late} {1*vdd}
+ {td+109.3750*T+0.2n+late+100p} {0*vdd} {td+114.8250*T+0.2n+late} {0*vdd} {td+114.8250*T+0.2n+late+100p} {1*vdd})
Xmod1 mod1_src 0 0 vbench vbench mod1 sky130_fd_sc_hd__buf_2
Vmod2 mod2_src 0 pwl({0} {1*vdd})
Xmod2 mod2_src 0 0 vbench vbench mod2 sky130_fd_sc_hd__buf_2
Vmod3 mod3_src 0 pwl({0} {0*vdd})
Xmod3 mod3_src 0 0 vbench vbench mod3 sky130_fd_sc_hd__buf_2
Vsel sel_src 0 pwl({0} {0*vdd} {td+22.1750*T+0.2n+late} {0*vdd} {td+22.1750*T+0.2n+late+100p} {1*vdd} {td+27.6250*T+0.2n+late} {1*vdd}
+ {td+27.6250*T+0.2n+late+100p} {0*vdd} {td+33.0750*T+0.2n+late} {0*vdd} {td+33.0750*T+0.2n+late+100p} {1*vdd} {td+38.5250*T+0.2n+late} {1*vdd}
+ {td+38.5250*T+0.2n+late+100p} {0*vdd} {td+43.9750*T+0.2n+late} {0*vdd} {td+43.9750*T+0.2n+late+100p} {1*vdd} {td+49.4250*T+0.2n+late} {1*vdd}
+ {td+49.4250*T+0.2n+late+100p} {0*vdd} {td+54.8750*T+0.2n+late} {0*vdd} {td+54.8750*T+0.2n+late+100p} {1*vdd} {td+60.3250*T+0.2n+late} {1*vdd}
+ {td+60.3250*T+0.2n+late+100p} {0*vdd} {td+65.7750*T+0.2n+late} {0*vdd} {td+65.7750*T+0.2n+late+100p} {1*vdd} {td+76.6750*T+0.2n+late} {1*vdd}
+ {td+76.6750*T+0.2n+late+100p} {0*vdd} {td+82.1250*T+0.2n+late} {0*vdd} {td+82.1250*T+0.2n+late+100p} {1*vdd} {td+87.5750*T+0.2n+late} {1*vdd}
+ {td+87.5750*T+0.2n+late+100p} {0*vdd} {td+93.0250*T+0.2n+late} {0*vdd} {td+93.0250*T+0.2n+late+100p} {1*vdd} {td+98.4750*T+0.2n+late} {1*vdd}
+ {td+98.4750*T+0.2n+late+100p} {0*vdd} {td+103.9250*T+0.2n+late} {0*vdd} {td+103.9250*T+0.2n+late+100p} {1*vdd} {td+109.3750*T+0.2n+late} {1*vdd}
+ {td+109.3750*T+0.2n+late+100p} {0*vdd} {td+114.8250*T+0.2n+late} {0*vdd} {td+114.8250*T+0.2n+late+100p} {1*vdd})
Xsel sel_src 0 0 vbench vbench sel sky130_fd_sc_hd__buf_2

Xdivider dco mod3 mod2 mod1 mod0 restart divclk vdiv 0 divider
Xretimer dco divclk sel ckr vret 0 retimer
* Load divclk with its route, and ckr with the TDC's own stop stage and the route of the loop (wire load estimates)
Xwire_divclk divclk 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
Xstop ckr vstop 0 tdc_stop
Xwire_ckr ckr 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

.tran 1p {td+127*T} 0 {T/100}
.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
run
wrdata retimer_r2.txt v(dco) v(divclk) v(ref) v(sel) v(mod3) v(mod2) v(mod1) v(mod0) v(ckr) v(xretimer.a) v(xretimer.b)
quit
.endc
.end
