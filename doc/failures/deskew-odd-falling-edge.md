# Deskew misses 12 ps once the odd slicer fires on its own falling edge

**Block.** `model` bench, `deskew` row, with the `pi` interpolator and `quad`.

**Seen.** With each code's measured falling edge on the odd slicer and the scan slicer at its own sampling instant, the worst centring error over 129 skews at tt is 12.63 ps at a skew of -33.2 ps (limit 12 ps). At that skew the trained code is 19, the even sample sits 6.25 ps early and the odd sample 12.63 ps early. At zero skew the even sample is within 0.7 ps and the odd one 8.6 ps early. At ss the worst is 15.89 ps at a skew of +47.85 ps, with the trained code 14 leaving the even sample 10.4 ps late and the odd one 15.9 ps late. At ff the worst is 21.68 ps at a skew of -1.95 ps, with the trained code 19 leaving the even sample 12.3 ps early and the odd one 21.7 ps early.

**Cause.** The clock lane's duty error at tt runs from +0.5 to -9.1 ps over the 64 codes. Of the -8.3 ps at code 0, the quadrature part is -4.0 ps (t(32) - t(0) less half a period), which the scan slicer sees on its rising edge at code k + 32 and training splits. The remaining -4.3 ps is the interpolator's own rise and fall difference, which no rising-edge scan can see, so it stays whole on the odd slicer. Training centres in code space, so the interpolator's uneven steps (2.7 to 5.6 ps a code at tt) add a few ps on the even slicer at some skews. The scan slicer decides 1.1 ps after a data slicer at tt (20.8 against 19.7 ps) and at ss (30.3 against 29.2 ps), which training carries onto both data slicers. At ss the interpolator's own part grows to 3.6 to 24.2 ps over the codes, and its steps run from -0.2 to 6.8 ps a code. The eye at skew +47.85 ps has its edges at codes -0.75 and 28.0, across the run of 1.6 to 2.9 ps steps from code 16 to 27, so the middle code lies about 10 ps after the middle in time. At ff the steps run from 1.4 to 8.9 ps a code, and in both eyes at zero skew the middle code lies 10.1 and 11.5 ps before the middle in time. The scan slicer decides 2.0 ps after a data slicer there (14.4 against 12.4 ps), and the interpolator's own part is -6.6 to -12.2 ps. The timing budget's 3.8 ps for the midpoint assumed an INL of 2.5 ps, where the clock lane gives 8.6 ps at ss and 9.7 ps at ff.

**Fix.** The first attempt, the replayed interpolator curve at 2 ps in the model bench, gave 13.06, 15.06 and 19.86 ps at tt, ss and ff for the 16 bits that the RTL trained (clean-clone run of 91c3b6d). The second attempt took three circuit changes and two model changes together. The interpolator's output has a duty loop that moves ck's falling edge only (review L9). The quadrature generator averages neighbouring outputs of its two limiter chains, which took the spacing error from 3.92, 8.91 and 7.63 ps to 1.49, 6.51 and 0.75 ps and the INL from 5.08, 8.51 and 9.72 ps to 3.87, 5.53 and 6.49 ps. The stand-in interpolator loads on the clock tree load all four lines with their line capacitors (review L14). The model and lane benches read the pi bench's own 1 ps curve, and the link model no longer drifts over long patterns (failure note on the model's superposition). On the model benches of 96e07ea the RTL's 16 bits are centred within 7.28, 11.22 and 10.68 ps at tt, ss and ff, and the model's own training at 129 skews within 7.13, 11.33 and 11.32 ps, against 12 ps. The pi bench still reads ck's duty error as 3.95, 4.37 and 10.05 ps, because each code is held for two periods and the loop settles over several (failure note on the duty loop's code steps), and the model takes those figures as they are read.
