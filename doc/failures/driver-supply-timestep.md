# Time step collapse on bare supply sources

**Block.** `txdata` bench, later every deck.

**Seen.** Runs stopped on 'Timestep too small' at the supply branch at ss, and a run that finished gave a 1100 pulse 6 ps too wide.

**Cause.** Trap integration rings on the branch current of an ideal voltage source that feeds a driver with fast current steps.

**Fix.** Every bench supply has 10 mohm in series (`sources.supply` in the lane and block runs).
