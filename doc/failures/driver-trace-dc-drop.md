# Swing lost in the trace's DC resistance

**Block.** `drv`.

**Seen.** With 290 pull-up fins the far-end VOH was about 215 mV at tt against about 240 mV.

**Cause.** The trace's 6 ohm of DC resistance, 0.5 dB at DC.

**Fix.** The pull-up has 360 fins (234 mV at tt, 214 mV at ss).
