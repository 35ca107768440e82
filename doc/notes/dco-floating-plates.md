# Floating coarse plates

## Symptom

A coarse switch that opened left its MIM plate floating, and after a carry the ring kept drifting for longer than a microsecond. The dco bench's carry case ran on the schematic of c826072 at tt, with its settled step read 1 µs after the change in place of 60 ns. It changes coarse 31, fine 64 to coarse 32, fine 0 and coarse 63, fine 64 to coarse 64, fine 0, once with the switch opening in the middle of the high half of n2 and once in the middle of its low half. Each step is given as a band step, in fine LSB of the settled law (689 to 700 fs at −40 °C, 1060 to 1073 fs at 125 °C).

| Temperature | Carry | Half of n2 | Band step at 20 ns | Band step at 1 µs | Difference |
|---|---|---|---|---|---|
| −40 °C | 31 to 32 | high | 26.35 | 25.85 | +0.50 |
| −40 °C | 31 to 32 | low | 26.47 | 25.67 | +0.80 |
| −40 °C | 63 to 64 | high | 28.88 | 28.00 | +0.88 |
| −40 °C | 63 to 64 | low | 28.93 | 27.66 | +1.28 |
| 125 °C | 31 to 32 | high | 20.95 | 20.09 | +0.86 |
| 125 °C | 31 to 32 | low | 20.73 | 19.97 | +0.76 |
| 125 °C | 63 to 64 | high | 22.97 | 21.62 | +1.35 |
| 125 °C | 63 to 64 | low | 22.44 | 21.15 | +1.29 |

The ring had not settled at 1 µs. At 125 °C the major carry's period still moved by 0.3 LSB between 600 ns and 1 µs. Both halves of n2 show the drift, since a change in the high half of n2 pumps the plates on n2 and one in its low half pumps those of bits 2 to 5 on n1 and n3.

## Cause

While a bit is on, its plate is at ground and its capacitor holds the ring node's level. When the bit opens with its node high, the capacitor holds the full rail, so the node's next fall pulls the plate about a rail below ground. The drain junction of the switch clamps it near −0.6 V, and from there only the junction's own current moves it back, which shrinks as the plate rises. Until the plate has climbed back to the level at which its capacitor holds no charge, the junction conducts on every low swing and loads the ring. A plate that opens with its node low holds no charge, follows its node from 0 to 1.8 V and does not drift.

## Fix

While a bit is off, each of its plates is tied to its own ring node. A minimum nfet at the node, gated by the inverted bit from a minimum inverter on the DCO rail, conducts in the low half of the node, and on the nets of one and two units a kit xhigh_po resistor lies between the nfet and the plate. A tied plate holds no charge on its capacitor, so it rests at its node's mean, which is mid-rail, and it follows the node between the rails. The tie carries only the few tens of mV that the plate's own parasitic divides off the swing, so it dissipates almost nothing and needs no mid-rail source. While the bit is on, the nfet is off and its plate is grounded, so the ties take no static current at all.

| Plate nets | Units | Resistor | Tie nfets (0.42/0.15 µm) |
|---|---|---|---|
| cl0 (bit 0, n2) | 1 | 53 kΩ (7.15 µm) | 1 |
| cl1 (bit 1, n2) | 2 | 25 kΩ (3.45 µm) | 1 |
| ch1_2 to ch3_2 | 1 each | 40 kΩ (5.45 µm) | 1 |
| ch1_3 to ch3_3 | 2 each | 19 kΩ (2.6 µm) | 1 |
| ch1_4 to ch3_4 | 4 each | none | 1 |
| ch1_5 to ch3_5 | 8 each | none | 2 |
| ch1_6 to ch3_6 | 16 each | none | 4 |

The resistors were sized for a time constant of about 2.5 ns with a tie that conducts in half of each period. From four units up the nfets alone tie the plate within a few ns. With resistors on those nets too, the band sweep at tt, −40 °C took 160 s of CPU time against 118 s without them and 95 s on the schematic of c826072, because the kit's xhigh_po model is slow to solve.

A shared mid-rail bias was simulated first, at tt and −40 °C. It was a divider of two xhigh_po resistors drawing 3 µA, with each off plate tied to its middle node through a resistor sized for 3.5 ns and an nfet held by the inverted bit. A major carry needs about 0.5 pC to lift its plates, which pulled the middle node down, and the node recovered only with the divider's own time constant, so the band step read at 20 ns was 1.17 LSB off the step at 100 ns. The resistors to the middle node also carry the plate's whole swing, which sped the ring up by 5% at coarse 21, fine 32 and cut the swing of n1 from 1.69 to 1.57 V. Holding the middle node through a major carry would take a divider of about 0.3 mA by estimate.

The dco bench, the DCO fit and the model bench's kicked ring decks now start every transient from power-up. All rails and code levels ramp from 0 V over 1 ns, with no `.ic` and no `uic`, and the first code is measured 5 ns later. Every node then starts at 0 V, and each open plate comes up with no charge on its capacitor, which is the level its tie holds. Two runs of 60 ns at coarse 0 and at coarse 63, fine 64 (tt, −40 °C) showed no trend in their period from 2 ns after the ramp on, and their means over 4 ns spread by 0.03 and 0.14 ps.

## Results

The dco bench (`signoff sim signoff/ensclk.toml dco --corner X --samples 0`, schematic) reads the settled step 60 ns after the change. The settling time is taken at the middle of the first window of eight periods from which every later window's mean period stays within 0.1 LSB of the settled one. The same bench ran on the schematic of c826072 for the figures before the fix.

| Corner | Largest difference before, −40 and 125 °C | Settling time before | Largest difference after, −40 and 125 °C | Settling time after | Band step 31 to 32 after, −40 and 125 °C |
|---|---|---|---|---|---|
| tt | 0.185 and 0.146 LSB | 17.7 to 40.5 ns | 0.037 and 0.021 LSB | 5.4 to 12.5 ns | 31.2 and 24.7 LSB |
| ss | 0.130 and 0.500 LSB | 9.4 to 33.5 ns | 0.021 and 0.051 LSB | 8.1 to 16.9 ns | 38.6 and 30.0 LSB |
| ff | 0.230 and 0.194 LSB | 30.4 to 40.3 ns | 0.008 and 0.009 LSB | 4.0 to 9.4 ns | 25.2 and 20.3 LSB |

Before the fix the 60 ns reading was itself no settled step, so these differences understate the drift of 0.5 to 1.35 LSB against 1 µs, and tt would have met the row. The bench therefore fails a carry whose step is still moving 25 ns after the change. Every run before the fix fails that test, with steps still moving 25.4 to 32.6 ns after the change in the first case each run reached, and every run after the fix passes it. The five mismatch samples at tt gave 0.004 to 0.045 LSB.

The ties add a node capacitance of their own to each plate net while its bit is off, which does not scale with the bit's weight. The top band therefore lost about 6%, and the carries grew by 4 to 5 LSB, so the least overlap moved from plain steps of bit 0 to the carries, 15 to 16 at five of the six ends.

| Figure | tt, −40 and 125 °C | ss, −40 and 125 °C | ff, −40 and 125 °C |
|---|---|---|---|
| Highest frequency, before | 2.231 and 1.707 GHz | 1.757 and 1.385 GHz | 2.732 and 2.058 GHz |
| Highest frequency, after | 2.098 and 1.609 GHz | 1.649 and 1.303 GHz | 2.576 and 1.943 GHz |
| Lowest frequency, before | 0.340 and 0.273 GHz | 0.238 and 0.199 GHz | 0.471 and 0.369 GHz |
| Lowest frequency, after | 0.339 and 0.272 GHz | 0.238 and 0.198 GHz | 0.469 and 0.368 GHz |
| Least overlap, before | 50.1 and 60.6% | 33.8 and 51.6% | 60.7 and 66.7% |
| Least overlap, after | 47.7 and 57.0% | 36.1 and 47.9% | 56.1 and 63.9% |

The figures before the fix come from the same bench on the schematic of c826072. The bench of c826072, which started every transient with all nodes at 0 V (`uic`) and drove the codes from the logic rail, gave 37.5% in place of 33.8% at ss and −40 °C on that schematic, so the untied bank's band edges depended on how the ring was started. Every DCO row stays met after the fix, and the five mismatch samples at tt overlap by 50.5 to 52.3% (at least 30%). The highest frequency at ss and 125 °C, 1.303 GHz, now lies only just above the 1.3 GHz that the schematic keeps as room for the drawn DCO.

The DCO fit (`benches/dco_fit.py tune`, tt, 27 °C, with the loop's load of outbuf, divider and retimer) drew 3.140 mW at 989.8 MHz (coarse 24, fine 44) before the fix and 3.138 mW at 990.3 MHz (coarse 23, fine 34) after it, so the ties cost no power at 990 MHz.

The model bench's kicked ring decks, started from power-up at the same codes (`oscillator_noise` of `benches/noise.py`, tt, 27 °C), gave a free-running phase noise of −103.47 dBc/Hz at 1 MHz before the fix and −103.49 dBc/Hz after it, with edge fits within 1.7 fs, so the ties cost the ring no measurable Q. Their kicked deck took 120 s of CPU time against 84 s before, and the dco bench took 2.6 to 3.3 CPU-minutes a corner and temperature end against 1.4 to 2.0, of which 0.4 to 0.8 go to the carry case (machine shared with a CI run).

## After the first clean-clone CI run with the ties

The clean-clone CI run of 3354423 (the ties, the drivers on the DCO rail and every loop deck started from power-up) met every loop row at tt, ss and ff, with step agreements of 2.81%, 5.00% and 1.89% and ten-cycle starts of 81.2, 95.8 and 66.9 ps. It failed on the model bench at ff, which stopped with "no lock on 598.44 MHz within 1000 cycles (state 7)" while it set the held taps of the spur sweep. The law fitted on the tied DCO solves that channel 8.5 fine LSB from the plant's, and the acquisition's band steps restarted the divider each time, so the loop stepped between coarse 95 and 96. A band step now keeps the divider counting (note on a band step that restarted the divider).

At ff the step run also started at +715 ps (+33 codes, saturated for five cycles) where it was aimed at −243 ps. The divider's first count after power-up came out 8 DCO periods long on that run's fine code, because the co-simulated logic drove the divider's word at the full supply while the rails still ramped. The note on the model agreement of the transistor run gives the cause and the fix.
