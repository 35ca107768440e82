# Mismatch samples of the DCO bench

## Design

The mismatch row of the band overlap runs the dco bench once for each sample. Sign-off gives each sample a header with `MC_MM_SWITCH=1` and `.option seed=N`, where N is the sample number. The bench sets no seed of its own and runs every code of a sample in one ngspice process, so all 256 band edges of a sample share one draw.

## Check that the seed reaches the devices

A deck with one device of each kind in the DCO was run on the headers of samples 1 and 2 at tt, 27 °C, and on the nominal header at the same temperature. The seed moves every device, and sample 1 run twice gives the same figures.

| Device | Nominal | Sample 1 | Sample 2 |
|---|---|---|---|
| nfet_01v8_lvt W 8.5 L 0.3 nf 2, Vgs 0.6 V, Vds 0.9 V | 30.07 µA | 33.41 µA | 33.43 µA |
| pfet_01v8 W 0.42 L 0.48 (fine unit), Vgs −0.9 V, Vds −1.8 V | 204.4 nA | 150.3 nA | 168.0 nA |
| cap_mim_m3_1 W 3.71 L 3.71 (coarse unit) | 29.80 fF | 29.84 fF | 29.79 fF |

## Caveat

With `MC_MM_SWITCH=1` the large lvt nfet of the ring carries about 11% more current than at the nominal tt corner in both samples, while the two samples differ by only 0.07%. The kit's mismatch models move the mean of that device as well as its spread, so the samples run the ring somewhat faster than the nominal tt corner. Read the mismatch row for the spread of the band overlap between samples, not for its shift from tt.
