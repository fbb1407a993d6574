# Scan DAC not monotonic at mid code

**Block.** `scandac`, `trimdac`.

**Seen.** The two bias segments were up to 40 % apart.

**Cause.** Different drain voltages on the segment mirrors.

**Fix.** 1-fin mirror stages and lower-bit diodes sized on the mid-code step. The trim mid step is +0.78 mV against an LSB of 2.84 mV at tt.

The scan DAC's mid step stayed negative at every corner. The note "Scan DAC stepped down at mid code" gives its repair.
