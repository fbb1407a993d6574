* ----------------------------------------------------------------------------
* lane.sp   one data bit, the clock lane and their neighbours
* ----------------------------------------------------------------------------

* Supplies are split so that the bit's energy can be told from the clock
* lane's and the neighbours': vddbit feeds the bit from ser8 to the demux,
* vddclk the clock lane from its mux to the distribution tree, vddnbr the
* four neighbour transmitters. The neighbours' e and o streams come from the
* bench, the bit's eight streams go through ser8. cken is the logic's clock
* enable, which holds the clock lane's pad low while it is low.
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck rst cken
+ ne1 no1 ne3 no3 ce1 co1 ce3 co3
+ vref cal rxrst
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 ts5 ts4 ts3 ts2 ts1 ts0
+ sc6 sc5 sc4 sc3 sc2 sc1 sc0
+ dsel3 dsel2 dsel1 dsel0
+ dwt15 dwt14 dwt13 dwt12 dwt11 dwt10 dwt9 dwt8 dwt7 dwt6 dwt5 dwt4 dwt3 dwt2 dwt1 dwt0
+ ssel3 ssel2 ssel1 ssel0
+ swt15 swt14 swt13 swt12 swt11 swt10 swt9 swt8 swt7 swt6 swt5 swt4 swt3 swt2 swt1 swt0
+ e0 e1 e2 e3 o0 o1 o2 o3 s0 s1 s2 s3 wd ws ck1
+ vddbit vddclk vddnbr vss
+ dvteven=0 dvtodd=0

* ============================================================================
* TX clock buffers
* ============================================================================
* Every final mux gets its own buffer of equal load, so that the bit, the
* clock lane and the neighbours launch on aligned edges.
Xcks    ck ckser  vddbit vss  clkbuf
Xckd    ck ckdat  vddbit vss  clkbuf
Xckc    ck ckclk  vddclk vss  clkbuf
Xckn1   ck ckn1   vddnbr vss  clkbuf
Xckn3   ck ckn3   vddnbr vss  clkbuf
Xckm1   ck ckm1   vddnbr vss  clkbuf
Xckm3   ck ckm3   vddnbr vss  clkbuf

* ============================================================================
* Transmitters
* ============================================================================
Xser    d0 d1 d2 d3 d4 d5 d6 d7 ckser rst e o ck1 vddbit vss  ser8
Xtxd    e o ckdat txd vddbit vddbit vss  txdata
Xtxc    ckclk cken txc vddclk vddclk vss  txclk
Xtxn1   ne1 no1 ckn1 txn1 vddnbr vddnbr vss  txdata
Xtxn3   ne3 no3 ckn3 txn3 vddnbr vddnbr vss  txdata
Xtxm1   ce1 co1 ckm1 txm1 vddnbr vddnbr vss  txdata
Xtxm3   ce3 co3 ckm3 txm3 vddnbr vddnbr vss  txdata

* ============================================================================
* Package traces and the neighbours' receivers
* ============================================================================
Xtrd    txn1 txd txn3 rxn1 rxd rxn3 vss  trace3
Xtrc    txm1 txc txm3 rxm1 rxc rxm3 vss  trace3
Xpn1    rxn1 vss  pad
Xtn1    rxn1 vss  term
Xpn3    rxn3 vss  pad
Xtn3    rxn3 vss  term
Xpm1    rxm1 vss  pad
Xtm1    rxm1 vss  term
Xpm3    rxm3 vss  pad
Xtm3    rxm3 vss  term

* ============================================================================
* Receivers
* ============================================================================
Xrxc    rxc i q ib qb vddclk vss  rxclk
Xrxb    rxd vref cal rxrst
+       te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 ts5 ts4 ts3 ts2 ts1 ts0
+       sc6 sc5 sc4 sc3 sc2 sc1 sc0
+       dsel3 dsel2 dsel1 dsel0
+       dwt15 dwt14 dwt13 dwt12 dwt11 dwt10 dwt9 dwt8 dwt7 dwt6 dwt5 dwt4 dwt3 dwt2 dwt1 dwt0
+       ssel3 ssel2 ssel1 ssel0
+       swt15 swt14 swt13 swt12 swt11 swt10 swt9 swt8 swt7 swt6 swt5 swt4 swt3 swt2 swt1 swt0
+       i q ib qb
+       e0 e1 e2 e3 o0 o1 o2 o3 s0 s1 s2 s3 wd ws
+       vddbit vss  rxbit dvteven={dvteven} dvtodd={dvtodd}
.ends lane
