# Divider range switch

## Failure

In a zero-delay model of the first cell chain, a change of the division word from the 4 to 7 range into the 8 to 15 range (7 to 8, 5 to 8) gave one cycle of 4 input periods instead of 8. Every other change of ratio counted right.

## Cause

With p3 low, cell 2 is outside the chain, but it kept dividing its own clock and its mod-out line kept pulsing. When p3 rose, cell 2 entered the chain in whatever state it had reached, so its first mod-out pulse came one cell-1 cycle early.

## Fix

While p3 is low, cell 2 is held in the state it has at every divclk edge of the 8 to 15 range (q2 low, modout2 high). The hold is part of the flop logic (q2 = NOR(q2, modout2 AND p2, NOT p3) and modout2 = q2 OR NOT p3), so no clock or extra device is added to the fast cells. The model then counted right through a random sequence of 400 words from 5 to 11, and `benches/divider_ratio.sp` checks the changes 7 to 8, 8 to 7, 10 to 8, 11 to 5 and 5 to 11 on transistors at every corner.
