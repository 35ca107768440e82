# TDC flop clock edge

## Failure

The stop buffer of the first TDC (inverters of W 1/2 µm and 6/12 µm) drove the 80 flops with a clock edge of 207 ps (20 to 80%) at tt, 223 ps after the stop input.

## Cause

The clock net carries the tails and precharge devices of 80 flops and the wire along the line, about 0.4 pF. A slow clock edge turns the tails on gradually, so the sampling instant moves with the line edge rate and the precharge devices fight the tails for longer.

## Fix

The clock driver is now W 12/28 µm with four fingers, driven by the NAND of the pulse generator (see tdc-flop-drift.md). The clock edge is now 92 ps at tt (77 ps at ff, 109 ps at ss), and the clock follows stop by 136 ps at tt.
