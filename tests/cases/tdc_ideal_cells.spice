* Ideal stand-ins for the kit cells, refbuf and the MIM capacitor around the TDC in its decks
* The buffers have no delay, so a stop source edge placed d after the fall of the start source
* reaches the TDC d after start.

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bout X VGND v = v(A, VGND)
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
bout Y VGND v = v(VPWR, VGND) - v(A, VGND)
.ends

.subckt refbuf in out vdd vss
bout out vss v = v(vdd, vss) - v(in, vss)
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 10f
.ends
