# Offset calibration could not time out

**Block.** Training sequencer `seq` and register TIMEOUT.

**Seen.** The logic bench's time-out case of offset calibration ended in a deskew time-out, with STATUS 0x0427, at the smallest TIMEOUT of 1.

**Cause.** TIMEOUT counted in units of 256 `clk` cycles, and the 48 calibrations finish in 156 cycles, so no setting could stop that step.

**Fix.** TIMEOUT counts in units of 16 cycles, and its reset value is 0x1000, which keeps the former 65,536 cycles a step. The case now ends in FAILED with the offset calibration's time-out bit.
