# Margin scan case outside its edge window after the two-end schedule

**Block.** Logic bench case `margin_scan_across_wrap` on the transmit schedule of logic datasheet section 3.8.

**Seen.** On commit 09a973c the logic bench's groups, run two Icarus processes at a time, passed 15 of 16 cases with no unknown bit after reset. `margin_scan_across_wrap` stopped in its set-up with "neither edge window [(-3, -1), (24, 26)] crosses the code wrap". On commit 9ef1757 the same group passed, with bit 6 at data code 12 and model edges at -0.97 and 25.80 codes.

**Cause.** The case places bit 6's left edge near code 63.5 and scans one code either side of the model's edge at the bit's trained scan trim. Offset calibration takes its counts from the emulation's shared noise sequence, and the schedule's STOP, guard and PRBS7 in window 0 draw other noise before calibration than the sequencer of 9ef1757 did. Bit 6's scan trim came out one code lower. On the tables of the tt case the model's left edge of bit 6 at data code 12 lies at -1.662, -1.434, -1.207, -0.968, -0.626, -0.284 and 0.080 codes for scan trims 29 to 35, and the case needs it from -1 to below +1, so it passes at trims 32 to 35 only. At trim 32 the edge lay 0.032 codes inside that range.

**Fix.** None on this branch. The case belongs to the scan cases of the logic bench and stays in as a listed miss. Its edge placement needs a margin of more than one trim code's move of the edge, about 0.25 codes.
