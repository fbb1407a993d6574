# Final mux delay depends on the data

**Block.** `mux2`.

**Seen.** 5.0 ps of data-dependent delay spread at tt.

**Cause.** 3-fin pmos stacks and a 2-fin transmission gate on the true clock.

**Fix.** 4-fin stacks and a 3-fin gate, 2.0 ps.
