# Free-running flops over the budget

## Failure

With the dithered fine code (8 bits of fraction) and the faster re-centring, the coarse Yosys synthesis of ensclk_ctrl gave 404 free-running flops, over the 400 that the flop-count test holds and the plan budgets for the logic power.

## Cause

The sequencer registered its integrator offset as a 24-bit word every cycle, although the word is zero in every cycle but the one of a band switch, a walk or a weight step.

## Fix

The offset word now sits behind its own clock gate and loads only when it is nonzero, and a one-bit flag on the free-running clock applies it for the one cycle that follows. The filter sees the same offset in the same cycle, so the logic bench and the controller model are unchanged. The count is now 381 free-running flops and 1,269 behind clock gates (`python3 -m pytest -s tests/test_rtl.py -k test_flop_count`).
