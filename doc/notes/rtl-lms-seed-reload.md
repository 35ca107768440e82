# LMS seeds loaded one write late

## Failure

In tb_decode, the first code after the LMS register was written with g = 0 gave e = 776 instead of 256. The taps still held the previous seed (g = 40.0), so the cancellation term of that seed was added.

## Cause

The tap registers loaded the seed registers on the same rising edge that wrote them, so they took the old seed.

## Fix

A write to the LMS register now sets a one-cycle reload flag, and the taps load from the seed registers on the following edge. The check `decode_lms_seed_load` reads g and d back after a seed write. If you write a seed and start training, allow that one cycle before you rely on the new value.
