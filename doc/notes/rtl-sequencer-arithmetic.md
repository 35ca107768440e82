# The sequencer's arithmetic was one multiplier a use

The first sequencer wrote every product where the law needed it, so Yosys built 22 multipliers, and the end of a tracking window chained three products in one reference cycle (the band times σ, that times the channel, and g times the new r). The generic netlist held 81,000 gates and ABC took over ten minutes, and the chained products could not meet the 10 ns cycle at the slow corner. Every product now goes through one shared multiplier whose result is registered and read at the next edge, and the steps that needed several products take one cycle each. The generic netlist fell to 43,000 gates (Yosys synth, flattened, before mapping to the kit), and the controller model took the same extra cycles, so the logic bench still matches it on every edge.
