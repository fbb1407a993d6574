# Passive low-pass loaded by the RC-CR

**Block.** `quad`.

**Seen.** About +-9 ps of quadrature error, the limiter delays following the RC-CR amplitude split (1.44 at ss, 0.64 at ff).

**Cause.** The passive second pole was loaded by the RC-CR and left taps of only 25 mV peak to peak.

**Fix.** A buffered second pole and a 20-fin clkrx bring the taps to 140 mV at tt. ss still shows 8.9 ps.
