# Margin scan paired the words of one cycle at frame 48

**Block.** Margin scan engine `scan` and the margin-scan cases of the logic bench.

**Seen.** Every point of the logic bench's margin scan chose frame offset 48, where the logic datasheet (section 3.6) said that offset 32 pairs the words of one cycle (design review, finding M10). With the scan word moved one word early in the lane emulation, the case `margin_scan_frame` on the engine of 9ef1757 chose offset 3 with 64 disagreements in 64 decisions at the trained code, and offsets 48 and 32 with the scan word on time and one word late (`benches/logic.py` with its training group alone, RTL in Icarus around the model).

**Cause.** The history held the data words of the five cycles before the current one, and the scan word was taken two registers late, so the data word of the scan word's own cycle sat at bits 48 to 63. The offsets covered a scan word from 48 bits late to 15 bits early, and a scan word one word early had no offset that matched.

**Fix.** The engine holds two data words, of the two cycles before, and the scan words of the current cycle and the three before. Offset 16w + s compares the scan word of w cycles before with bits s + 2i of the two data words, so offset 32 pairs the words of one cycle and the offsets cover 32 bits late to 31 bits early. On fdeb1fc the same case chose offsets 32, 48 and 16 with the scan word on time, one word early and one word late, each with no disagreement. The unit bench `tests/logic/units/test_scan.py` checks offset 32 + d for a scan word d bits early, d from -32 to +31, and the engine of 9ef1757 fails it with offset 48 + d.
