# Odd eye's height below the model's once phases are paired

**Block.** `lane` bench, the agreement rows (review M8).

**Seen.** With each phase compared with the same phase, the clean-clone run of 91da359 read a height agreement of 26.93 % at ff. The lane's odd eye at `inpo` is 101.5 mV on transistors against 128.9 mV in the model on the same bits, while the even eyes are 112.5 and 122.5 mV, 8.86 % apart. The odd phase is the lower in the lane at every corner, 18.38 % at ss and 6.03 % at tt. The old comparison took the worse of each side's two phases, here 101.5 against 122.5 mV, and read 7.5 % at ff in the run of bf2b9d2.

**Cause.** Not measured yet. The odd phase is also the one whose width at ss misses (`width_agreement`), and the model carries neither the odd slicer's clock jitter from the duty loop nor the odd slicer's own kickback on `inpo`. Both would lower the transistor eye at its sampling instant.

**Fix.** None yet. The row is listed in `signoff/pending` with this reading.
