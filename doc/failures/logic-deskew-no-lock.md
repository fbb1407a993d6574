# Training went on after deskew found no lock

**Block.** Training sequencer `seq`.

**Seen.** With a closed eye on every bit, all 16 deskew engines reported no lock and DESKEW_FAIL read 0xFFFF, but the sequencer went on to alignment and, in the bench's loopback, to mission mode.

**Cause.** The deskew step ended when every engine was done, failed or not.

**Fix.** The step ends early only when every engine is done without a failure. A bit without a lock holds the step to its time-out, which sets the deskew time-out bit and DESKEW_FAIL, and the sequencer stops in FAILED.
