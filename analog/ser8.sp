* ----------------------------------------------------------------------------
* ser8.sp   8:1 latch serialiser tree without its final 2:1 stage
* ----------------------------------------------------------------------------

* The eight inputs must change between 50 ps and 350 ps after the rising edge of
* ck1, once a word. The serial order at the final mux output is d0 first, then
* d1, d2 and so on to d7. Bits d0, d2, d4 and d6 are sent on e, the others on o.
* Each rising edge of ck1 follows a rising edge of ck, by 69.7, 89.6 and 124.6 ps
* at ff, tt and ss on the blk_ser8 deck. Bit d0 of the word launched from that
* edge of ck1 leaves the final mux in the ck low phase that starts 3.5 ck
* periods after that edge of ck.
*
* Output e changes shortly after each rising edge of ck and is stable while ck is
* low. Output o changes shortly after each falling edge of ck and is stable while
* ck is high. The clock ck is the same 4 GHz clock that drives the final mux.
*
* Both dividers reset synchronously. The 1 GHz divider takes rst two ck periods
* late, because the 2 GHz clock stops while rst is high. After rst falls the
* first rising edge of ck1 follows the third rising edge of ck.

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck rst e o ck1 vdd vss

* ============================================================================
* Clocks
* ============================================================================

* Inverted ck from a mux2 with its inputs tied to the rails, so that ser8 holds
* leaf cells only. Its delay tracks that of the final mux.
Xckb    vdd   vss   ck    ckb   vdd vss  mux2

Xdiv2   ck    rst   c2    c2b   vdd vss  div2
Xdiv1   c2    rst1  c1    c1b   vdd vss  div2
Xck1    c1    ck1               vdd vss  clkbuf

* Reset of the 1 GHz divider, two ck periods late
Xrst1   rst   ckb   ra1         vdd vss  latch
Xrst2   ra1   ck    rb1         vdd vss  latch
Xrst3   rb1   ckb   ra2         vdd vss  latch
Xrst4   ra2   ck    rst1        vdd vss  latch

* ============================================================================
* 1 GHz stage
* ============================================================================
* Each second input is held through c1 high by a latch open while c1 is low.
Xla     d4    c1b   h4          vdd vss  latch
Xlb     d6    c1b   h6          vdd vss  latch
Xlc     d5    c1b   h5          vdd vss  latch
Xld     d7    c1b   h7          vdd vss  latch
Xma     d0    h4    c1    ma    vdd vss  mux2
Xmb     d2    h6    c1    mb    vdd vss  mux2
Xmc     d1    h5    c1    mc    vdd vss  mux2
Xmd     d3    h7    c1    md    vdd vss  mux2

* ============================================================================
* 2 GHz stage
* ============================================================================
* Inputs mb and md are held through c2 high by a latch open while c2 is low.
Xhb     mb    c2b   hb          vdd vss  latch
Xhd     md    c2b   hd          vdd vss  latch
Xme     ma    hb    c2    e     vdd vss  mux2
Xmo     mc    hd    c2    ou    vdd vss  mux2

* ============================================================================
* Odd output, moved to the falling edge of ck
* ============================================================================
Xho     ou    ckb   o           vdd vss  latch

* Every net above is driven by a leaf cell, which carries its wire load.
.ends ser8
