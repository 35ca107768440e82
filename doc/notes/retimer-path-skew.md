# Retimer path skew

## Failure

In the first retimer, ckr followed the falling DCO edge 12 ps later (tt) than it followed the rising edge, with sel high and low respectively, and the difference changed to 4 ps at ss.

## Cause

Two effects added. The mux output NAND had input B at the bottom of its nfet stack, so a B edge also had to charge the node inside the stack. The phase generator made ck with two inverters and ck_n with an always-on transmission gate and one inverter, and the gate was faster than the inverter it stands for, so sampler B fired 5 to 16 ps early.

## Fix

The output NAND is split into two half stacks with the inputs in opposite order, so both paths see the same gate. The ck_n inverter was made smaller than the ck inverter (1.1/0.55 µm against 1.5/0.75 µm). With the 150 fF stop load, the falling-edge path now leads by 0.1 to 3.5 ps at tt, ss and ff, and by 16 ps at ss, −40 °C (`benches/retimer_r2.sp`). The LMS takes this up with the duty-cycle term.
