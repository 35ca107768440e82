* ensclk_ctrl co-simulation

.subckt ensclk_ctrl_cosim clk tdc_q79 tdc_q78 tdc_q77 tdc_q76 tdc_q75 tdc_q74 tdc_q73 tdc_q72
+ tdc_q71 tdc_q70 tdc_q69 tdc_q68 tdc_q67 tdc_q66 tdc_q65 tdc_q64 tdc_q63 tdc_q62 tdc_q61 tdc_q60
+ tdc_q59 tdc_q58 tdc_q57 tdc_q56 tdc_q55 tdc_q54 tdc_q53 tdc_q52 tdc_q51 tdc_q50 tdc_q49 tdc_q48
+ tdc_q47 tdc_q46 tdc_q45 tdc_q44 tdc_q43 tdc_q42 tdc_q41 tdc_q40 tdc_q39 tdc_q38 tdc_q37 tdc_q36
+ tdc_q35 tdc_q34 tdc_q33 tdc_q32 tdc_q31 tdc_q30 tdc_q29 tdc_q28 tdc_q27 tdc_q26 tdc_q25 tdc_q24
+ tdc_q23 tdc_q22 tdc_q21 tdc_q20 tdc_q19 tdc_q18 tdc_q17 tdc_q16 tdc_q15 tdc_q14 tdc_q13 tdc_q12
+ tdc_q11 tdc_q10 tdc_q9 tdc_q8 tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0 fine63
+ fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49
+ fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35
+ fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21
+ fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ div_mod3 div_mod2 div_mod1 div_mod0 ret_sel div_restart vdd vss
+ vsupply=1.8 tlogic=10p tedge=50p

* Logic levels in
ainputs [ clk tdc_q79 tdc_q78 tdc_q77 tdc_q76 tdc_q75 tdc_q74 tdc_q73 tdc_q72 tdc_q71 tdc_q70
+ tdc_q69 tdc_q68 tdc_q67 tdc_q66 tdc_q65 tdc_q64 tdc_q63 tdc_q62 tdc_q61 tdc_q60 tdc_q59 tdc_q58
+ tdc_q57 tdc_q56 tdc_q55 tdc_q54 tdc_q53 tdc_q52 tdc_q51 tdc_q50 tdc_q49 tdc_q48 tdc_q47 tdc_q46
+ tdc_q45 tdc_q44 tdc_q43 tdc_q42 tdc_q41 tdc_q40 tdc_q39 tdc_q38 tdc_q37 tdc_q36 tdc_q35 tdc_q34
+ tdc_q33 tdc_q32 tdc_q31 tdc_q30 tdc_q29 tdc_q28 tdc_q27 tdc_q26 tdc_q25 tdc_q24 tdc_q23 tdc_q22
+ tdc_q21 tdc_q20 tdc_q19 tdc_q18 tdc_q17 tdc_q16 tdc_q15 tdc_q14 tdc_q13 tdc_q12 tdc_q11 tdc_q10
+ tdc_q9 tdc_q8 tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0 ]
+ [ d_clk d_tdc_q79 d_tdc_q78 d_tdc_q77 d_tdc_q76 d_tdc_q75 d_tdc_q74 d_tdc_q73 d_tdc_q72 d_tdc_q71
+ d_tdc_q70 d_tdc_q69 d_tdc_q68 d_tdc_q67 d_tdc_q66 d_tdc_q65 d_tdc_q64 d_tdc_q63 d_tdc_q62
+ d_tdc_q61 d_tdc_q60 d_tdc_q59 d_tdc_q58 d_tdc_q57 d_tdc_q56 d_tdc_q55 d_tdc_q54 d_tdc_q53
+ d_tdc_q52 d_tdc_q51 d_tdc_q50 d_tdc_q49 d_tdc_q48 d_tdc_q47 d_tdc_q46 d_tdc_q45 d_tdc_q44
+ d_tdc_q43 d_tdc_q42 d_tdc_q41 d_tdc_q40 d_tdc_q39 d_tdc_q38 d_tdc_q37 d_tdc_q36 d_tdc_q35
+ d_tdc_q34 d_tdc_q33 d_tdc_q32 d_tdc_q31 d_tdc_q30 d_tdc_q29 d_tdc_q28 d_tdc_q27 d_tdc_q26
+ d_tdc_q25 d_tdc_q24 d_tdc_q23 d_tdc_q22 d_tdc_q21 d_tdc_q20 d_tdc_q19 d_tdc_q18 d_tdc_q17
+ d_tdc_q16 d_tdc_q15 d_tdc_q14 d_tdc_q13 d_tdc_q12 d_tdc_q11 d_tdc_q10 d_tdc_q9 d_tdc_q8 d_tdc_q7
+ d_tdc_q6 d_tdc_q5 d_tdc_q4 d_tdc_q3 d_tdc_q2 d_tdc_q1 d_tdc_q0 ] ensclk_adc

* Icarus takes the input vector as tdc_q[79:0] then clk, and gives the
* output vector as div_restart, ret_sel, div_mod[3:0], coarse[6:0], fine[63:0]
alogic [ d_tdc_q79 d_tdc_q78 d_tdc_q77 d_tdc_q76 d_tdc_q75 d_tdc_q74 d_tdc_q73 d_tdc_q72 d_tdc_q71
+ d_tdc_q70 d_tdc_q69 d_tdc_q68 d_tdc_q67 d_tdc_q66 d_tdc_q65 d_tdc_q64 d_tdc_q63 d_tdc_q62
+ d_tdc_q61 d_tdc_q60 d_tdc_q59 d_tdc_q58 d_tdc_q57 d_tdc_q56 d_tdc_q55 d_tdc_q54 d_tdc_q53
+ d_tdc_q52 d_tdc_q51 d_tdc_q50 d_tdc_q49 d_tdc_q48 d_tdc_q47 d_tdc_q46 d_tdc_q45 d_tdc_q44
+ d_tdc_q43 d_tdc_q42 d_tdc_q41 d_tdc_q40 d_tdc_q39 d_tdc_q38 d_tdc_q37 d_tdc_q36 d_tdc_q35
+ d_tdc_q34 d_tdc_q33 d_tdc_q32 d_tdc_q31 d_tdc_q30 d_tdc_q29 d_tdc_q28 d_tdc_q27 d_tdc_q26
+ d_tdc_q25 d_tdc_q24 d_tdc_q23 d_tdc_q22 d_tdc_q21 d_tdc_q20 d_tdc_q19 d_tdc_q18 d_tdc_q17
+ d_tdc_q16 d_tdc_q15 d_tdc_q14 d_tdc_q13 d_tdc_q12 d_tdc_q11 d_tdc_q10 d_tdc_q9 d_tdc_q8 d_tdc_q7
+ d_tdc_q6 d_tdc_q5 d_tdc_q4 d_tdc_q3 d_tdc_q2 d_tdc_q1 d_tdc_q0 d_clk ]
+ [ d_div_restart d_ret_sel d_div_mod3 d_div_mod2 d_div_mod1 d_div_mod0 d_coarse6 d_coarse5
+ d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine63 d_fine62 d_fine61 d_fine60 d_fine59
+ d_fine58 d_fine57 d_fine56 d_fine55 d_fine54 d_fine53 d_fine52 d_fine51 d_fine50 d_fine49 d_fine48
+ d_fine47 d_fine46 d_fine45 d_fine44 d_fine43 d_fine42 d_fine41 d_fine40 d_fine39 d_fine38 d_fine37
+ d_fine36 d_fine35 d_fine34 d_fine33 d_fine32 d_fine31 d_fine30 d_fine29 d_fine28 d_fine27 d_fine26
+ d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20 d_fine19 d_fine18 d_fine17 d_fine16 d_fine15
+ d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 ] ensclk_logic

* Logic levels out
aoutputs [ d_div_restart d_ret_sel d_div_mod3 d_div_mod2 d_div_mod1 d_div_mod0 d_coarse6 d_coarse5
+ d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine63 d_fine62 d_fine61 d_fine60 d_fine59
+ d_fine58 d_fine57 d_fine56 d_fine55 d_fine54 d_fine53 d_fine52 d_fine51 d_fine50 d_fine49 d_fine48
+ d_fine47 d_fine46 d_fine45 d_fine44 d_fine43 d_fine42 d_fine41 d_fine40 d_fine39 d_fine38 d_fine37
+ d_fine36 d_fine35 d_fine34 d_fine33 d_fine32 d_fine31 d_fine30 d_fine29 d_fine28 d_fine27 d_fine26
+ d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20 d_fine19 d_fine18 d_fine17 d_fine16 d_fine15
+ d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 ]
+ [ div_restart ret_sel div_mod3 div_mod2 div_mod1 div_mod0 coarse6 coarse5 coarse4 coarse3 coarse2
+ coarse1 coarse0 fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53
+ fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39
+ fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25
+ fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ] ensclk_dac

.model ensclk_adc adc_bridge in_low={0.5*vsupply} in_high={0.5*vsupply}
+ rise_delay={tlogic} fall_delay={tlogic}
.model ensclk_logic d_cosim simulation="ivlng" sim_args=["ensclk_cosim.vvp"] delay={tlogic}
.model ensclk_dac dac_bridge out_low=0 out_high={vsupply} out_undef={0.5*vsupply}
+ t_rise={tedge} t_fall={tedge}

.ends ensclk_ctrl_cosim
