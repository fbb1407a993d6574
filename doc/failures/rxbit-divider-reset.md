# Divide-by-4 stages of rxbit kept their power-up state

**Block.** `rxbit`.

**Seen.** Found in review: the divide-by-4 stages of the data chain, the scan chain and the dummy divider took rst while c2 and k2 were held low, so after every reset c4, k4 and kx stood as they had powered up. The scan frame was random against the data frame.

**Cause.** A synchronous reset needs clock edges, and the divide-by-2 stops its output while rst is high. The lane starts every node from zero, which hid it.

**Fix.** Each chain takes rst through four latches on its interpolator clock to the divide-by-4 and the dummy divider. They sample on the falling edge, half a period from the divide-by-2, so the release falls between the first and second rising edges of c2 or k2 whichever of the two decides first on an asynchronous rst. The `blk_rxbit` deck starts one receiver with every divider at 0 and one with every divider at 1, released half a period apart, and after reset their wd, ws and kx edges stand within 0.2 ps of each other at tt and ff and within 10.6 ps at ss, where receiver b's release came 44 ps before an sck edge and slowed the first k2 edge. A wrong state would move them by 500 ps.
