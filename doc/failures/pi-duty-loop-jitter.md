# Duty loop's trim stage adds jitter to the odd slicer's clock

**Block.** `pi`, falling-edge trim and duty loop (review L9), seen on the `lane` bench.

**Seen.** With the duty loop, the lane's odd eye narrowed at every corner. Period by period after 8 ns, dckb's rising edges spread from 231.7 to 271.0 ps at ff (8.53 ps rms, against 2.32 ps before the loop) and from 217.2 to 274.0 ps at ss, while dck's stayed as they were (2.97 and about 6 ps rms). The lane's eye width at ss fell from 0.763 to 0.665 UI, with the odd slicer the worse, and the model, which carries no clock jitter, gave 0.818 UI on the same bits, so width agreement at ss read 23.07 % against 20 % (lane benches of 96e07ea, transistors). At tt and ff the rows held, with widths of 0.821 and 0.756 UI. A trial with a 60 fF integrator in place of 15 fF gave a lane at ss whose dckb edges spread from 226 to 278 ps and whose bench stopped on sample spacings that were not a whole number of bits, although it centred the model's 16 bits within 5.88, 8.31 and 9.26 ps.

**Cause.** ck's falling edge is the rise of a trim stage whose pull-up is starved by the loop's control voltage and whose pull-down is one fin on purpose. Its slow edge turns the supply and crosstalk disturbance of the lane into time. The slower loop did not help, so the loop's own gain is not the main part.

**Fix.** Open. The trim stage needs a fast edge, or ck's falling edge timed from its rising edge within the period by a delay line locked to half a period. The loop stays with its 15 fF integrator, which meets deskew at tt, ss and ff, and width agreement at ss is listed as missed.
