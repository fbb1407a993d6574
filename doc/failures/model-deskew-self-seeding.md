# Deskew missed a sharp eye edge

**Block.** Model training, deskew.

**Seen.** On a 35 ps step with a skew of -8.5 codes the edge search ran past 31 codes.

**Cause.** A sample one bit late is still PRBS7, so a self-seeding checker sees an edge only in the few predictions that straddle the code step.

**Fix.** The checker seeds once at the lock and then compares with a free-running reference, so that a sample on the neighbouring bit keeps failing. The logic's checker must do the same.
