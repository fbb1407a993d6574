# Interpolator select tristates too small

**Block.** `pi`.

**Seen.** With 2 fins line a swung only 0.08 to 0.47 V and ck stopped at mid codes.

**Cause.** Too little drive against the blend units.

**Fix.** 6 and 8 fins with 20 fF on each line.
