# Reset asserted at time zero

## Failure

The first run of tb_reset counted 101 unknown output bits.

## Cause

The testbench held rst_n low from its declaration. A variable that starts at 0 makes no falling edge, so the asynchronous reset of the flops never fired and every register kept x until the first clock edge.

## Fix

The testbenches and the co-simulation wrapper now start rst_n high and pull it low after 1 ps, so every flop sees the falling edge. Keep this order in any new bench, because a bench that starts in reset will report unknown outputs that the RTL does not have.
