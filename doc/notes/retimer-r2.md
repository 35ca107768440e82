# Retimer and divider with launches from the reference

The logic launches div_mod and ret_sel on the falling edge of ref, and they reach the blocks 0.6 to 2.1 ns later. The divider captures mod on the rising edge of divclk and applies it to the cycle that ends with the next rising edge. The retimer captures sel on the same edge, while samplers A and B are both low, and uses it for the ckr edge made from that divclk edge. In lock a divclk edge falls within a few nanoseconds of a rising ref edge, so the launch window never meets a capture edge and the select of the mux never changes while a pulse passes through it.

## Run

The deck is `benches/retimer_r2.sp`, run with `benches/divider_fit.py`:

```
python3 benches/divider_fit.py retimer_r2 --header <corner header> --vdd 1.71 --fin 545e6 --late 2.0e-9 --dir <run folder>
```

It holds the divider and retimer schematics at 545 MHz (N = 5, fraction 0.45) for 20 divider cycles after a restart. The DCO net is driven by a pulse through sky130_fd_sc_hd__buf_2 (20 to 80% edges of 59 to 77 ps over the corners). The 100 MHz reference rises 0.2 ns after the DCO edge that would launch an ideal divider edge, so every divider edge leads ref by its residue, as in lock. mod and sel follow a first-order accumulator (mod alternates between 5 and 6, sel changes on 17 of 19 edges) and change `late` after each falling ref edge, each through its own buf_2. Before divider edge k the deck launches the word of the cycle that starts at edge k and the select of edge k itself, which is the order of ensclk_accumulator (ret_sel one reference cycle after the div_mod of the same residue). divclk carries a 9 fF wire estimate, and ckr carries the TDC's own stop stage and 35 fF of wire. The script checks every cycle against the accumulator: the word and sel at the divclk edge, the input edges counted, the DCO edge that ckr follows, and that every ckr pulse crosses 20% and 80% of the supply once each way and is one DCO period wide.

## Result

The runs in the table below were made with an earlier load on ckr, a 150 fF capacitor and 20 fF of wire. The runs with 2.0 ns launches at tt, ss and ff were repeated with the stop stage, again with 0 wrong cycles, and their delays are in the note on the ckr load.

Each run had 0 wrong cycles out of 20. Every ckr edge came from the intended sampler, there was no runt pulse, and every cycle counted its commanded ratio.

| Corner | Launch after falling ref | Closest launch to a divclk edge | ckr after rising DCO edge (sel low) | ckr after falling DCO edge (sel high) |
|---|---|---|---|---|
| ss, 1.71 V, 125 °C | 2.09 to 2.12 ns | 1.46 ns | 691.2 ps | 688.1 ps |
| ss, 1.71 V, 125 °C | 0.58 to 0.62 ns | 2.96 ns | 691.2 ps | 688.1 ps |
| ff, 1.89 V, −40 °C | 0.58 to 0.61 ns | 2.78 ns | 416.2 ps | 416.1 ps |
| ff, 1.89 V, −40 °C | 2.08 to 2.11 ns | 1.28 ns | 416.2 ps | 416.1 ps |
| tt, 1.8 V, 27 °C | 1.38 to 1.41 ns | 2.05 ns | 526.4 ps | 523.0 ps |
| ss, 1.71 V, −40 °C | 2.06 to 2.11 ns | 1.43 ns | 736.4 ps | 720.3 ps |
| ff, 1.71 V, 125 °C | 0.59 to 0.61 ns | 2.85 ns | 480.9 ps | 474.9 ps |

The ckr delay varied by less than 0.2 ps from cycle to cycle within a run. Each transient took 70 to 105 s of CPU time. The last three rows are the typical corner and the two crossings of supply and temperature.

The sequence checked in every run was:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Ratio | 5 | 5 | 6 | 5 | 6 | 5 | 6 | 5 | 6 | 5 | 5 | 6 | 5 | 6 | 5 | 6 | 5 | 6 | 5 | 6 |
| sel | 0 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 |
