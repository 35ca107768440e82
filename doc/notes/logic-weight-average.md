# Weights read from the integrator came out low

The first weight measurement averaged the loop integrator over 256 cycles at each coarse code, as the plan describes. In the logic bench's model runs every weight came out 1.2 to 1.7% low (w0 29.45 LSB against 29.97 in the plant). When the needed fine code is close to an integer, the fine code stops dithering and the integrator can rest anywhere within half an LSB of it, so the integrator's average is not the settled code. The sequencer now averages the registered fine code, whose mean is fixed by the frequency lock, and the weights land within 0.2% (29.95 against 29.97). The tracking windows use the same fine-code average for re-centring and for the scale.
