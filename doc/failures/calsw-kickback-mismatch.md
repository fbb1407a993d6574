# Calibration disagreed with normal mode by 14 mV

**Block.** `calsw`.

**Seen.** At tt with dvt +0.04 the trim code found with both inputs on Vref left 14.19 mV of offset in normal mode.

**Cause.** The 1-fin short had a different impedance from the 3-fin series switch on inm, so kickback differed between the modes.

**Fix.** A 3-fin short and a 3-fin dummy that is always off. A scratch run at tt then gave 0.69 mV.
