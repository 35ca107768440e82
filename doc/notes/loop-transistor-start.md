# Start of the ten-cycle transistor run

## Failure

The ten-cycle transistor run of the first loop started 162 to 195 ps from lock, outside the lock window, and a start near 40 to 55 ps would show no correction at all. In the first run of the reworked bench at tt it started at 31.9 ps against its own lock point, below the 49.2 ps under which its first correction rounds to no move, and drifted to −80 ps over its ten cycles.

## Cause

The fine code moves only once (P + I) e reaches half an LSB, and the TDC adds up to half a step. With kp 0.375 and ki 0.0083 at tt that floor is 0.5 / 0.383 + 0.5 = 1.8 steps, about 51 ps. A run must therefore start well above it.

The reworked bench first aimed the run and preset its d with the duty error of the settling loop (−96 ps). The transistor loop's falling-edge path differs (−39 ps), because the retimer sees the ring's own edges rather than the behavioural DCO's ramps. The aim was off by that difference on the falling-edge cycles, and the wrong d pulled the settled phase away.

## Fix

The transistor probe (open loop, TDC replaced by its input load) now runs seven cycles after the closing edge, so that it holds cycles of both retimer paths. Its duty error presets the run's d and corrects its aim, and its ring frequency checks the fine preset. The run is aimed at 80 ps against the lock point of the settling loop's detector probe, and measured against its own lock point, placed with its own codes on the probe's slope. The bench prints the floor and fails a run whose start lies outside 60 to 100 ps or below the floor.

At tt the run then started at 75.7 ps (floor 50.7 ps), every one of its ten cycles stayed inside 100 ps (down to −46.3 ps), the divider gave the commanded count in all ten, and the first correction lowered the fine code by two LSB against the late start.

At ff it started at 66.6 ps (floor 35.2 ps) and held all ten cycles inside 100 ps. At ss the floor is 79.4 ps (TDC step 38.5 ps in the loop), so the run is aimed at 89 ps, halfway between the floor and the top of the window. It started at 104.6 ps and three of its first cycles lay above 100 ps. The transistor loop's own lock point lay 35 ps before the settling loop's (8 ps at tt), and the aim cannot know that offset, because the transistor probe runs without its TDC to stay affordable. With a window only 21 ps wide above the floor, lock_transistor_start and lock_transistor_held stay open at ss. A transistor probe with its TDC would give the offset for about 8 CPU-minutes more, beyond the bench's 45.

## Start at ss after the TDC's output buffers

In the clean-clone CI run of 407e9a7 the ten-cycle run at ss started at 101.1 ps against its aim of 88.6 ps and held 9 of its 10 cycles. The aim was taken against the step run's lock point, which the bench places from the step run's codes within 12 of 66. Those are few, because the step run starts 13 codes early, and they put the lock point 12.7 ps after the ten-cycle run's own (2203.5 against 2190.8 ps). The aim now takes the lock point from every unsaturated code of the step run's ten cycles, which puts it at 2198.4 ps on the same run, and it stays 20 ps below the window's end, so it is 80 ps at every corner. A replay of the aim on that run's waveforms (`benches.loop.run_figures` and `loop_measure.lock_point` on the saved step run) gives starts of about 77, 87 and 77 ps at tt, ss and ff, against floors of 57.6, 77.2 and 39.0 ps.

In the clean-clone CI run of 8137d04 the ten-cycle runs started at 80.9, 80.8 and 77.4 ps. In that of 8e197ca, whose step runs start where the edge fit predicts, they started at 72.8, 89.4 and 73.3 ps at tt, ss and ff. At ss the lock point from every code of the step run lay 13.2 ps after the ten-cycle run's own (2207.1 against 2193.9 ps), and the run held all ten cycles with 10.6 ps left below the window's end.
