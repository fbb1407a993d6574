# Trim DAC segment ratio set by the bias density

**Block.** `trimdac`.

**Seen.** The current difference at every code, from the `blk_trimdac` deck, stepped 0.85 LSB inside each 8-code segment and 2.16 LSB across each 8-code boundary at tt, 2.34 LSB at ss and 1.96 LSB at ff. The upper bit 3 carried 9.5 lower units where 8 were meant.

**Cause.** The upper bits' diode ran at 1.9 uA a fin and the lower bits' diode at 0.17 uA a fin, about 11 to 1. The two mirrors then copied their current with different drain voltage errors, and the 14-fin lower diode had been sized on the mid-code step to make up for it at one corner.

**Fix.** The lower bits' diode and sources are stacks of eight devices, so that both diodes run near 2 uA a fin of channel length and the 8:1 ratio is set by fins. The lower diode takes 4.75 uA on 19 fins. Only the bottom device of each lower source is switched, since a stack switched off at every gate left seven floating nodes and the slicer bench's operating point failed with a time step too small. The smallest step is now 0.99, 0.98 and 0.98 LSB at tt, ss and ff, and the 8-code boundary steps are 1.05, 1.19 and 1.15 LSB.
