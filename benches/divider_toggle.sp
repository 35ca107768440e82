divider toggle bench, ratios 5 and 11 and the range switch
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

* Drive restart, the division word and sel through kit buffers
Vrestart restart_src 0 pwl({0} {1*vdd} {td+9.5*T} {1*vdd} {td+9.5*T+100p} {0*vdd})
Xrestart restart_src 0 0 vbench vbench restart sky130_fd_sc_hd__buf_2
Vmod0 mod0_src 0 pwl({0} {1*vdd} {td+38.500*T} {1*vdd} {td+38.500*T+100p} {0*vdd} {td+44.000*T} {0*vdd}
+ {td+44.000*T+100p} {1*vdd} {td+55.500*T} {1*vdd} {td+55.500*T+100p} {0*vdd} {td+63.000*T} {0*vdd}
+ {td+63.000*T+100p} {1*vdd} {td+79.500*T} {1*vdd} {td+79.500*T+100p} {0*vdd} {td+90.000*T} {0*vdd}
+ {td+90.000*T+100p} {1*vdd})
Xmod0 mod0_src 0 0 vbench vbench mod0 sky130_fd_sc_hd__buf_2
Vmod1 mod1_src 0 pwl({0} {1*vdd} {td+30.500*T} {1*vdd} {td+30.500*T+100p} {0*vdd} {td+38.500*T} {0*vdd}
+ {td+38.500*T+100p} {1*vdd} {td+44.000*T} {1*vdd} {td+44.000*T+100p} {0*vdd} {td+49.500*T} {0*vdd}
+ {td+49.500*T+100p} {1*vdd} {td+55.500*T} {1*vdd} {td+55.500*T+100p} {0*vdd} {td+63.000*T} {0*vdd}
+ {td+63.000*T+100p} {1*vdd} {td+90.000*T} {1*vdd} {td+90.000*T+100p} {0*vdd})
Xmod1 mod1_src 0 0 vbench vbench mod1 sky130_fd_sc_hd__buf_2
Vmod2 mod2_src 0 pwl({0} {0*vdd} {td+30.500*T} {0*vdd} {td+30.500*T+100p} {1*vdd} {td+55.500*T} {1*vdd}
+ {td+55.500*T+100p} {0*vdd} {td+63.000*T} {0*vdd} {td+63.000*T+100p} {1*vdd} {td+70.500*T} {1*vdd}
+ {td+70.500*T+100p} {0*vdd} {td+90.000*T} {0*vdd} {td+90.000*T+100p} {1*vdd})
Xmod2 mod2_src 0 0 vbench vbench mod2 sky130_fd_sc_hd__buf_2
Vmod3 mod3_src 0 pwl({0} {1*vdd} {td+30.500*T} {1*vdd} {td+30.500*T+100p} {0*vdd} {td+55.500*T} {0*vdd}
+ {td+55.500*T+100p} {1*vdd} {td+63.000*T} {1*vdd} {td+63.000*T+100p} {0*vdd} {td+70.500*T} {0*vdd}
+ {td+70.500*T+100p} {1*vdd} {td+90.000*T} {1*vdd} {td+90.000*T+100p} {0*vdd})
Xmod3 mod3_src 0 0 vbench vbench mod3 sky130_fd_sc_hd__buf_2
Vsel sel_src 0 0
Xsel sel_src 0 0 vbench vbench sel sky130_fd_sc_hd__buf_2

Xdivider dco mod3 mod2 mod1 mod0 restart divclk vdiv 0 divider
Xretimer dco divclk sel ckr vret 0 retimer
* Load divclk with its route, and ckr with the TDC's own stop stage and the route of the loop (wire load estimates)
Xwire_divclk divclk 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
* divclk to the logic's edge counter through its kit buffer, with the logic's route and clock pins
Xbuf_divclk divclk 0 0 vbench vbench divclk_logic sky130_fd_sc_hd__buf_2
Xwire_divclk_logic divclk_logic 0 sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 MF=1 m=1
Xstop ckr vstop 0 tdc_stop
Xwire_ckr ckr 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

.tran 1p {td+103*T} 0 {T/100}
.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
run
wrdata divider_toggle.txt v(dco) v(divclk) v(restart) v(mod3) v(mod2) v(mod1) v(mod0)
quit
.endc
.end
