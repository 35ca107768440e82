outbuf edge into the tile clock load

* clock at 990.1 MHz through two inverters, the second sized like the DCO output stage
vclock clock 0 pulse(0 {vdd} 0 60p 60p 445p 1.01n)
vdrive vdd_drive 0 dc {vdd}
xdrivep1 drive1 clock vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdriven1 drive1 clock 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrivep2 in drive1 vdd_drive vdd_drive sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriven2 in drive1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer and the 200 fF tile load
vbuffer vdd_buffer 0 dc {vdd}
xdut in out vdd_buffer 0 outbuf
xtile out 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

.options klu

.control
set num_threads=1
tran 2p 12n 0 2p
meas tran high max v(out) from=6n to=12n
meas tran low min v(out) from=6n to=12n
let swing = high - low
let level20 = low + 0.2 * swing
let level80 = low + 0.8 * swing
meas tran rise20 when v(out)=level20 rise=6
meas tran rise80 when v(out)=level80 rise=6
meas tran fall80 when v(out)=level80 fall=6
meas tran fall20 when v(out)=level20 fall=6
meas tran current avg i(vbuffer) from=6.06n to=11.11n
let rise_ps = (rise80 - rise20) * 1e12
let fall_ps = (fall20 - fall80) * 1e12
let edge_ps = max(rise_ps, fall_ps)
let power_mw = -current * v(vdd_buffer)[0] * 1e3
print rise_ps fall_ps edge_ps power_mw
.endc
.end
