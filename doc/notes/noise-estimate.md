# Random jitter from device noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is estimated from simulated sensitivities and device noise. `benches/noise.py` does it in four steps at the corner that it is given.

1. The DCO runs at its channel codes in the deck of the DCO fit, with its whole loop load. Charge kicks of 3 fC are placed on each ring node at 12 phases, one kick every second cycle, in one transient. The shift of the ring's edges after each kick gives the impulse sensitivity of that node at that phase.
2. Each ring transistor is held at the gate and drain voltages of the settled cycle at those phases, and `.noise` gives its drain current noise. The level at 1 GHz is taken as white and the excess at each offset as flicker.
3. The free-running phase noise follows from the impulse sensitivity function (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators"). The white part counts through the cycle average of h²W, and the flicker part through the square of the cycle average of h·√F, for each device.
4. The closed loop of `model.response` high-passes the DCO noise and low-passes the TDC quantisation (step²/12 a cycle) and the refbuf edge jitter. The fine-code quantisation (1/12 LSB² a cycle) enters as a white frequency error. Each spectrum is integrated from 10 kHz to 50 MHz.

The refbuf edge jitter is found the same way, from 17 kicks of 1 fC on its output around the reference edge and `.noise` along that edge.

| Figure at tt | Value |
|---|---|
| DCO phase noise at 1 MHz, free-running | −103.5 dBc/Hz (thermal part alone −110.1 dBc/Hz) |
| Random jitter from the DCO | 1.57 ps |
| Random jitter from the TDC quantisation | 2.15 ps |
| Random jitter from the fine-code quantisation | 6.26 ps |
| Random jitter from refbuf | 0.015 ps |
| Random jitter, total | 6.80 ps |
| ngspice CPU time | 126 to 143 s |

The figures come from `python3 benches/noise.py` at tt (coarse 21, fine 32, K_DCO −822.5 kHz/LSB, TDC step 26.0 ps, loop gains 0.0998 and 0.00242 a cycle), model on schematic sensitivities. `doc/figures/phase_noise_tt.png` was made later with every source of the estimate, as the note on the jitter sources describes. The edges of the kicked ring fit their model to 1.7 fs rms. With 20 phases a node in place of 12, the phase noise at 1 MHz rose by 0.08 dB and the DCO's jitter by 1%. With half the kick charge it moved by 0.04 dB (both runs at tt with the same codes).

The estimate leaves out the coarse-bank switches, the fine-bank capacitors and their kit drivers, the decision noise of the TDC's sense-amplifier flops and the supply. The switches and drivers reach the ring only through small capacitors, and a hand estimate puts the coarse switches below 1% of the ring's current noise at the carrier. The thermal edge jitter of the TDC line, its stop path and the retimer was added later and gives 0.14 ps at tt (see the note on the jitter sources).
