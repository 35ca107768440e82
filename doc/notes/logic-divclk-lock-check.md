# The count check dropped lock at every window

The first loss-of-lock count compared the divclk edges of a 256-cycle window with 256 (N + F). In lock the divider runs at the channel's own ratio, so divclk gives one edge per reference cycle and the check failed at the end of every window (model run at 990.1 MHz). The check now counts divclk edges against reference cycles over 1,024 cycles and drops lock when they differ by more than one, which is a frequency error of about 1,000 ppm or a slipped cycle.
