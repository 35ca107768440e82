# A cold start on 700 MHz measures the weights low and never locks

A cold start of the controller model on 700.0 MHz, with the logic bench's sample law at 27 °C, searches coarse 37 and measures the weights at 30.0, 46.0, 105.4, 212.2, 422.0, 847.9 and 1692.6 LSB, against 30.0, 60.2, 119.5, 240.5, 478.6, 960.9 and 1918.1 LSB in the plant (model run). The cold starts on 550, 600, 800, 900 and 940 MHz lock within about 20,800 cycles.

The weight of bit 1 is measured on coarse 37 against 38. The count of coarse 37 gives the channel 6.953, and after the divider restart on that channel the first feedback edges reach the TDC early, so the codes read the early saturation. The acquisition walks the fine code out of a long saturation, but the weight measurement does not. The PI drives the fine code to 64 and it stays there through the 256 settling cycles and most of the average, so the step of bit 1 comes out 16 LSB short. Every higher weight carries that error.

With these weights the law puts the band step between coarse 37 and 38 at 16 LSB where the ring has 30. The acquisition steps from 37 to 38 and back for the rest of a 30,000-cycle model run without lock, and the 4,000-cycle recalibration never comes, because every band step starts the acquisition count again.

This is not mended yet. The saturation walk of the acquisition would serve the weight measurement as well, and the acquisition count should run across band steps. The test of the 700 MHz weights stands as a listed miss.
