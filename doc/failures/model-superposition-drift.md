# The model's waveform drifted over long patterns

**Block.** Link model (`model/link.py`).

**Seen.** Found while adding the clock lane's crosstalk to the model. On the tt model case the 1010 clock pattern climbed from 0.14 to 0.37 V over 128 UI, and the victim's PRBS7 pattern without neighbours gave an eye of -45 mV. With the neighbours the eye was 112.8 mV, because their responses drifted the other way and cancelled most of it.

**Cause.** The step responses are cut off 2.5 ns after each step. The victim's falling step ends 2.7 mV above the low level and each neighbour's responses end 0.1 to 2.5 mV off its quiet level, the tail of the step before it in the same run. Superposition holds each response's last value for ever, so every rise and fall pair added about 2.5 mV, within the 2 % that the link accepts for one step but not over hundreds of them.

**Fix.** The link closes each response on the level the other starts from, by a ramp over its window, so the ends meet exactly and a long pattern does not drift. A unit test plants a 3 mV tail and holds the level after 80 pairs to 0.1 mV. On the tt case the model's eye became 120.8 mV and 0.736 UI with the neighbours (112.8 mV and 0.731 UI before) and 119.9 mV and 0.826 UI without them. The tt model bench's deskew error moved from 10.09 to 10.13 ps.
