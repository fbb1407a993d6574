# Margin scan engine larger than its ranges

**Block.** Margin scan engine `scan`.

**Seen.** Yosys mapped the engine of 9ef1757 to 2,797 cells with 329 flip-flops on the asap7 SS RVT Liberty, 4 % of the logic for one engine that serves one bit at a time (design review, finding M7). The commands were `read_slang`, `synth -flatten`, the asap7 adder and latch maps, `dfflibmap` and `abc` on the five SS RVT libraries with the stock flow's `DONT_USE_CELLS`, and `stat` on the same libraries.

**Cause.** The engine kept a 17-bit decision count, a settle count beside it, five 16-bit data words for a 6-bit shift and a result queue of four 35-bit entries. Yosys built the selection of the bit's words as multiplexer trees and the data shift least significant step first, so that every stage stayed as wide as the history.

**Fix.** The steps below were measured one after the other with the same commands, each on the engine before it.

| step | cells | flip-flops |
|---|---|---|
| engine of 9ef1757 | 2,797 | 329 |
| data history of four words and the current one, one down-counter for settling and words, a queue entry of the count alone with the code, threshold and frame shared by the points of one phase | 2,474 | 255 |
| selected bit's words as an AND-OR of the one-hot bit | 1,926 | 255 |
| data shift with the parity first and the largest step next, each stage as wide as later stages reach | 1,814 | 255 |
| two data words and four scan words, the scan word chosen by the offset's top two bits, the last word of a point found from the window's whole words | 1,551 | 231 |
| parity as a two-way choice (3bdadec) | 1,543 | 231 |

The engine measures the same points. Only a host that reads the queue after the scan ends sees a change: a point of the next phase waits until the queue is empty, so a scan of more than one phase stops until the host reads (logic datasheet, section 3.6).
