# Uniform blend units bowed each quadrant

**Block.** `pi`.

**Seen.** 4-code steps of 25, 20, 11 and 6 ps inside a quadrant.

**Cause.** Equal units blend a fast edge nonlinearly (review R14).

**Fix.** Weighted units (4 fins for units 0 to 3, 2 for the rest) and a code map in which the same units move first in every quadrant, 12.9 to 17.8 ps a 4-code step.
