# Retimer select one cycle early

## Failure

The first settling run on 990.1 MHz at tt (behavioural DCO and divider, transistor retimer and TDC) never locked. Its cancelled phase error jumped by about half a DCO period (450 to 620 ps) on the last cycle of every run of equal ret_sel, and the loop filter chased those jumps for the whole 0.36 us.

## Cause

The logic launched div_mod and ret_sel of the same residue on the same falling edge of ref. Both are latched on the same rising edge of divclk. The divider applies its modulus to the cycle that starts at that edge, but the retimer applies its select to the feedback edge that leaves right after it, which belongs to the previous residue. Every change of ret_sel therefore reached the retimer one divider edge early, and the cancellation in the logic subtracted the wrong half period on that edge.

## Fix

ensclk_accumulator launches ret_sel one reference cycle after the div_mod of the same residue, from a register that holds the previous accumulator MSB. The residue pipeline of the cancellation is unchanged. The accumulator testbench and the co-simulation test check the new launch order.
