# TDC line step with the lvt pfet

## Failure

The first delay line used nfet_01v8_lvt and pfet_01v8_lvt in every stage (W 0.6/1.2 µm). Its mean step was 54 ps at tt, against the 30 ps that the loop needs.

## Cause

The kit's lvt pfet cannot be shorter than 0.35 µm. At that length it gives much less current per unit of gate capacitance than pfet_01v8 at 0.15 µm, so the rising stages set the step and widening them barely helps. A sweep of 24-stage chains, each node loaded with two flop inputs and 1 fF of wire, gave these mean steps:

| nfet / pfet W (µm) | pfet | tt | ff |
|---|---|---|---|
| 2 / 4 | pfet_01v8_lvt, L 0.35 | 40.3 ps | 29.8 ps |
| 3 / 6, two fingers | pfet_01v8_lvt, L 0.35 | 38.1 ps | 28.9 ps |
| 2 / 4 | pfet_01v8, L 0.15 | 27.8 ps | 21.1 ps |
| 2 / 5, two fingers | pfet_01v8, L 0.15 | 26.9 ps | 21.8 ps |

## Fix

The line keeps nfet_01v8_lvt and uses pfet_01v8 at 0.15 µm, W 2/5 µm with two fingers each. That size has the smallest spread between tt and ff, which matters because the step must stay under 30 ps at tt while 80 steps still cover 1.5 ns at ff. Note that the line is therefore not lvt throughout. You can check the step and span at any corner with `python3 benches/tdc_fit.py HEADER NETLIST FOLDER`.
