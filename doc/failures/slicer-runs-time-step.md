# Slicer block runs stalled on a time step

**Block.** Trim DAC with the slicer, trim transfer block run of the model and lane benches.

**Seen.** In the whole sign-off run after the trim DAC's lower segment moved to stacks of eight, the trim transfer at code 63 at ff stopped with "Timestep too small" at 1.16 ps, trouble with node vdd, and the model and lane benches failed at ff. In the same run one offset search of the mismatch bench at tt (seed 9) stopped the same way at 61 ps, trouble with node clockin. The slicer bench's own runs passed.

**Cause.** Those time steps find no solution with gmin at 1e-8 alone. Both decks run with pivrel at 1e-9 and rshunt at 1e9, the second option set of the slicer block runs, and the first one with reltol at 1e-4 too.

**Fix.** The slicer block runs retry a deck whose time step stalls with the next option set, as they already did for a singular matrix, and the runner reports ngspice's fatal line before its exit code so that the retry can tell the two apart. The failed deck then decides low at both reads.

**Again at ff.** With each read level after a 50 mV preset (d282df2), the trim DAC's narrowing run `trim_0_stair2` at ff stalled at 1.1045 ns, trouble with node clockin, under all three option sets, and the model and lane benches failed at ff in the clean-clone run of 9ef1757. Run alone, the same deck stalled at the same instant with gmin at 1e-8, 1e-9 or 1e-10, with pivrel and rshunt, and with trtol at 1, and ran to its end with reltol at 1e-4, with abstol at 1e-13 or with gear integration. Gear moved two of its thirteen decisions near the threshold, and reltol at 1e-4 and abstol at 1e-13 gave the same decisions. A fourth option set, gmin at 1e-8 with abstol at 1e-13, a tighter current tolerance, now follows the other three, and `signoff sim signoff/maulinkmargin.toml model --corner ff` on it printed a deskew error of 9.727 ps and a timing margin of 0.6242 UI, as in the clean-clone run of ab0d434 (transistors and model).
