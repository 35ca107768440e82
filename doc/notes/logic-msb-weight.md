# The top coarse bit can't be locked at its own codes

Bit 6 is measured between codes 63 and 64, and the sample DCO law of the logic bench runs there at about 478 MHz at 27 °C, below the lowest divider ratio of 5. The closed-loop measurement could not lock, and calibration ended in cal_fail. Where the count of the lower code gives a channel outside the divider's ratios, the step is now taken from two 2,048-cycle counts of both codes and r, which resolves about 0.05% of the period (about 0.5 LSB). The closed-loop measurement also needs the step over all lower bits to fit between fine code 56 and 0, which a bank with more than about 2% mismatch in its upper bits would break.
