# Receive FIFO read overwritten entries after a recentre

**Block.** `rxfifo`.

**Seen.** In the unit test at a depth of 8, with the read pointer placed half the depth behind the synchronised write pointer, the pairs read were entries already overwritten.

**Cause.** The two-register synchroniser lags the write pointer by the 4 entries written in its two cycles, so the read side sat half the depth plus 4 entries behind, a full FIFO.

**Fix.** A recentre adds the 4 entries back and places the read pointer half the depth behind the write pointer itself. Every entry is then read at least 4 ns after it is written and at least 2 ns before its place is written again, at every write clock phase of the unit test.
