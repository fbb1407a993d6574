# Duty trim ahead of the splitter moved the interpolator steps

**Block.** `pi`, duty correction (review L9).

**Seen.** With the two trim stages between the slice (`mixb`) and the splitter, the steps of codes 16 to 31 at ff ran from 1.1 to 10.9 ps against 1.5 to 8.9 ps before, and those of codes 0 to 15 at tt from 1.9 to 6.0 ps against 2.5 to 5.4 ps. These are stepped-code runs of one 16-code run of `blockruns/pi.py` on the clock lane's stored phases (`/tmp` trial runs, transistors).

**Cause.** The splitter's keepers reach back into `mixb` through its pass gate and give the slice a little hysteresis, which evens the steps. Fed from the trim stage, the splitter no longer loaded the slice.

**Fix.** The splitter stays on `mixb` with the 6-fin loads that the drivers gave it, and the trim follows it with a second splitter. The steps and INL are back to those before at tt, ss and ff, with INL of 5.02, 8.48 and 9.68 ps on the pi bench before the phase average (transistors).
