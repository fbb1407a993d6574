# No operating point for self-biased chains

**Block.** `quad`, `pi`, pi bench.

**Seen.** Newton failed with 'timestep too small', nodesets failed once slicers and dividers were added, and a supply ramp took 2 ns.

**Cause.** Every self-biased chain idles at its trip point.

**Fix.** .ic on the first limiter stages and on the interpolator's output stage. The lane starts from zero with uic instead, which also saves an operating point of thousands of iterations.
