# Behavioural oscillator inside the co-simulation

## Failure

The first settling run held the behavioural DCO as a free-running Verilog process in the same Icarus image as the logic. ngspice printed "Error: time reversal" from the Icarus shim at the DCO edges, because the analog solver took back time steps that Icarus had already run past.

## Cause

The shim of d_cosim can only follow ngspice forward in time. Inputs that ngspice delivers are fine, but a process that schedules its own events (the oscillator's delays) runs ahead of a step that ngspice later rejects.

## Fix

The DCO of the settling run is an XSPICE `d_osc`, whose events ngspice schedules itself, on the period law fitted at the corner. The divider stays in Verilog, where it only reacts to DCO edges. The logic still sees a few steps taken back at its clock edges (at most 9 ps in the runs so far), which is harmless because it acts only on clk and on codes settled nanoseconds earlier. The bench counts them, prints the largest, and fails a run where one exceeds 50 ps.
