# Margin scan results never left the queue

**Block.** Register block `regs` and the margin-scan case of the logic bench.

**Seen.** The margin-scan case read the first result again and again, and the scan engine waited on a full result queue.

**Cause.** The register port has no read strobe, so a read cannot take the head off the queue. The RTL takes it off on a write of SCAN_RESULT, while the case read it and moved on.

**Fix.** The datasheet states a write of SCAN_RESULT, and the case writes it after each read. The scan across the code wrap then opens 28 codes against the model's 27.2.
