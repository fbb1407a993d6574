# Lossless T line stand-in stalls

**Block.** `txdata` bench before the trace existed.

**Seen.** With an ideal T line as the channel, the time step collapsed at about 9 to 11 ns.

**Cause.** The lossless line's breakpoints against the driver's fast edges.

**Fix.** The bench uses the project's RLGC trace, which runs cleanly and in half the time.
