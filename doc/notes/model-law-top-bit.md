# DCO law of the model at the top coarse bit

## Symptom

The model bench's law at tt put the weight of coarse bit 6 about 50 fine units below bits 0 to 5 together (1717.2 against 1769.4 at −40 °C), and 39 to 65 units below at every corner. The plant of the model therefore ran faster on code 64 than on code 63. The controller's closed-loop weight measurement saw the step between those codes with the wrong sign (divclk counts of 1955 at code 63 against 1999 at code 64) and clamped the weight, and the heating ramp on 500 MHz dropped lock at that switch. This was taken for a fault of the ring and listed as its own open row.

## Cause

The ring is monotonic there. The dco bench's sweep of every band edge (schematic, tt, −40 °C, clean-clone CI run) gives 0.5945 to 0.6112 GHz on code 63 and 0.5877 to 0.6038 GHz on code 64, a step of 19.8 ps against 20.1 ps between codes 62 and 63. The fault was in the fit. Bit 6 appeared in only one fitted code (96), far from its switch, and a law with one curvature term can't follow the ring from 2.1 GHz down to 0.35 GHz. The fit put the whole misfit into the weight of bit 6. Against the sweep, the law missed by −2.9% to +1.0% over codes 8 to 100 and by 3% at codes 64 to 80.

## Fix

The period law now has a cubic term, period = k u (1 + a u + b u²), and the fit takes codes 63 and 64 at mid fine range as well (13 codes at each temperature end, about 25 s more ngspice time at tt). Bit 6 now comes out 18 to 24 fine units above the lower bits together at tt (about one weight of bit 0, as a binary bank should), and the law meets the sweep within ±0.3% from code 18 to 100 and within 0.6% from code 8 to 112. The steps between adjacent codes agree with the sweep to −11% to +16%. Checked with `model.plant.fit_law_point` on the sweep's band edges at tt, ss and ff and both temperature ends, and with the model bench at tt (model, fitted to the schematics). The tests `test_law_fit_recovers_the_cubic_term_and_the_top_bit` and `test_one_term_fit_of_a_bent_ring_steps_back_at_the_top_bit` hold the fit to a bent law of known terms.

With the law corrected, the relock sweep at tt fell from 3.66 to 2.36 µs in the scenario, and the ramp no longer drops lock at codes 63 and 64. The own row on the ring's top bit is withdrawn.
