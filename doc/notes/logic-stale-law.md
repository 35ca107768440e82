# A large temperature step left the loop in acquisition

A 33 °C step of the ring at once (model run at 530 MHz, 27 to 60 °C) moves k by about 4%, which is more than the fine range of the band that the law picks. The loop lost lock, the channel change solved the same stale law again, and the loop stayed in acquisition with the fine code at its end. The sequencer now runs the cold start again after 4,000 cycles in acquisition without lock, and the loop locks again about 25,000 cycles after the step. A ramp at the specification's rate keeps the law current through r and σ, so it never comes near this limit.
