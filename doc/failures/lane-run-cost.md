# Whole lane ten times slower than planned

**Block.** `lane` bench.

**Seen.** A 1.5 ns piece of the lane took 136 s, 84 ms a time point, against the plan's one CPU second a bit. The operating point alone took 2,800 iterations.

**Cause.** About 2,100 BSIM-CMG devices, evaluated through OSDI at about 10 us each a Newton iteration, with three to six iterations a time point. The FIFO loads first had every terminal on one rail, which left singular internal nodes and doubled the iterations.

**Fix.** The lane starts from zero with uic, the FIFO load is an inverter, the largest step is 2 ps and the run holds 20 words (136 compared bits). The interpolator curve runs eight codes in each clock lane run. A 9 ns lane takes about 8 CPU minutes.
