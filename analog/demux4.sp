* ----------------------------------------------------------------------------
* demux4.sp   1:4 latch demux behind a slicer, one word a ns
* ----------------------------------------------------------------------------

* The input d is sampled at every edge of c2. Outputs q0 to q3 change together
* shortly after each falling edge of ckw and hold four consecutive bits, q0 the
* earliest, for the rest of the 1 ns period. The logic writes them on the rising
* edge of ckw.
*
* Wiring in rxbit. One div2 chain per interpolator, both stages with rst, makes
* c2 = div2(ck) and c4 = div2(c2) from that interpolator's ck. The data chain
* clocks the even and the odd demux4, the scan chain the scan demux4, and a dummy
* div2 on the scan chain's c2 gives both chains equal loads. The even and the
* scan slicer output each pass a latch clocked by their interpolator's ckb before
* d, which moves their bit changes to the falling edge of ck, where the odd
* slicer's bits change. The odd slicer output goes to d directly.
*
* Stage one holds bit pairs for 500 ps from each rising edge of c2. Stage two
* takes a pair at each edge of c4q, a copy of c4 moved to the falling edge of
* c2, so that c4 never samples data that c2 has just launched.

.subckt demux4 d c2 c2b c4 c4b q0 q1 q2 q3 ckw vdd vss

* ============================================================================
* Quarter-rate clocks on the falling edge of c2
* ============================================================================
Xqa     c4    c2    qa          vdd vss  latch
Xqb     qa    c2b   c4q         vdd vss  latch
Xqc     c4b   c2    qc          vdd vss  latch
Xqd     qc    c2b   c4qb        vdd vss  latch
Xwa     c4    c2    wa          vdd vss  latch
Xwb     wa    c2b   ckw         vdd vss  latch

* ============================================================================
* Stage one, pairs on the rising edge of c2
* ============================================================================
* Bit a is sampled at the falling edge of c2, bit b at the next rising edge.
Xa1     d     c2    a1          vdd vss  latch
Xa2     a1    c2b   a2          vdd vss  latch
Xa3     a2    c2    a           vdd vss  latch
Xb1     d     c2b   b1          vdd vss  latch
Xb2     b1    c2    b           vdd vss  latch

* ============================================================================
* Stage two, words on the falling edge of c4q
* ============================================================================
* Pair x is taken at the rising edge of c4q and held to the falling edge, when
* pair y is taken.
Xx1     a     c4qb  x1          vdd vss  latch
Xx2     x1    c4q   x2          vdd vss  latch
Xx3     x2    c4qb  q0          vdd vss  latch
Xx4     b     c4qb  x4          vdd vss  latch
Xx5     x4    c4q   x5          vdd vss  latch
Xx6     x5    c4qb  q1          vdd vss  latch
Xy1     a     c4q   y1          vdd vss  latch
Xy2     y1    c4qb  q2          vdd vss  latch
Xy4     b     c4q   y4          vdd vss  latch
Xy5     y4    c4qb  q3          vdd vss  latch

* Every net above is driven by a leaf cell, which carries its wire load.
.ends demux4
