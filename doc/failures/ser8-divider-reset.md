# The 1 GHz divider of ser8 could not reset

**Block.** `ser8`.

**Seen.** Found in planning: the 1 GHz divider sees no clock edge while rst holds the 2 GHz divider.

**Cause.** A synchronous reset needs clock edges, and the 2 GHz clock stops in reset.

**Fix.** The 1 GHz divider's reset is delayed by two ck periods through four latches.
