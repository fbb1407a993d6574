# Deskew in lock step above the size of its budget

**Block.** Deskew, `deskew`, `deskew_bit` and `deskew_centre`.

**Seen.** The budget of the shared engines put deskew at about 5,900 cells, a controller of 800, an arithmetic of 300 and 300 cells a bit. Built in lock step (88f39a7), Yosys with the asap7 SS RVT Liberty maps deskew with 16 bits to 7,642 cells and 1,105 flip-flops, against 20,064 cells for the 16 engines before. Built with 1, 8 and 16 bits it maps to 1,036, 4,114 and 7,642 cells, about 440 cells a bit with its share of the arithmetic's input selection. One `deskew_bit` alone maps to 473 cells with 67 flip-flops, and `deskew_centre` to 422 cells.

**Cause.** A bit keeps 67 flip-flops that the rules of logic section 3.4 need: scan and base codes (12), checker (8), error count and zero word (9), E1 and the failing distance (13), left edge and first centre (17), and 8 for the lock, side and result. The budget left out E1 and the failing distance, as review finding Q7 says. Each stored bit costs about 3.8 mapped cells, the asap7 flip-flop with reset, the inverter of its QN output and the selection of its input. A trial without E1, the failing distance, the left edge and the first centre mapped to 359 cells against 473. A trial without the `done` flip-flop mapped to 476 cells and was not kept.

**State.** Open. Fewer cells a bit need fewer stored bits, which the rules of the edge and centre arithmetic, held equal to the model's training, do not allow. Deskew takes 12,422 cells fewer than before, and the logic maps to 56,312 cells against 69,149.
