# Far-end coupling 21 dB too weak

**Block.** `trace3`, channel bench.

**Seen.** With inductive coupling 0.30 over capacitive coupling 0.10, the usual choice for a lossless microstrip, far-end coupling at 4 GHz came out at -46 dB against -25 dB.

**Cause.** At 4 GHz the skin branches' internal inductance (8.95 ohm/mm) exceeds the external reactance (6.28 ohm/mm), and it has no mutual term, so the inductive coupling seen by the far end is much weaker than the external coefficient.

**Fix.** Capacitive coupling raised to 0.256, so that it sets the far-end level and sign. The bench gives -25.01 dB from each neighbour.
