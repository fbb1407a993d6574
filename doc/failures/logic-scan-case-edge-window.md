# Margin scan case outside its edge window after the two-end schedule

**Block.** Logic bench case `margin_scan_across_wrap` on the transmit schedule of logic datasheet section 3.8.

**Seen.** On commit 09a973c the logic bench's groups, run two Icarus processes at a time, passed 15 of 16 cases with no unknown bit after reset. `margin_scan_across_wrap` stopped in its set-up with "neither edge window [(-3, -1), (24, 26)] crosses the code wrap". On commit 9ef1757 the same group passed, with bit 6 at data code 12 and model edges at -0.97 and 25.80 codes.

**Cause.** The case places bit 6's left edge near code 63.5 and scans one code either side of the model's edge at the bit's trained scan trim. Offset calibration takes its counts from the emulation's shared noise sequence, and the schedule's STOP, guard and PRBS7 in window 0 draw other noise before calibration than the sequencer of 9ef1757 did. Bit 6's scan trim came out one code lower. On the tables of the tt case the model's left edge of bit 6 at data code 12 lies at -1.662, -1.434, -1.207, -0.968, -0.626, -0.284 and 0.080 codes for scan trims 29 to 35, and the case needs it from -1 to below +1, so it passes at trims 32 to 35 only. At trim 32 the edge lay 0.032 codes inside that range.

**Fix.** The case scans two codes either side of the code just below each model edge in place of one, so that a window crosses the wrap for a left edge from -2 to below +2 codes, trims 29 to 35 and more on the tables of the tt case. Each window holds 5 codes in place of 3, and every point where the model is sure is still judged. On the merge of the schedule, the lock-step deskew and the scan engine the logic bench (`signoff sim signoff/maulinkmargin.toml logic`) passed 17 of 17 cases, with bit 6 at data code 13, model edges at -1.21 and 25.90 codes, 13 points open and 18 closed where the model is sure, and an opening of 27 codes against the model's 26.40.
