# Clock receiver stage read across the wrap

**Block.** `pi` bench, receive clock path delay.

**Seen.** The clkrx stage of the clock path printed 242.83 ps at tt.

**Cause.** At 4 GHz the clock receiver's output leads the pad through its coupling capacitor, by 7.2 ps at tt and 25 C and 18.5 ps at ff and 0 C. A window that looked only for a lagging output crossing took the crossing one period later.

**Fix.** The coupled stages, clkrx and quad, are read in a window that allows a quarter period of lead, and a CMOS stage read at three quarters of a period or more fails the bench.
