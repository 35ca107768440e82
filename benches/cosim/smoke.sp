ensclk_ctrl co-simulation smoke test

.include ensclk_ctrl_cosim.spice

* Reference clock and a TDC code of 72, held six steps late of q0 = 66
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)

* Divider output at five edges every two reference cycles, one high DCO period in four
vdivclk divclk 0 pulse(0 1.8 2n 50p 50p 0.95n 4n)

x1 clk 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd divclk fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53
+ fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39
+ fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25
+ fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 coarse6 coarse5 coarse4 coarse3
+ coarse2 coarse1 coarse0 div_mod3 div_mod2 div_mod1 div_mod0 ret_sel div_restart vdd 0
+ ensclk_ctrl_cosim

.options interp klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1u 0 10p
wrdata smoke.txt v(clk) v(divclk) v(div_mod3) v(div_mod2) v(div_mod1) v(div_mod0) v(ret_sel) v(fine63)
+ v(fine62) v(fine61) v(fine60) v(fine59) v(fine58) v(fine57) v(fine56) v(fine55) v(fine54)
+ v(fine53) v(fine52) v(fine51) v(fine50) v(fine49) v(fine48) v(fine47) v(fine46) v(fine45)
+ v(fine44) v(fine43) v(fine42) v(fine41) v(fine40) v(fine39) v(fine38) v(fine37) v(fine36)
+ v(fine35) v(fine34) v(fine33) v(fine32) v(fine31) v(fine30) v(fine29) v(fine28) v(fine27)
+ v(fine26) v(fine25) v(fine24) v(fine23) v(fine22) v(fine21) v(fine20) v(fine19) v(fine18)
+ v(fine17) v(fine16) v(fine15) v(fine14) v(fine13) v(fine12) v(fine11) v(fine10) v(fine9) v(fine8)
+ v(fine7) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0)
.endc

.end
