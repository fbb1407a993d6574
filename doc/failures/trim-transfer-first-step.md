# Trim transfer stalled at code 63 at ff

**Block.** Trim DAC with the slicer, trim transfer block run of the model and lane benches.

**Seen.** In the whole sign-off run after the trim DAC's lower segment moved to stacks of eight, the trim transfer at code 63 at ff stopped with "Timestep too small" at 1.16 ps, trouble with node vdd, and the model and lane benches failed at ff. The slicer bench's own runs at ff passed.

**Cause.** The first time step of that deck finds no solution with gmin at 1e-8 alone. The same deck runs with pivrel at 1e-9 and rshunt at 1e9, the second option set of the slicer block runs, and with reltol at 1e-4.

**Fix.** The slicer block runs retry a deck whose first time step stalls with the next option set, as they already did for a singular matrix, and the runner reports ngspice's fatal line before its exit code so that the retry can tell the two apart. The failed deck then decides low at both reads.
