* ensclk analog loop

.subckt ensclk_analog ref_in clk_out ref
+ tdc_q[79] tdc_q[78] tdc_q[77] tdc_q[76] tdc_q[75] tdc_q[74] tdc_q[73] tdc_q[72] tdc_q[71] tdc_q[70] tdc_q[69] tdc_q[68] tdc_q[67] tdc_q[66] tdc_q[65] tdc_q[64] tdc_q[63] tdc_q[62] tdc_q[61] tdc_q[60] tdc_q[59] tdc_q[58] tdc_q[57] tdc_q[56] tdc_q[55] tdc_q[54] tdc_q[53] tdc_q[52] tdc_q[51] tdc_q[50] tdc_q[49] tdc_q[48] tdc_q[47] tdc_q[46] tdc_q[45] tdc_q[44] tdc_q[43] tdc_q[42] tdc_q[41] tdc_q[40] tdc_q[39] tdc_q[38] tdc_q[37] tdc_q[36] tdc_q[35] tdc_q[34] tdc_q[33] tdc_q[32] tdc_q[31] tdc_q[30] tdc_q[29] tdc_q[28] tdc_q[27] tdc_q[26] tdc_q[25] tdc_q[24] tdc_q[23] tdc_q[22] tdc_q[21] tdc_q[20] tdc_q[19] tdc_q[18] tdc_q[17] tdc_q[16] tdc_q[15] tdc_q[14] tdc_q[13] tdc_q[12] tdc_q[11] tdc_q[10] tdc_q[9] tdc_q[8] tdc_q[7] tdc_q[6] tdc_q[5] tdc_q[4] tdc_q[3] tdc_q[2] tdc_q[1] tdc_q[0]
+ coarse_d[6] coarse_d[5] coarse_d[4] coarse_d[3] coarse_d[2] coarse_d[1] coarse_d[0]
+ fine_d[63] fine_d[62] fine_d[61] fine_d[60] fine_d[59] fine_d[58] fine_d[57] fine_d[56] fine_d[55] fine_d[54] fine_d[53] fine_d[52] fine_d[51] fine_d[50] fine_d[49] fine_d[48] fine_d[47] fine_d[46] fine_d[45] fine_d[44] fine_d[43] fine_d[42] fine_d[41] fine_d[40] fine_d[39] fine_d[38] fine_d[37] fine_d[36] fine_d[35] fine_d[34] fine_d[33] fine_d[32] fine_d[31] fine_d[30] fine_d[29] fine_d[28] fine_d[27] fine_d[26] fine_d[25] fine_d[24] fine_d[23] fine_d[22] fine_d[21] fine_d[20] fine_d[19] fine_d[18] fine_d[17] fine_d[16] fine_d[15] fine_d[14] fine_d[13] fine_d[12] fine_d[11] fine_d[10] fine_d[9] fine_d[8] fine_d[7] fine_d[6] fine_d[5] fine_d[4] fine_d[3] fine_d[2] fine_d[1] fine_d[0]
+ mod_d[3] mod_d[2] mod_d[1] mod_d[0] sel_d restart_d divclk
+ vdd_ref vdd_dco vdd_div vdd_ret vdd_tdc vdd_out vdd_buf vss

* Reference and detector
xrefbuf ref_in ref vdd_ref vss refbuf
xtdc ref ckr tdc_q[79] tdc_q[78] tdc_q[77] tdc_q[76] tdc_q[75] tdc_q[74] tdc_q[73] tdc_q[72] tdc_q[71] tdc_q[70] tdc_q[69] tdc_q[68] tdc_q[67] tdc_q[66] tdc_q[65] tdc_q[64] tdc_q[63] tdc_q[62] tdc_q[61] tdc_q[60] tdc_q[59] tdc_q[58] tdc_q[57] tdc_q[56] tdc_q[55] tdc_q[54] tdc_q[53] tdc_q[52] tdc_q[51] tdc_q[50] tdc_q[49] tdc_q[48] tdc_q[47] tdc_q[46] tdc_q[45] tdc_q[44] tdc_q[43] tdc_q[42] tdc_q[41] tdc_q[40] tdc_q[39] tdc_q[38] tdc_q[37] tdc_q[36] tdc_q[35] tdc_q[34] tdc_q[33] tdc_q[32] tdc_q[31] tdc_q[30] tdc_q[29] tdc_q[28] tdc_q[27] tdc_q[26] tdc_q[25] tdc_q[24] tdc_q[23] tdc_q[22] tdc_q[21] tdc_q[20] tdc_q[19] tdc_q[18] tdc_q[17] tdc_q[16] tdc_q[15] tdc_q[14] tdc_q[13] tdc_q[12] tdc_q[11] tdc_q[10] tdc_q[9] tdc_q[8] tdc_q[7] tdc_q[6] tdc_q[5] tdc_q[4] tdc_q[3] tdc_q[2] tdc_q[1] tdc_q[0] vdd_tdc vss tdc

* Oscillator and feedback path
xdco coarse[6] coarse[5] coarse[4] coarse[3] coarse[2] coarse[1] coarse[0] fine[63] fine[62] fine[61] fine[60] fine[59] fine[58] fine[57] fine[56] fine[55] fine[54] fine[53] fine[52] fine[51] fine[50] fine[49] fine[48] fine[47] fine[46] fine[45] fine[44] fine[43] fine[42] fine[41] fine[40] fine[39] fine[38] fine[37] fine[36] fine[35] fine[34] fine[33] fine[32] fine[31] fine[30] fine[29] fine[28] fine[27] fine[26] fine[25] fine[24] fine[23] fine[22] fine[21] fine[20] fine[19] fine[18] fine[17] fine[16] fine[15] fine[14] fine[13] fine[12] fine[11] fine[10] fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] dco vdd_dco vss dco
xdivider dco mod[3] mod[2] mod[1] mod[0] restart div_out vdd_div vss divider
xretimer dco div_out sel ckr vdd_ret vss retimer
xoutbuf dco clk_out vdd_out vss outbuf

* Wire load estimates of the block-to-block nets
xwire_ref ref vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_dco dco vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_div_out div_out vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwire_ckr ckr vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

* Route and logic input on each code bit (wire load estimate, 10 fF of route and the 2.3 fF of a kit inv_1)
xwire_tdc_q79 tdc_q[79] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q78 tdc_q[78] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q77 tdc_q[77] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q76 tdc_q[76] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q75 tdc_q[75] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q74 tdc_q[74] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q73 tdc_q[73] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q72 tdc_q[72] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q71 tdc_q[71] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q70 tdc_q[70] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q69 tdc_q[69] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q68 tdc_q[68] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q67 tdc_q[67] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q66 tdc_q[66] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q65 tdc_q[65] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q64 tdc_q[64] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q63 tdc_q[63] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q62 tdc_q[62] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q61 tdc_q[61] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q60 tdc_q[60] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q59 tdc_q[59] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q58 tdc_q[58] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q57 tdc_q[57] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q56 tdc_q[56] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q55 tdc_q[55] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q54 tdc_q[54] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q53 tdc_q[53] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q52 tdc_q[52] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q51 tdc_q[51] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q50 tdc_q[50] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q49 tdc_q[49] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q48 tdc_q[48] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q47 tdc_q[47] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q46 tdc_q[46] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q45 tdc_q[45] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q44 tdc_q[44] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q43 tdc_q[43] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q42 tdc_q[42] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q41 tdc_q[41] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q40 tdc_q[40] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q39 tdc_q[39] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q38 tdc_q[38] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q37 tdc_q[37] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q36 tdc_q[36] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q35 tdc_q[35] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q34 tdc_q[34] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q33 tdc_q[33] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q32 tdc_q[32] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q31 tdc_q[31] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q30 tdc_q[30] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q29 tdc_q[29] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q28 tdc_q[28] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q27 tdc_q[27] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q26 tdc_q[26] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q25 tdc_q[25] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q24 tdc_q[24] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q23 tdc_q[23] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q22 tdc_q[22] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q21 tdc_q[21] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q20 tdc_q[20] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q19 tdc_q[19] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q18 tdc_q[18] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q17 tdc_q[17] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q16 tdc_q[16] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q15 tdc_q[15] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q14 tdc_q[14] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q13 tdc_q[13] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q12 tdc_q[12] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q11 tdc_q[11] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q10 tdc_q[10] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q9 tdc_q[9] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q8 tdc_q[8] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q7 tdc_q[7] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q6 tdc_q[6] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q5 tdc_q[5] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q4 tdc_q[4] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q3 tdc_q[3] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q2 tdc_q[2] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q1 tdc_q[1] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1
xwire_tdc_q0 tdc_q[0] vss sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1

* Code drivers on the DCO rail
* Their high level sets the fine bank's inversion, so the ring and its drivers share one rail and
* one ripple budget.
xbuf_coarse6 coarse_d[6] vss vss vdd_dco vdd_dco coarse[6] sky130_fd_sc_hd__buf_2
xbuf_coarse5 coarse_d[5] vss vss vdd_dco vdd_dco coarse[5] sky130_fd_sc_hd__buf_2
xbuf_coarse4 coarse_d[4] vss vss vdd_dco vdd_dco coarse[4] sky130_fd_sc_hd__buf_2
xbuf_coarse3 coarse_d[3] vss vss vdd_dco vdd_dco coarse[3] sky130_fd_sc_hd__buf_2
xbuf_coarse2 coarse_d[2] vss vss vdd_dco vdd_dco coarse[2] sky130_fd_sc_hd__buf_2
xbuf_coarse1 coarse_d[1] vss vss vdd_dco vdd_dco coarse[1] sky130_fd_sc_hd__buf_2
xbuf_coarse0 coarse_d[0] vss vss vdd_dco vdd_dco coarse[0] sky130_fd_sc_hd__buf_2
xbuf_fine63 fine_d[63] vss vss vdd_dco vdd_dco fine[63] sky130_fd_sc_hd__buf_2
xbuf_fine62 fine_d[62] vss vss vdd_dco vdd_dco fine[62] sky130_fd_sc_hd__buf_2
xbuf_fine61 fine_d[61] vss vss vdd_dco vdd_dco fine[61] sky130_fd_sc_hd__buf_2
xbuf_fine60 fine_d[60] vss vss vdd_dco vdd_dco fine[60] sky130_fd_sc_hd__buf_2
xbuf_fine59 fine_d[59] vss vss vdd_dco vdd_dco fine[59] sky130_fd_sc_hd__buf_2
xbuf_fine58 fine_d[58] vss vss vdd_dco vdd_dco fine[58] sky130_fd_sc_hd__buf_2
xbuf_fine57 fine_d[57] vss vss vdd_dco vdd_dco fine[57] sky130_fd_sc_hd__buf_2
xbuf_fine56 fine_d[56] vss vss vdd_dco vdd_dco fine[56] sky130_fd_sc_hd__buf_2
xbuf_fine55 fine_d[55] vss vss vdd_dco vdd_dco fine[55] sky130_fd_sc_hd__buf_2
xbuf_fine54 fine_d[54] vss vss vdd_dco vdd_dco fine[54] sky130_fd_sc_hd__buf_2
xbuf_fine53 fine_d[53] vss vss vdd_dco vdd_dco fine[53] sky130_fd_sc_hd__buf_2
xbuf_fine52 fine_d[52] vss vss vdd_dco vdd_dco fine[52] sky130_fd_sc_hd__buf_2
xbuf_fine51 fine_d[51] vss vss vdd_dco vdd_dco fine[51] sky130_fd_sc_hd__buf_2
xbuf_fine50 fine_d[50] vss vss vdd_dco vdd_dco fine[50] sky130_fd_sc_hd__buf_2
xbuf_fine49 fine_d[49] vss vss vdd_dco vdd_dco fine[49] sky130_fd_sc_hd__buf_2
xbuf_fine48 fine_d[48] vss vss vdd_dco vdd_dco fine[48] sky130_fd_sc_hd__buf_2
xbuf_fine47 fine_d[47] vss vss vdd_dco vdd_dco fine[47] sky130_fd_sc_hd__buf_2
xbuf_fine46 fine_d[46] vss vss vdd_dco vdd_dco fine[46] sky130_fd_sc_hd__buf_2
xbuf_fine45 fine_d[45] vss vss vdd_dco vdd_dco fine[45] sky130_fd_sc_hd__buf_2
xbuf_fine44 fine_d[44] vss vss vdd_dco vdd_dco fine[44] sky130_fd_sc_hd__buf_2
xbuf_fine43 fine_d[43] vss vss vdd_dco vdd_dco fine[43] sky130_fd_sc_hd__buf_2
xbuf_fine42 fine_d[42] vss vss vdd_dco vdd_dco fine[42] sky130_fd_sc_hd__buf_2
xbuf_fine41 fine_d[41] vss vss vdd_dco vdd_dco fine[41] sky130_fd_sc_hd__buf_2
xbuf_fine40 fine_d[40] vss vss vdd_dco vdd_dco fine[40] sky130_fd_sc_hd__buf_2
xbuf_fine39 fine_d[39] vss vss vdd_dco vdd_dco fine[39] sky130_fd_sc_hd__buf_2
xbuf_fine38 fine_d[38] vss vss vdd_dco vdd_dco fine[38] sky130_fd_sc_hd__buf_2
xbuf_fine37 fine_d[37] vss vss vdd_dco vdd_dco fine[37] sky130_fd_sc_hd__buf_2
xbuf_fine36 fine_d[36] vss vss vdd_dco vdd_dco fine[36] sky130_fd_sc_hd__buf_2
xbuf_fine35 fine_d[35] vss vss vdd_dco vdd_dco fine[35] sky130_fd_sc_hd__buf_2
xbuf_fine34 fine_d[34] vss vss vdd_dco vdd_dco fine[34] sky130_fd_sc_hd__buf_2
xbuf_fine33 fine_d[33] vss vss vdd_dco vdd_dco fine[33] sky130_fd_sc_hd__buf_2
xbuf_fine32 fine_d[32] vss vss vdd_dco vdd_dco fine[32] sky130_fd_sc_hd__buf_2
xbuf_fine31 fine_d[31] vss vss vdd_dco vdd_dco fine[31] sky130_fd_sc_hd__buf_2
xbuf_fine30 fine_d[30] vss vss vdd_dco vdd_dco fine[30] sky130_fd_sc_hd__buf_2
xbuf_fine29 fine_d[29] vss vss vdd_dco vdd_dco fine[29] sky130_fd_sc_hd__buf_2
xbuf_fine28 fine_d[28] vss vss vdd_dco vdd_dco fine[28] sky130_fd_sc_hd__buf_2
xbuf_fine27 fine_d[27] vss vss vdd_dco vdd_dco fine[27] sky130_fd_sc_hd__buf_2
xbuf_fine26 fine_d[26] vss vss vdd_dco vdd_dco fine[26] sky130_fd_sc_hd__buf_2
xbuf_fine25 fine_d[25] vss vss vdd_dco vdd_dco fine[25] sky130_fd_sc_hd__buf_2
xbuf_fine24 fine_d[24] vss vss vdd_dco vdd_dco fine[24] sky130_fd_sc_hd__buf_2
xbuf_fine23 fine_d[23] vss vss vdd_dco vdd_dco fine[23] sky130_fd_sc_hd__buf_2
xbuf_fine22 fine_d[22] vss vss vdd_dco vdd_dco fine[22] sky130_fd_sc_hd__buf_2
xbuf_fine21 fine_d[21] vss vss vdd_dco vdd_dco fine[21] sky130_fd_sc_hd__buf_2
xbuf_fine20 fine_d[20] vss vss vdd_dco vdd_dco fine[20] sky130_fd_sc_hd__buf_2
xbuf_fine19 fine_d[19] vss vss vdd_dco vdd_dco fine[19] sky130_fd_sc_hd__buf_2
xbuf_fine18 fine_d[18] vss vss vdd_dco vdd_dco fine[18] sky130_fd_sc_hd__buf_2
xbuf_fine17 fine_d[17] vss vss vdd_dco vdd_dco fine[17] sky130_fd_sc_hd__buf_2
xbuf_fine16 fine_d[16] vss vss vdd_dco vdd_dco fine[16] sky130_fd_sc_hd__buf_2
xbuf_fine15 fine_d[15] vss vss vdd_dco vdd_dco fine[15] sky130_fd_sc_hd__buf_2
xbuf_fine14 fine_d[14] vss vss vdd_dco vdd_dco fine[14] sky130_fd_sc_hd__buf_2
xbuf_fine13 fine_d[13] vss vss vdd_dco vdd_dco fine[13] sky130_fd_sc_hd__buf_2
xbuf_fine12 fine_d[12] vss vss vdd_dco vdd_dco fine[12] sky130_fd_sc_hd__buf_2
xbuf_fine11 fine_d[11] vss vss vdd_dco vdd_dco fine[11] sky130_fd_sc_hd__buf_2
xbuf_fine10 fine_d[10] vss vss vdd_dco vdd_dco fine[10] sky130_fd_sc_hd__buf_2
xbuf_fine9 fine_d[9] vss vss vdd_dco vdd_dco fine[9] sky130_fd_sc_hd__buf_2
xbuf_fine8 fine_d[8] vss vss vdd_dco vdd_dco fine[8] sky130_fd_sc_hd__buf_2
xbuf_fine7 fine_d[7] vss vss vdd_dco vdd_dco fine[7] sky130_fd_sc_hd__buf_2
xbuf_fine6 fine_d[6] vss vss vdd_dco vdd_dco fine[6] sky130_fd_sc_hd__buf_2
xbuf_fine5 fine_d[5] vss vss vdd_dco vdd_dco fine[5] sky130_fd_sc_hd__buf_2
xbuf_fine4 fine_d[4] vss vss vdd_dco vdd_dco fine[4] sky130_fd_sc_hd__buf_2
xbuf_fine3 fine_d[3] vss vss vdd_dco vdd_dco fine[3] sky130_fd_sc_hd__buf_2
xbuf_fine2 fine_d[2] vss vss vdd_dco vdd_dco fine[2] sky130_fd_sc_hd__buf_2
xbuf_fine1 fine_d[1] vss vss vdd_dco vdd_dco fine[1] sky130_fd_sc_hd__buf_2
xbuf_fine0 fine_d[0] vss vss vdd_dco vdd_dco fine[0] sky130_fd_sc_hd__buf_2

* Kit buffers of the divider word, the retimer select and the restart
xbuf_mod3 mod_d[3] vss vss vdd_buf vdd_buf mod[3] sky130_fd_sc_hd__buf_2
xbuf_mod2 mod_d[2] vss vss vdd_buf vdd_buf mod[2] sky130_fd_sc_hd__buf_2
xbuf_mod1 mod_d[1] vss vss vdd_buf vdd_buf mod[1] sky130_fd_sc_hd__buf_2
xbuf_mod0 mod_d[0] vss vss vdd_buf vdd_buf mod[0] sky130_fd_sc_hd__buf_2
xbuf_sel sel_d vss vss vdd_buf vdd_buf sel sky130_fd_sc_hd__buf_2
xbuf_restart restart_d vss vss vdd_buf vdd_buf restart sky130_fd_sc_hd__buf_2

* Divider output to the logic's edge counter
* The buffer keeps the logic's route off the divider's output, which also clocks the retimer. A buf_2
* is used because its 1.7 fF input loads the divider less than a buf_1's 2.1 fF.
xbuf_divclk div_out vss vss vdd_buf vdd_buf divclk sky130_fd_sc_hd__buf_2
* 10 fF of route and the clock pins of four kit dfrtp_1 flops, 7.2 fF (wire load estimate)
xwire_divclk divclk vss sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 MF=1 m=1
.ends ensclk_analog
