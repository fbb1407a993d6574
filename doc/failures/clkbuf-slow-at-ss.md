# Clock buffer too slow at ss

**Block.** `clkbuf`.

**Seen.** With 4 and 12 fins the buffer gave a 66 ps rise at ss into about 30 fF.

**Cause.** ASAP7 LVT devices give only 25 to 30 uA a fin at ss.

**Fix.** 16 and 48 fins, 20 ps at ss.
