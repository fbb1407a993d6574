# Even slicer output raced the demux clock

**Block.** `demux4` in `rxbit`.

**Seen.** Found in planning the demux: c2 edges follow the interpolator's ck by 15 to 40 ps, inside the window where the even slicer's output changes.

**Cause.** The even slicer decides on the same ck edge that clocks the divider chain.

**Fix.** The even and scan slicer outputs pass a latch clocked by their interpolator's ckb, which moves their changes to ck's falling edge, where the odd slicer's output changes. demux4 also rebuilds c4 on c2's falling edge so that stage two never samples a pair that stage one has just launched.
