# Phase average leaves the chains' duty error at ss

**Block.** `quad`, with the phase average of neighbouring outputs.

**Seen.** On the clock lane the four spacings read 60.75, 61.98, 58.26 and 69.01 ps at ss, 6.51 ps from 62.5 ps, against 1.49 ps at tt and 0.75 ps at ff (pi bench, transistors). Before the average they read 66.39, 53.59, 70.18 and 59.84 ps at ss.

**Cause.** The average cancels the skew between the i and q chains that the RC-CR's amplitude split makes. A chain's duty error moves its complement edge instead, and the average halves it and keeps it. At ss the first i chain's i to ib was 120.0 ps before the average, 5.0 ps short of half a period, and the averaged chains add their own.

**Fix.** Open. A duty correction at the chain outputs, as review finding L9 proposes, is the next step.
