# q tap settled too slowly for the pi bench

**Block.** `quad`, pi bench.

**Seen.** With 1.2 ns of settling, codes from 7 up carried 1 to 2 ps of error.

**Cause.** The q tap's coupling follows the low-pass output's mean with a time constant near 420 ps.

**Fix.** 2.5 ns of settling before the measured periods.
