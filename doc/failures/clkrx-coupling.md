# Clock receiver coupling left at 40 fF

**Block.** `clkrx`, input coupling (review L12), seen on the `pi` bench and the `blk_clkrx` deck.

**Seen.** The review asked for about 150 fF in place of 40 fF, whose high-pass corner lies near 4 GHz. Three sizes were tried, and each moved the quadrature more than it gained. With 150 fF the receiver's third harmonic at ff fell from 10.8 to 14.2 dB below the fundamental, but the quad block deck's spacing at ff spread to 48 and 76 ps. With the phase-averaged quadrature, 150 fF gave spacing errors of 3.29, 4.77 and 4.51 ps at tt, ss and ff against 1.49, 6.51 and 0.75 ps with 40 fF (both as recorded in review row L12). The third attempt, 100 fF, is given in the following table beside 40 fF (pi benches on the branch work-l12 at 054224f, and the sign-off run of c47e8a2, transistors).

| figure | 40 fF, tt | 40 fF, ss | 40 fF, ff | 100 fF, tt | 100 fF, ss | 100 fF, ff |
|---|---|---|---|---|---|---|
| interpolator INL, ps | 3.87 | 5.53 | 6.49 | 3.75 | 5.02 | 8.26 |
| quadrature spacing error, ps | 1.49 | 6.51 | 0.75 | 3.21 | 5.24 | 4.94 |
| duty error, codes held two periods, ps | 3.95 | 4.37 | 10.05 | 4.2 | 4.6 | 12 |

On the `blk_clkrx` deck at ff, 100 fF raised the gain from 1.61 to 1.86 and the third harmonic at ck from 10.8 to 14.9 dB below the fundamental (block decks of eb4e59d and of work-l12 at 054224f, transistors).

**Cause.** The larger coupling passes more of the clock and its harmonics into clkrx, whose output then drives the RC-CR and limiters harder. The phase average in quad was sized with 40 fF in front of it, and a larger swing moves its spacing most at ff.

**Fix.** Open after three attempts. The coupling stays at 40 fF, where every interpolator row is met at tt, ss, ff and the crossings. Raising it needs the quadrature's phase average sized again for the larger swing.
