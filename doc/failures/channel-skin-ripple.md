# Loss ripple from three skin branches

**Block.** `trace3`.

**Seen.** Three series R-L branches left +-0.3 dB of ripple in the loss between 10 and 20 GHz.

**Cause.** Too few poles to follow a square-root law over the band.

**Fix.** Four R-L pairs, fitted within 5 % to the square-root law, leave +-0.09 dB.
