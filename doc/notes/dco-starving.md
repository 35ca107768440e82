# DCO starving devices

## Symptom

Each ring stage was given a header pfet and a footer nfet, gates tied to the rails and four times the width of the stage. With wire loads the schematic reached only 1.22 GHz at ss, 125 °C, code 0 (W 7/12) and 1.27 GHz with W 8/14, short of the 1.3 GHz target, while drawing 2.5 mW at tt.

## Cause

The series devices cost about 14% of the speed. Widening the stages to win it back adds gate and drain capacitance to the ring nodes, so the frequency rises far more slowly than the power.

## Fix

The ring runs from the rails with no starving device. The nfets keep twice the minimum length (0.3 µm) against flicker noise, and the pfets use the lvt minimum of 0.35 µm. The schematic reaches 1.36 GHz at ss, 125 °C and draws 3.0 mW at 990 MHz at tt. Note that this departs from the lightly starved ring of the plan. If the drawn ring has speed to spare, a light footer can be added back and its effect on f_high checked with `benches/dco_fit.py bands`.
