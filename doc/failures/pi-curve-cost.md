# Interpolator curve too dear for three benches a corner

**Block.** `pi`, in the pi, model and lane benches.

**Seen.** The curve ran eight interpolators with their slicer and divider loads behind the whole clock lane for 8.6 ns, 2.5 ns of it settling the quadrature's q tap. With the runner's double analysis it cost about 21 CPU minutes a corner, and ran nine times in a sign-off run.

**Cause.** Every interpolator rode through the clock lane's settling, and each code was held for three periods.

**Fix.** The clock lane runs once, with all 32 interpolators of the tree as stand-in loads, and one settled period of i, q, ib and qb is kept. Four runs of one interpolator and 16 codes each replay that period through behavioural sources, which set no breakpoint at each sample, and hold each code for two periods. At tt the curve costs 3.4 CPU minutes at a 2 ps step and 5.0 at 1 ps (`/tmp` trial runs of `blockruns/pi.py`, transistors). Against the eight-interpolator run at 2 ps, each code's delay moves by at most 0.34 ps once the common offset is taken out, and INL reads 5.18 ps at 2 ps and 5.08 ps at 1 ps against 5.00 ps before.

A curve in two runs of 32 codes, which pays the 16 settling periods twice in place of four times and simulates 40.3 ns in place of 48.5 ns, was tried for the sign-off run's CPU budget and is not taken. Its INL and duty error stayed within 0.3 ps of the four runs' at tt, ss and ff, but the codes that had opened a run now follow a code change, and with the duty error read on two-period holds the model bench's deskew moved to 7.69, 8.40 and 12.56 ps against 7.28, 11.22 and 10.68 ps, so deskew failed at ff (pi and model benches run outside the sign-off run on 8bb91d0 with the change, transistor curve on the model).
