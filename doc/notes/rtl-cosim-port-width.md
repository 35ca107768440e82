# Co-simulation ports wider than 32 bits

## Failure

A 40-bit test module passed a 1 on bit 39 through d_cosim and ngspice read it back as 0, while bit 0 came through. The 81-bit input and 77-bit output vectors of ensclk_ctrl would lose bits in the same way.

## Cause

The Icarus shim of d_cosim (ivlng.so and ivlng.vpi in ngspice 45) keeps each port in one 32-bit value and shifts a single bit by its position, so bits at position 32 and above are lost.

## Fix

The wrapper ensclk_cosim cuts both vectors into ports of at most 32 bits. The shim takes ports in declaration order and each port most significant bit first, which was confirmed with a 32-bit and an 8-bit port. Across the ports, the d_cosim node order is therefore exactly that of the single vectors, tdc_q[79] first and clk last on the input side. The Verilator route reorders ports and is not used.
