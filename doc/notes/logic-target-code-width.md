# The TDC target code lost its top bit

The TARGET register holds the lock code q0 in 8 bits and reads it back whole, but ensclk_ctrl passed only its low 7 bits to the decode, since 7 bits count the 80 stages. A q0 of 128 or more therefore acted as q0 − 128 in the RTL, while the model used all 8 bits. The logic bench's register read-back case writes 0xA5 (q0 = 165) in manual mode and found the fine code at 57 in the RTL against 64 in the model, 37 mismatched cycles in all (`signoff sim signoff/ensclk.toml logic --corner tt`, RTL against the bit-true model).

The decode now takes the whole 8-bit field, so the code that you read back is the one that the loop uses, and the case passes with no mismatch.
