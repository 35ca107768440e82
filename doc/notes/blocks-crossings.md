# Block crossings

The three corners of the specification pair slow devices with heat and fast devices with cold, each with its own supply and passive corner. Each block's shortest bench was also run once at four crossings that those corners leave out, on the schematics with junction areas and wire load estimates:

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow and cold | ss | 1.71 V | −40 °C | high |
| fast and hot at low supply | ff | 1.71 V | 125 °C | low |
| MIM high against fast devices | ff | 1.89 V | −40 °C | high |
| MIM low against slow devices | ss | 1.71 V | 125 °C | low |

The TDC and refbuf figures come from the lean fit (`python3 benches/tdc_fit.py HEADER NETLIST FOLDER`). The divider ran `benches/divider_toggle.sp` at 1.2 times the highest DCO frequency of the nearest corner at the same temperature (the top band of the DCO band-edge runs), and the retimer ran `benches/retimer_setup.sp` at that top-band frequency, both with `benches/divider_fit.py` and with ckr loaded by the TDC's own stop stage. For the fast and hot crossing the top band of ff at 125 °C and 1.89 V was used, which is higher than the DCO reaches at 1.71 V.

| Figure | Slow and cold | Fast and hot, 1.71 V | MIM high, ff | MIM low, ss | Plan target |
|---|---|---|---|---|---|
| TDC step | 36.54 ps | 26.68 ps | 23.67 ps | 34.72 ps | at most 30 ps at tt |
| TDC span of 80 stages | 2.923 ns | 2.135 ns | 1.894 ns | 2.778 ns | at least 1.5 ns |
| TDC flop settle after stop | 1007 ps | 328 ps | 459 ps | 541 ps | |
| refbuf delay, rising edge at start | 122.2 ps, 130.9 ps | 66.6 ps, 76.5 ps | 75.4 ps, 89.7 ps | 87.4 ps, 91.4 ps | |
| Divider toggle frequency | 2.07 GHz | 2.43 GHz | 3.22 GHz | 1.63 GHz | |
| Ratios 5 to 8, 10 and 11 | 8 fails | pass | pass | pass | every ratio |
| divclk delay from the DCO edge | 411.7 ps | 302.1 ps | 257.8 ps | 398.3 ps | |
| Retimer setup frequency | 1.724 GHz | 2.025 GHz | 2.684 GHz | 1.361 GHz | |
| Retimer setup margin | 105.9 ps | 176.9 ps | 91.6 ps | 291.6 ps | at least 100 ps at ss |
| CPU time of fit, toggle, setup | 52, 43, 110 s | 53, 47, 114 s | 65, 46, 127 s | 73, 55, 117 s | |

Every block but the divider kept working at every crossing. The TDC covers its span with room at both fast crossings, and its step is above 30 ps only where the devices are slow, as at the ss corner itself. The setup margin of the retimer at ff with MIM high is 91.6 ps at 2.684 GHz, the top band of ff at the typical MIM corner, and the plan states the 100 ps margin at ss only.

## Divider at ss, −40 °C

The divider missed its plan target at the slow and cold crossing for one ratio. At 2.07 GHz, 1.2 times the 1.724 GHz top band of ss at −40 °C, both cycles of ratio 8 counted 4, and the first edge after the restart came on the 7th input edge instead of the 4th. Ratio 5, which the band search uses at the top band, counted right, as did 6, 7, 10 and 11. A bisection of the toggle run (`--fmax 1.7e9 2.07e9 --fmax-steps 3`) gave:

| Input | Result |
|---|---|
| 1.700 GHz | every ratio passes, first edge on input edge 4 |
| 1.885 GHz | every ratio passes, first edge on input edge 5 |
| 1.931 GHz | every ratio passes, first edge on input edge 5 |
| 1.978 GHz | the first cycle after the changes 5 to 6 and 6 to 7 counts 5, first edge on input edge 6 |
| 2.070 GHz | both cycles of ratio 8 count 4, first edge on input edge 7 |

Two more runs recorded the division word inside the divider. At 1.978 GHz the deck changed mod 0.11 to 0.16 ns before a divclk edge, inside the capture window of ±0.5 ns, so the divider took the old word while the script read the new one. These two cycles fail on the deck's timing, and ratio 8 counted right in the same run. At 2.07 GHz the divider captured 1000 for both ratio 8 cycles, but modout1 still pulsed every 4 input periods: cell 1 did not see the long mod-out of cell 2 in time. That is a real speed limit of the range extension, between 1.98 and 2.07 GHz at this crossing, against 2.2 GHz at ss, 125 °C.

The loop uses ratio 8 only for channels up to about 0.9 GHz, and the band search runs at ratio 5, which passes. The restart release was also slower, by up to three input periods, which shifts the first edge after a channel change at 2 GHz but not at the channel frequencies. The divider is unchanged, and the crossing stands as an open item.
