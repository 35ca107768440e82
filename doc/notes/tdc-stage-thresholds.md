# TDC stage thresholds

The tdc bench gives the model the transfer of one sampled TDC as the threshold delay of every stage, the stop delay after the start edge (both at the TDC ports) at which that stage's flop starts to read one. `benches/tdc_thresholds.sp` holds one start edge. Its first transient samples only after the edge has left the line, so every stage crossing is timed before any flop fires and loads the line, and the read must be full. Two more reads on the same edge, at about 1.40 and 0.94 ns, place the thresholds against the crossings: a code c at delay D puts the thresholds of stages c − 1 and c on either side of D. The bench fails when the reads disagree with the crossings.

## Results

Schematic with the wire estimate of the line, tt, 1.8 V, 27 °C. The typical line comes from the deck and the analysis that the tdc bench runs. The five samples are the tdc bench's own figures from `signoff sim signoff/ensclk.toml tdc --samples 5`, which draws the kit's mismatch models (section tt_mm) with seeds 1 to 5.

| Line | Step over 80 stages | First threshold | Span | Worst DNL | Worst INL | CPU time of the deck |
|---|---|---|---|---|---|---|
| typical | 28.11 ps | −166.9 ps | 2.249 ns | 0.102 LSB | 0.055 LSB | 80 s |
| seed 1 | 28.06 ps | −168.6 ps | 2.246 ns | 0.123 LSB | 0.108 LSB | 98 s |
| seed 2 | 28.17 ps | −165.9 ps | 2.254 ns | 0.112 LSB | 0.096 LSB | 90 s |
| seed 3 | 28.09 ps | −153.6 ps | 2.247 ns | 0.113 LSB | 0.110 LSB | 97 s |
| seed 4 | 28.14 ps | −171.1 ps | 2.250 ns | 0.114 LSB | 0.080 LSB | 99 s |
| seed 5 | 28.12 ps | −173.6 ps | 2.250 ns | 0.111 LSB | 0.106 LSB | 87 s |

Even and odd stages alternate between 25.5 and 30.8 ps, because the rising front passes the pfet-driven and nfet-driven edges in turn. That gives a DNL of 0.10 LSB without any mismatch, and mismatch adds little to it.

## Thresholds before the start edge

The first threshold lies about 167 ps before the start edge. The stop edge has to pass the pulse generator's NAND and the clock driver before the flops sample, which takes longer than the start edge needs to pass the first stages. The lean fit shows the same as its offset (−176.7 ps at tt). A model of the sampled line must therefore accept negative threshold delays.

## Thresholds read by the flops

One constant from crossing to threshold hides any difference between the flops that read even and odd stages, and that difference once made every odd code a few ps wide (see the note on the odd codes). The bench now bisects the stop edge onto the thresholds of codes 65 and 66 with `benches/tdc_bisect.sp` (note on the TDC threshold bisection), takes those thresholds from the reads, and gives every other stage the constant of its own parity. DNL and INL are taken on those thresholds.
