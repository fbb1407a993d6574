# False operating point in the output impedance sweep

**Block.** `txdata` bench.

**Seen.** A DC sweep for the output impedance landed on a false operating point in the high state (pad at 3.1 V, 140 to 520 ohm).

**Cause.** The DC sweep with the trace's inductors and the source follower's weak high state has more than one solution.

**Fix.** The output impedance is taken from a 200 uA current pulse in the transient, read before, during and after, so that the line's slow settling cancels.
