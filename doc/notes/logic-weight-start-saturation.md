# A cold start on 700 MHz measures the weights low and never locks

## Failure

A cold start of the controller model on 700.0 MHz, with the logic bench's sample law at 27 °C, searched coarse 37 and measured the weights at 30.0, 46.0, 105.4, 212.2, 422.0, 847.9 and 1692.6 LSB, against 30.0, 60.2, 119.5, 240.5, 478.6, 960.9 and 1918.1 LSB in the plant (model run). The cold starts on 550, 600, 800, 900 and 940 MHz locked within about 20,800 cycles.

## Cause

The weight of bit 1 is measured on coarse 37 against 38. The count of coarse 37 gives the channel 6.953, and after the divider restart on that channel the first feedback edges reach the TDC early, so the codes read the early saturation. The acquisition walks the fine code out of a long saturation, but the weight measurement does not. The PI drove the fine code to 64, and it stayed there through the 256 settling cycles and most of the average, so the step of bit 1 came out 16 LSB short and every higher weight carried that error.

With those weights the law put the band step between coarse 37 and 38 at 16 LSB where the ring has 30. The acquisition stepped from 37 to 38 and back for the rest of a 30,000-cycle run without lock, and the 4,000-cycle recalibration never came, because every band step started the acquisition count again.

## Present state

With the sequencer as it now stands (gains scaled from the reset channel, the band step keeping the channel's solution, the frozen g held), the same cold start measures the weights at 30.0, 60.2, 119.5, 240.5, 478.6, 961.0 and 1918.7 LSB, within 0.04% of the plant, reaches TRAIN after 18,411 cycles and locks on coarse 37, fine 42, 2,279 cycles later (`tests/test_logic_controller.py`, model). The fine code still sits at an end inside the weight windows, for 64 cycles on coarse 37, 80 on coarse 39 and 103 on coarse 31, but each spell ends inside the 256 settling cycles, before the average starts. The test of the 700 MHz weights is no longer a listed miss.

The weight window still has no saturation walk of its own. A spell longer than the settling cycles would bias the weights as before, so the margin here is a factor of about 2.5 on coarse 31.
