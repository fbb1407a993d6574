# Dummy slicer fired onto the shared Vref

**Block.** `rxbit`.

**Seen.** Found in review: the dummy slicer that loads sckb had both inputs on vref with no switch, so its kickback reached the live slicers' inm at instants swept with the scan code.

**Cause.** The dummy was wired to a live net only to give its inputs a level.

**Fix.** Its inputs sit on vss. The clock load is unchanged. In the `blk_slicer` deck at tt a slicer with inputs on vref and one with inputs on vss delay their clock by 12.193 ps alike and draw 2.468 fC a period alike from its driver.
