# Latch clock to output fall 34 ps at ss

**Block.** `latch`.

**Seen.** Clock to q falling took 34 ps at ss.

**Cause.** A 2-fin pmos stack in the clocked input inverter.

**Fix.** 3 fins, 28 ps.
