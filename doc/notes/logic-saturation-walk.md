# The saturation walk overshot after a restart

After a divider restart the first feedback edge of the 990.1 MHz channel reached the TDC about 2.5 ns early, in the falling-front region, so every code read −E_SAT. The first sequencer stepped the fine code one LSB a cycle for as long as the codes saturated. By the time the phase slid into the line the walk had built up 20 to 40 LSB of frequency error, and the loop swung from one saturation to the other without locking (model run, 10,000 cycles). The walk is now taken back in one step once an unsaturated code is read, so the loop resumes at the frequency that the law preset and the PI only removes the phase error. The channel changes of the logic bench then lock in 200 to 240 cycles.
