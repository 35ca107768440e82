# Co-simulation image not found in a folder with capitals

## Failure

A clean-clone run of the loop bench from a folder named with a capital letter ran every probe without its logic. ngspice printed that it could not open the Icarus image under the lowercased folder name, warned that the co-simulator had no inputs or outputs, and went on, so the bench stopped later on a missing launch log.

## Cause

ngspice lowercases the strings of a model card, and the d_cosim card named its Icarus image by an absolute path. The runner did not count either message as a failure.

## Fix

Each deck now includes a copy of the co-simulation subcircuit that names the image relative to the deck's own folder, and the bench fails if that relative path has a capital. The runner fails a run whose log says that an input file could not be opened or that the co-simulator's ports do not match.
