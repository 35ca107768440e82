# An integer part outside the divider's range was taken

The divider runs at ratios 5 to 11 and serves integer parts 5 to 10, but a write of 4 or 11 to the integer part of FCW was taken as it stood. div_mod then left the divider's ratios (4 and 5, or 11 and 12) with no error, and in automatic mode the sequencer solved the law for a channel outside 0.5 to 1.1 GHz.

FCW now refuses such a write. The register keeps its channel, the loop stays on it, and STATUS bit 10 is set until the next write to FCW that is taken. The RTL testbench tb_channel_word writes 4 and 11 and checks the flag, the channel read back and 40 cycles of div_mod, and it failed all six of those checks before the change. The model refuses the same writes, and the logic bench writes 4 and 11 both in manual mode and while locked on 1.0 GHz (cases channel_word_integer and channel_word_refused, `signoff sim signoff/ensclk.toml logic --corner tt`, RTL against the bit-true model).
