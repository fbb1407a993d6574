# Slicer block runs stalled on a time step

**Block.** Trim DAC with the slicer, trim transfer block run of the model and lane benches.

**Seen.** In the whole sign-off run after the trim DAC's lower segment moved to stacks of eight, the trim transfer at code 63 at ff stopped with "Timestep too small" at 1.16 ps, trouble with node vdd, and the model and lane benches failed at ff. In the same run one offset search of the mismatch bench at tt (seed 9) stopped the same way at 61 ps, trouble with node clockin. The slicer bench's own runs passed.

**Cause.** Those time steps find no solution with gmin at 1e-8 alone. Both decks run with pivrel at 1e-9 and rshunt at 1e9, the second option set of the slicer block runs, and the first one with reltol at 1e-4 too.

**Fix.** The slicer block runs retry a deck whose time step stalls with the next option set, as they already did for a singular matrix, and the runner reports ngspice's fatal line before its exit code so that the retry can tell the two apart. The failed deck then decides low at both reads.
