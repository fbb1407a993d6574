# Logic above its cell budget

**Block.** `rtl/`, the logic of one end.

**Seen.** `make cells` on 9ef1757 maps `link_logic` to 78,137 cells with
10,495 flip-flops and 10,317 um2 on the asap7 SS RVT cells, through the stock
flow's synthesis steps at CORNER = WC. The stock flow's own synthesis gave
78,400 cells (review M7). Architecture section 4 holds the logic to about
15,000 cells.

**Cause.** Every bit carried its own training engines: three offset
calibrations, a word alignment search and a 16-bit PRBS checker with its
counter, beside its deskew engine, its two FIFOs and its output registers.

**Fix so far.** The engines that a bit needs only while training, and the
checker, are shared. The cells after each step are given in the following
table, each from `make cells` on its commit.

| step | commit | cells | flip-flops | area |
|---|---|---|---|---|
| tree before the change | 9ef1757 | 78,137 | 10,495 | 10,317 um2 |
| one offset calibration, trial codes in the trim registers | 12558ca | 67,359 | 8,500 | 8,761 um2 |
| one alignment search, offsets in the ALIGN registers | cef179a | 65,700 | 8,304 | 8,536 um2 |
| one PRBS checker on the bit that PRBS_SELECT names | 2744131 | 57,077 | 7,484 | 7,450 um2 |
| per-bit reads through one selection | 0e1ba7d | 56,936 | 7,484 | 7,452 um2 |

The logic bench's training on the tt case took 5,214 `clk` cycles on 9ef1757
and 5,421 on 0e1ba7d, from the start's write to the STATUS read of MISSION.
By the design's own count calibration takes 315 cycles more and alignment
about 120 more. Deskew's length moves with the noise drawn along the way, so
the two trainings differ by less. The logic bench, which now also runs the
cell count's synthesis, took 5.24 CPU minutes on 0e1ba7d against 2.54 on
9ef1757 (`signoff sim signoff/maulinkmargin.toml logic` with
`FARM_NGSPICE=0` and `MAULINK_JOBS=2`).

Merged with the lock-step deskew (failure note on the deskew's size), the
smaller scan engine (failure note on the scan engine's size) and the two-end
schedule, the logic maps to 43,379 cells with 6,382 flip-flops and 5,830 um2
(`signoff sim signoff/maulinkmargin.toml logic` on 7d15b4f). The modules,
each mapped alone by the same steps, are given in the following table.

| module | instances | cells each | cells |
|---|---|---|---|
| `rxfifo`, 8 bits wide | 16 | 521 | 8,336 |
| `rxfifo`, 4 bits wide | 16 | 303 | 4,848 |
| `deskew`, controller and 16 bits | 1 | 8,055 | 8,055 |
| `align`, search and 16 barrel shifts | 1 | 6,589 | 6,589 |
| `regs` | 1 | 5,967 | 5,967 |
| `ofscal`, one controller for 48 slicers | 1 | 1,985 | 1,985 |
| `scan` | 1 | 1,911 | 1,911 |
| `seq`, `txsched`, `prbs_checker` | 1 each | 754, 589, 651 | 1,994 |
| output registers and `picode` of each bit, the rest of the whole | 16 | 231 | 3,694 |

**Still open.** 43,379 cells is 2.9 times the budget. What is left is
mostly the 32 receive FIFOs with 1,536 storage flip-flops, the 16 per-bit
parts of deskew, the 16 barrel shifts and output registers that mission mode
needs, and the register block. FIFOs of depth 4 would save 768 storage
flip-flops, but leave no read margin that can be stated before the flow gives
the clock insertion delays, and are not taken (logic datasheet, section 3.7).
