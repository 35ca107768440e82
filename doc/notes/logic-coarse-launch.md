# Band switch launched one cycle before its fine code

## Symptom

Through the temperature ramp on 1 GHz at tt, every band switch made by re-centring gave a phase error peak of 141 to 253 ps two reference cycles after the switch, while the switch's predicted step missed by less than one fine LSB (model, controller model around the plant fitted from the schematics).

## Cause

The sequencer writes the new coarse code and the integrator offset on the same edge. The coarse output went straight to the DCO, while the offset entered the loop filter's integrator and reached the fine code one edge later. For one reference cycle the ring ran on the new band with the old fine code, a step of about 28 fine LSB, which moved the feedback edge by 6 to 8 TDC steps. The RTL and the controller model did the same, so the logic bench's bit-true comparison could not see it.

## Fix

ensclk_ctrl registers the coarse output once more (7 free-running flops), so the coarse code and the fine code that carries the offset reach the ring in the same cycle. The band search, the weight counts and the solved channel changes now also see the coarse code one cycle later, together with the fine preset that always came one cycle after it. The ramp's switch peaks at tt fell to 84 to 113 ps in the scenario. `test_write_lands_at_the_next_edge` checks the extra cycle, and the logic bench's seven cases give 0 mismatches between the RTL and the model.
