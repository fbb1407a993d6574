# Rising and falling crossings 11 ps apart

**Block.** `predrv`, `drv`.

**Seen.** With a symmetric predriver the far-end rising and falling crossings at mid-swing differed by 11.4 ps at tt, against 6 ps.

**Cause.** About 5 ps came from `mux2` and about 6 ps from the slow turn-on of the source-follower pull-up.

**Fix.** Skewed predriver stages make the edge after a rising input about 7 ps faster. The difference is now 2.9, 3.5 and 3.1 ps at tt, ss and ff.
