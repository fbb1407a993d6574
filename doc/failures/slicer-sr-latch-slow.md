# NOR SR latch too slow

**Block.** `slicer`.

**Seen.** 74 ps clock to q at tt.

**Cause.** q waited for qb through stacked pmos devices.

**Fix.** A directly driven SR latch with a keeper and a 10-fin tail, 48 ps at tt and 71 ps at ss.
