# TDC fit load time

## Failure

The first lean fit took 124 s at tt, over the 2 minutes that the loop bench allows it. Of that, 73 s went into reading the deck before the first time point.

## Cause

Each kit transistor is a subcircuit that carries its own binned model cards with expressions, so ngspice expands some 60 model cards for every instance. With about 1,500 instances this costs 55 to 65 s of "Subckt and Param expansion" plus 16 s of parsing, whatever the simulated time.

## Fix

`benches/tdc_fit.py` starts ngspice with `-D skywaterpdk`, which cuts the expansion of the same deck from 65 s to 25 s. The fit also samples one start edge twice, restarting the transient with `alter` instead of loading a second deck. A fit now takes 92 to 98 s at tt. Any deck that holds the TDC gains the same by that flag.
