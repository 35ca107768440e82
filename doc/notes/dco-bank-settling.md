# Settling of the coarse bank after a band switch

## Symptom

The first band-edge sweep ran every code in one transient, changed the code through the kit buffers and measured one period 0.2 ns after each change. Band 4 came out 1907.3 MHz at fine 0 (tt, −40 °C), while a fresh run of that code alone in `benches/dco_fit.py` gave 1881.7 MHz, so the pair of bands 4 and 5 seemed to overlap by only 40%.

## Cause

A coarse switch that opens leaves its MIM plate floating at ground. Each time the ring node falls, the plate is pulled below ground, the drain junction and the switch itself conduct, and the plate climbs to its own level over a few periods. Until then the open unit loads the ring less than it will later, and the ring runs fast. A switch that closes grounds its plate within about 20 ps and needs no such time. These periods were measured after a code change at tt, −40 °C, with the first coarse sizes and the whole loop load:

| Change | Period holding the change | Next | Third | Fourth | Settled |
|---|---|---|---|---|---|
| coarse 3, fine 64 to coarse 4, fine 0 | 1775 MHz | 1950 MHz | 1881.2 MHz | 1880.9 MHz | 1881.0 MHz |
| coarse 31, fine 64 to coarse 32, fine 0 | 1116.7 MHz | 894.5 MHz | 887.3 MHz | 886.9 MHz | 886.4 MHz |
| coarse 63, fine 64 to coarse 64, fine 0 | 775.4 MHz | 552.0 MHz | 544.6 MHz | 544.2 MHz | 543.8 MHz |
| coarse 4, fine 0 to coarse 4, fine 64 | 1746.6 MHz | 1747.8 MHz | 1747.6 MHz | 1747.8 MHz | 1747.7 MHz |

## Fix

The bench waits 0.25 ns after each change, then drops one period after a change of the fine code or a change that only closes coarse switches, and three periods after a change that opens one. A fresh transient starts every coarse plate at ground too, so its first code runs five periods before it is measured.

The periods above show only the first few nanoseconds. A carry that opens many bits on the schematic of that time kept drifting far longer: the dco bench's carry case on the schematic of c826072, with its settled step read 1 µs after the change, put the band step 20 ns after carries 31 to 32 and 63 to 64 at 0.5 to 1.35 fine LSB from the step at 1 µs, at tt and both temperature ends, and the ring was still moving at 1 µs. The drift therefore did not end within three periods or within the first reference cycle, as the loop bench's notes say. Since every off plate is tied to its own ring node, the step settles within 0.1 LSB in 4 to 17 ns at tt, ss and ff (the note on the floating coarse plates).
