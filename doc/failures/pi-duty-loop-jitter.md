# Duty loop's trim stage adds jitter to the odd slicer's clock

**Block.** `pi`, falling-edge trim and duty loop (review L9), seen on the `lane` bench.

**Seen.** With the duty loop, the lane's odd eye narrowed at every corner. Period by period after 8 ns, dckb's rising edges spread from 231.7 to 271.0 ps at ff (8.53 ps rms, against 2.32 ps before the loop) and from 217.2 to 274.0 ps at ss, while dck's stayed as they were (2.97 and about 6 ps rms). The lane's eye width at ss fell from 0.763 to 0.665 UI, with the odd slicer the worse, and the model, which carries no clock jitter, gave 0.818 UI on the same bits, so width agreement at ss read 23.07 % against 20 % (lane benches of 96e07ea, transistors). At tt and ff the rows held, with widths of 0.821 and 0.756 UI. A trial with a 60 fF integrator in place of 15 fF gave a lane at ss whose dckb edges spread from 226 to 278 ps and whose bench stopped on sample spacings that were not a whole number of bits, although it centred the model's 16 bits within 5.88, 8.31 and 9.26 ps.

**Cause.** ck's falling edge is the rise of a trim stage whose pull-up is starved by the loop's control voltage and whose pull-down is one fin on purpose. Its slow edge turns the supply and crosstalk disturbance of the lane into time. The slower loop did not help, so the loop's own gain is not the main part.

**Fix.** Open after a third attempt on the branch work-duty3, which times ck's falling edge from its rising edge within the period and is not taken into the design. st's rise sets a latch, the latch's output starts a delay line of two stages whose pull-ups the loop's control starves, and the line's end resets the latch. The same charge pump sets the line's delay to half a period, on a 44 fF integrator split between the rails. The bench results on work-duty3 (transistors) are given in the table below, at 5e7278d and at 850e895, which adds the line's restart (failure note on the half-rate lock).

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| `pi`, 5e7278d | duty error, codes held two periods | -0.98 ps | -2.60 ps | 2.35 ps |
| `pi`, 5e7278d | INL | 3.83 ps | 5.43 ps | 6.48 ps |
| `model`, 5e7278d | deskew error | 4.08 ps | 7.40 ps | 8.88 ps |
| `model`, 5e7278d | timing margin | 0.656 UI | 0.639 UI | 0.624 UI |
| `pi`, 850e895 | duty error, codes held two periods | 1.20 ps | 5.14 ps | 2.44 ps |
| `pi`, 850e895 | INL | 3.89 ps | 5.42 ps | 6.48 ps |
| `model`, 850e895 | deskew error | 3.68 ps | 10.80 ps | 9.22 ps |
| `model`, 850e895 | timing margin | 0.653 UI | 0.620 UI | 0.631 UI |

Every `pi` run gave 64 codes and no non-monotonic step. The lanes at tt and ff on 5e7278d passed, as the next table shows. dck's and dckb's periods after 8 ns are read from the lane bench's written vectors.

| lane bench, 5e7278d | tt | ff |
|---|---|---|
| errors, bits | 0, 136 | 0, 136 |
| eye height | 131 mV | 107.4 mV |
| eye width | 0.811 UI | 0.818 UI |
| width agreement | 1.83 % | 2.24 % |
| height agreement | 1.00 % | 1.34 % |
| dck period, least to most (rms) | 243.8 to 257.7 ps (2.93 ps) | 244.1 to 255.9 ps (2.48 ps) |
| dckb period, least to most (rms) | 242.4 to 259.8 ps (3.69 ps) | 238.6 to 261.9 ps (4.77 ps) |

At ss the lane on 5e7278d locked ck at half rate after start-up, with dck's periods from 488.1 to 517.2 ps, and the bench stopped. With the restart on 850e895 the pi bench's duty error at ss is 5.14 ps, which misses 3 ps, and the pi block deck at ss still locks at half rate (failure note on the half-rate lock). The lane at ss on 850e895 started late but ran at full rate, and dckb's periods after 8 ns spread from 232.0 to 265.8 ps (6.57 ps rms) against dck's 233.0 to 264.9 ps (6.19 ps rms), where the trim stage had given dckb 217.2 to 274.0 ps. Its bench counted 2 errors in 136 bits and stopped before the agreement rows, so width agreement at ss stays missed after three attempts, with 23.07 % its best reading.

The third attempt is not taken. Its lane at ss stopped at both commits, its duty error at ss on 850e895 misses 3 ps, and its curve costs more. With two 32-code runs, which the model bench has not judged on it, the pi bench on 850e895 took 8.3, 8.8 and 9.3 CPU minutes at tt, ss and ff, against 6.6, 6.2 and 6.7 for the same runs of the trim stage's loop (pi benches outside the sign-off run, each beside other runs, transistors), and the sign-off run makes the curve once for the pi, model and lane benches at each corner. The design keeps the trim stage with its 15 fF integrator.

**Cause restated.** The lane's supplies are sources behind 10 mohm, and the review of the logic, the model bench and the corners (finding M4) found ckb moving by 0.05 ps rms with clean phases on the pi block deck, so supply disturbance cannot spread dckb as seen. The disturbance is the clock lane's crosstalk on the phases' edges. The 15 fF loop corrected ck's fall period by period and so carried each period's edge error onto the next fall. With jittered phases on the pi jitter deck at ss a 60 fF loop split between the rails lowers ckb's rms spread by 12 to 14 %, to below ck's rise (failure note on the duty loop's bandwidth, 7a6e70e, transistors). The 60 fF trial above put the integrator on one rail, where a run from zero starts the control at 0 V. The split loop is not taken. On the lane at ss it lowers ckb's spread against an ideal clock but raises its spread against ck's rise from 6.23 to 7.02 ps rms, and the odd eye narrows from 0.668 to 0.645 UI (failure note on the duty loop's bandwidth, section 8). At ff the 15 fF loop also rings every other period, and there the split loop halves ckb's spread in the lane (failure note on the odd eye's height).
