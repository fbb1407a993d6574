# Whole lane ten times slower than planned

**Block.** `lane` bench.

**Seen.** A 1.5 ns piece of the lane took 136 s, 84 ms a time point, against the plan's one CPU second a bit. The operating point alone took 2,800 iterations.

**Cause.** About 2,100 BSIM-CMG devices, evaluated through OSDI at about 10 us each a Newton iteration, with three to six iterations a time point. The FIFO loads first had every terminal on one rail, which left singular internal nodes and doubled the iterations.

**Fix.** The lane starts from zero with uic, the FIFO load is an inverter, the largest step is 2 ps and the run holds 20 words (136 compared bits). The interpolator curve runs eight codes in each clock lane run. A 9 ns lane takes about 8 CPU minutes.

**Later.** The lane runs at a 4 ps largest step on KLU. On the tt lane bench of 187d688 with the same codes (data code 60, 0 errors in 136 bits), the 3 ps and 4 ps steps gave eyes of 124.0 and 124.5 mV and 0.831 and 0.834 UI, energies of 0.3187 and 0.3190 pJ/bit, and height and width agreement of 2.0 and 1.7 % and 0.5 and 0.9 %. The transistor bench took 20.8 and 17.7 CPU minutes, nearly all of it the lane's transient, since the block runs came from the shared runs of the model bench. Only tt was run at both steps.
