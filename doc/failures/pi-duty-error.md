# Interpolator duty error from weak pmos

**Block.** `pi`.

**Seen.** Duty errors of +9 to +40 ps.

**Cause.** Weak pmos devices in the select stacks.

**Fix.** An 8:6 fin ratio, -3 ps on the block bench. The clock lane still shows -8.6 ps at tt and up to +17 ps at ss, which is open.
