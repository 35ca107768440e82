# Bracketed names in TDC decks

## Failure

`wrdata out.txt v(xtdc.n[20])` stopped with "bad v() syntax", and `wrdata resolve_$round.txt` wrote every bisection round into one file named `resolve_`.

## Cause

In control commands ngspice reads brackets as a vector index, and it takes `$round.txt` as a variable named `round.txt`, which does not exist.

## Fix

Line nodes are written as quoted names without `v()` (`"xtdc.n[20]"`). ngspice then puts the quotes into the header of the wrdata file, and `benches/tdc_fit.py` accepts a name with or without them. A variable inside a file name is written in braces (`resolve_{$round}.txt`).
