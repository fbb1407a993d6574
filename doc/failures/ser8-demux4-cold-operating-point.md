# Serialiser and demux decks lost their operating point cold

**Block.** `ser8`, `demux4`, their block decks.

**Seen.** At ss, 0.665 V and 0 C (crossing C1 of the crossed corners datasheet) the `blk_ser8` and `blk_demux4` decks stopped before the transient. Dynamic gmin stepping, true gmin stepping and source stepping failed, and ngspice ended with "Transient op failed, timestep too small", in the ser8 deck with every node at nan. From the same start the ser8 deck ran with zero errors at the other three crossings and the demux4 deck at C2 and C3, and the ser8 deck also failed at 5 C. On the ser8 deck neither gmin at 1e-10, rshunt at 1e9 nor KLU found the point.

**Cause.** The operating point of the latch and mux loops at slow devices and low temperature, where leakage is smallest. In the ser8 deck the clocks, the reset latches and the 1 GHz input latches alone found their operating point at C1, and adding the four 1 GHz muxes lost it. The demux4 deck was not taken apart.

**Fix.** Both decks start from zero with `uic`, as a supply ramp would, and settle while rst is high, as the rxbit deck already did. The ser8 deck then gives 0 errors of 48 bits at tt, ss, ff and C1 to C4, and its figures at C2 and C3 agree with those of the earlier start within 0.01 ps. The demux4 deck gives 0 errors at tt, ss, ff and C1 to C4, and its figures at C2 and C3 agree with those of the earlier start within 0.41 ps. Both cases are rows of the crossed configuration.
