# Divider outputs 8.8 ps apart

**Block.** `div2`.

**Seen.** q and qb were 8.8 ps apart with a duty error of 7.7 ps at tt.

**Cause.** q passed one more inverter than qb.

**Fix.** A dual-rail slave with cross keepers, 1.9 ps of skew and 1.8 ps of duty error.
