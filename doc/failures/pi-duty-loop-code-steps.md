# Duty loop read on codes held for two periods

**Block.** `pi`, pi bench (review L9).

**Seen.** With the duty loop, the pi bench prints a duty error of 3.95, 4.37 and 10.05 ps at tt, ss and ff against 3 ps (transistors). Period by period, the duty error alternates while the codes step and stays within 1 ps while a code is held. Over codes 48 to 63 at ff, where the steps reach 9 ps, it swung between +12.9 and -10.5 ps from one period to the next (a stepped run of one 16-code run before the phase average, `/tmp` trial run, transistors). With each code held eight periods and read in the last, the worst duty error over the 64 codes is 0.70, 2.10 and -1.80 ps at tt, ss and ff, with INL 3.93, 5.34 and 6.44 ps and no non-monotonic step (`make duty-held` on dcedcbc, transistors).

**Cause.** The loop holds the mean duty of the last few periods at zero. In the period that holds a code change only one of ck's edges has moved, so its high time is off by up to a step, every other period. The loop takes that out of the mean, which puts up to half a step on the period that the bench reads.

**Fix.** Partly. The settled duty meets 3 ps at every code and corner, and `make duty-held` measures it outside the sign-off run, at 28 to 30 CPU minutes a corner against about 9 for the curve. The sign-off run and the model keep the two-period reading. A correction that acts within the period, such as a falling edge timed from the rising edge by a delay line locked to half a period, would make the two agree.

A third attempt on the branch work-duty3 timed ck's falling edge from its rising edge within the period. With each code held two periods the pi bench read -0.98, -2.60 and 2.35 ps at tt, ss and ff on 5e7278d, and 1.20, 5.14 and 2.44 ps on 850e895, which adds a restart of its delay line (transistors). It is not taken (failure note on the duty loop's jitter).
