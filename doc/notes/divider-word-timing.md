# Division word capture

## Failure

With the division word captured by four flops clocked on out, the ratio bench at ss, 1.6 GHz counted one period too many whenever bit 0 fell (5 to 6, 7 to 8, 9 to 10, 11 to 10), and 10 instead of 8 on a change from 10 to 8. tt and ff counted right.

## Cause

Cell 0 reads p0 on the first input edge after modout0 rises. The new p0 had to pass the output driver, the flop and the pull-up stack of the q0 flop within that one period. At ss p0 fell 323 ps after modout0 and the q0 stage 1 node rose after the next clock edge, so the old p0 extended the cycle.

## Fix

The word is captured on modout0 and out_b, one driver delay ahead of out. Bit 0 goes through a latch that is open while modout0 is low and closed while it is high. Cell 0 reads p0 only while modout0 is high, so the latch output is settled long before the edge that reads it. Bits 3 to 1 stay in flops, because cells 1 and 2 read them up to four input periods after the edge, when a word launched for the following cycle can already be present. The capture instant moves 0.1 to 0.25 ns ahead of the rising edge of out, which the launch window of the logic does not notice.
