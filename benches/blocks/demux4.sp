demux4 block bench
* ----------------------------------------------------------------------------
* demux4.sp   demux bench, data and scan chains, two start states
* ----------------------------------------------------------------------------

.include $ROOT/analog/demux4.sp

* ============================================================================
* Supplies and interpolator clocks
* ============================================================================
* Each interpolator is stood in for by two pulse sources behind 100 ohm and a
* clkbuf, giving ck and ckb. The scan clock runs 60 ps after the data clock.
Vdd    vdd    0    {vdd}
Vdmx   vdmx   0    {vdd}
Vck    cks    0    PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Vckb   ckbs   0    PULSE({vdd} 0 100p 15p 15p 110p 250p)
Vsk    skss   0    PULSE(0 {vdd} 160p 15p 15p 110p 250p)
Vskb   skbss  0    PULSE({vdd} 0 160p 15p 15p 110p 250p)

* ============================================================================
* Slicer outputs
* ============================================================================
* PRBS7 bits behind 200 ohm. Each bit changes either 20 ps or 99 ps after its
* clock source edge, chosen at random with a fixed seed, so that it changes at
* most 15 ps or at least 80 ps after the buffered clock edge at every corner.
Ve     ves    0  PWL(
+ 0.0p 0  1449.0p 0  1464.0p {vdd}  1949.0p {vdd}  1964.0p 0  2449.0p 0  2464.0p {vdd}  3199.0p {vdd}
+ 3214.0p 0  3449.0p 0  3464.0p {vdd}  3699.0p {vdd}  3714.0p 0  3949.0p 0  3964.0p {vdd}  4199.0p {vdd}
+ 4214.0p 0  4699.0p 0  4714.0p {vdd}  5949.0p {vdd}  5964.0p 0  6120.0p 0  6135.0p {vdd}  6449.0p {vdd}
+ 6464.0p 0  7449.0p 0  7464.0p {vdd}  8199.0p {vdd}  8214.0p 0  8949.0p 0  8964.0p {vdd}  9120.0p {vdd}
+ 9135.0p 0  9699.0p 0  9714.0p {vdd}  9949.0p {vdd}  9964.0p 0)
Vo     vos    0  PWL(
+ 0.0p 0  1574.0p 0  1589.0p {vdd}  1995.0p {vdd}  2010.0p 0  2324.0p 0  2339.0p {vdd}  2574.0p {vdd}
+ 2589.0p 0  2995.0p 0  3010.0p {vdd}  3324.0p {vdd}  3339.0p 0  3495.0p 0  3510.0p {vdd}  4245.0p {vdd}
+ 4260.0p 0  4574.0p 0  4589.0p {vdd}  5324.0p {vdd}  5339.0p 0  5824.0p 0  5839.0p {vdd}  6324.0p {vdd}
+ 6339.0p 0  6745.0p 0  6760.0p {vdd}  6995.0p {vdd}  7010.0p 0  7245.0p 0  7260.0p {vdd}  7574.0p {vdd}
+ 7589.0p 0  7745.0p 0  7760.0p {vdd}  7995.0p {vdd}  8010.0p 0  8245.0p 0  8260.0p {vdd}  9995.0p {vdd}
+ 10010.0p 0)
Vs     vsc    0  PWL(
+ 0.0p 0  1180.0p 0  1195.0p {vdd}  2430.0p {vdd}  2445.0p 0  3930.0p 0  3945.0p {vdd}  4259.0p {vdd}
+ 4274.0p 0  5509.0p 0  5524.0p {vdd}  5930.0p {vdd}  5945.0p 0  7009.0p 0  7024.0p {vdd}  7259.0p {vdd}
+ 7274.0p 0  7430.0p 0  7445.0p {vdd}  7680.0p {vdd}  7695.0p 0  8509.0p 0  8524.0p {vdd}  9509.0p {vdd}
+ 9524.0p 0  10009.0p 0  10024.0p {vdd})

* ============================================================================
* Start state 0
* ============================================================================
Vrst_0  rsts_0  0  PWL(0.0p {vdd} 537.5p {vdd} 552.5p 0)
Rrst_0  rsts_0  rst_0  200
Rck_0   cks   cka_0   100
Rckb_0  ckbs  ckba_0  100
Rsk_0   skss  ska_0   100
Rskb_0  skbss skba_0  100
Xck_0   cka_0   ck_0    vdd 0  clkbuf
Xckb_0  ckba_0  ckb_0   vdd 0  clkbuf
Xsk_0   ska_0   sk_0    vdd 0  clkbuf
Xskb_0  skba_0  skb_0   vdd 0  clkbuf
Re_0    ves   de_0   200
Ro_0    vos   do_0   200
Rs_0    vsc   ds_0   200

* Data chain, even and odd demux
Xd2_0   ck_0  rst_0  c2_0  c2b_0  vdmx 0  div2
Xd4_0   c2_0  rst_0  c4_0  c4b_0  vdmx 0  div2
Xre_0   de_0  ckb_0  ye_0          vdmx 0  latch
Xev_0   ye_0  c2_0 c2b_0 c4_0 c4b_0  e0_0 e1_0 e2_0 e3_0  we_0  vdmx 0  demux4
Xod_0   do_0  c2_0 c2b_0 c4_0 c4b_0  o0_0 o1_0 o2_0 o3_0  wo_0  vdmx 0  demux4

* Scan chain with its dummy divider, scan demux
Xs2_0   sk_0  rst_0  s2_0  s2b_0  vdmx 0  div2
Xs4_0   s2_0  rst_0  s4_0  s4b_0  vdmx 0  div2
Xsx_0   s2_0  rst_0  sx_0  sxb_0  vdmx 0  div2
Xrs_0   ds_0  skb_0  ys_0          vdmx 0  latch
Xsc_0   ys_0  s2_0 s2b_0 s4_0 s4b_0  s0_0 s1_0 s2q_0 s3_0  ws_0  vdmx 0  demux4

* FIFO inputs of the logic, one latch each
XFe0_0  e0_0   we_0  fe0_0  vdd 0  latch
XFe1_0  e1_0   we_0  fe1_0  vdd 0  latch
XFe2_0  e2_0   we_0  fe2_0  vdd 0  latch
XFe3_0  e3_0   we_0  fe3_0  vdd 0  latch
XFo0_0  o0_0   wo_0  fo0_0  vdd 0  latch
XFo1_0  o1_0   wo_0  fo1_0  vdd 0  latch
XFo2_0  o2_0   wo_0  fo2_0  vdd 0  latch
XFo3_0  o3_0   wo_0  fo3_0  vdd 0  latch
XFs0_0  s0_0   ws_0  fs0_0  vdd 0  latch
XFs1_0  s1_0   ws_0  fs1_0  vdd 0  latch
XFs2_0  s2q_0  ws_0  fs2_0  vdd 0  latch
XFs3_0  s3_0   ws_0  fs3_0  vdd 0  latch

* ============================================================================
* Start state 1, reset released one ck period later
* ============================================================================
Vrst_1  rsts_1  0  PWL(0.0p {vdd} 787.5p {vdd} 802.5p 0)
Rrst_1  rsts_1  rst_1  200
Rck_1   cks   cka_1   100
Rckb_1  ckbs  ckba_1  100
Rsk_1   skss  ska_1   100
Rskb_1  skbss skba_1  100
Xck_1   cka_1   ck_1    vdd 0  clkbuf
Xckb_1  ckba_1  ckb_1   vdd 0  clkbuf
Xsk_1   ska_1   sk_1    vdd 0  clkbuf
Xskb_1  skba_1  skb_1   vdd 0  clkbuf
Re_1    ves   de_1   200
Ro_1    vos   do_1   200
Rs_1    vsc   ds_1   200

* Data chain, even and odd demux
Xd2_1   ck_1  rst_1  c2_1  c2b_1  vdmx 0  div2
Xd4_1   c2_1  rst_1  c4_1  c4b_1  vdmx 0  div2
Xre_1   de_1  ckb_1  ye_1          vdmx 0  latch
Xev_1   ye_1  c2_1 c2b_1 c4_1 c4b_1  e0_1 e1_1 e2_1 e3_1  we_1  vdmx 0  demux4
Xod_1   do_1  c2_1 c2b_1 c4_1 c4b_1  o0_1 o1_1 o2_1 o3_1  wo_1  vdmx 0  demux4

* Scan chain with its dummy divider, scan demux
Xs2_1   sk_1  rst_1  s2_1  s2b_1  vdmx 0  div2
Xs4_1   s2_1  rst_1  s4_1  s4b_1  vdmx 0  div2
Xsx_1   s2_1  rst_1  sx_1  sxb_1  vdmx 0  div2
Xrs_1   ds_1  skb_1  ys_1          vdmx 0  latch
Xsc_1   ys_1  s2_1 s2b_1 s4_1 s4b_1  s0_1 s1_1 s2q_1 s3_1  ws_1  vdmx 0  demux4

* FIFO inputs of the logic, one latch each
XFe0_1  e0_1   we_1  fe0_1  vdd 0  latch
XFe1_1  e1_1   we_1  fe1_1  vdd 0  latch
XFe2_1  e2_1   we_1  fe2_1  vdd 0  latch
XFe3_1  e3_1   we_1  fe3_1  vdd 0  latch
XFo0_1  o0_1   wo_1  fo0_1  vdd 0  latch
XFo1_1  o1_1   wo_1  fo1_1  vdd 0  latch
XFo2_1  o2_1   wo_1  fo2_1  vdd 0  latch
XFo3_1  o3_1   wo_1  fo3_1  vdd 0  latch
XFs0_1  s0_1   ws_1  fs0_1  vdd 0  latch
XFs1_1  s1_1   ws_1  fs1_1  vdd 0  latch
XFs2_1  s2q_1  ws_1  fs2_1  vdd 0  latch
XFs3_1  s3_1   ws_1  fs3_1  vdd 0  latch

.param wire=1

* The operating point of the dividers and latches fails to converge at ss
* and 0 C, so the run starts from zero with uic, as a supply ramp would,
* and settles while rst is high.
.tran 1p 12.357n uic

* ============================================================================
* Figures
* ============================================================================
* Words are read at the rising edges of ckw, as the FIFO writes them. The word
* written after data clock edge w holds bits w-7 to w-4. Which edges carry a
* write depends on the start state, so each demux counts errors for the four
* phases and keeps the best, even and odd together.
.meas tran me0_0_0    find v(e0_0) when v(we_0)={vdd/2} rise=1 td=2827.5p
.meas tran me0_1_0    find v(e1_0) when v(we_0)={vdd/2} rise=1 td=2827.5p
.meas tran me0_2_0    find v(e2_0) when v(we_0)={vdd/2} rise=1 td=2827.5p
.meas tran me0_3_0    find v(e3_0) when v(we_0)={vdd/2} rise=1 td=2827.5p
.meas tran me1_0_0    find v(e0_0) when v(we_0)={vdd/2} rise=1 td=3827.5p
.meas tran me1_1_0    find v(e1_0) when v(we_0)={vdd/2} rise=1 td=3827.5p
.meas tran me1_2_0    find v(e2_0) when v(we_0)={vdd/2} rise=1 td=3827.5p
.meas tran me1_3_0    find v(e3_0) when v(we_0)={vdd/2} rise=1 td=3827.5p
.meas tran me2_0_0    find v(e0_0) when v(we_0)={vdd/2} rise=1 td=4827.5p
.meas tran me2_1_0    find v(e1_0) when v(we_0)={vdd/2} rise=1 td=4827.5p
.meas tran me2_2_0    find v(e2_0) when v(we_0)={vdd/2} rise=1 td=4827.5p
.meas tran me2_3_0    find v(e3_0) when v(we_0)={vdd/2} rise=1 td=4827.5p
.meas tran me3_0_0    find v(e0_0) when v(we_0)={vdd/2} rise=1 td=5827.5p
.meas tran me3_1_0    find v(e1_0) when v(we_0)={vdd/2} rise=1 td=5827.5p
.meas tran me3_2_0    find v(e2_0) when v(we_0)={vdd/2} rise=1 td=5827.5p
.meas tran me3_3_0    find v(e3_0) when v(we_0)={vdd/2} rise=1 td=5827.5p
.meas tran me4_0_0    find v(e0_0) when v(we_0)={vdd/2} rise=1 td=6827.5p
.meas tran me4_1_0    find v(e1_0) when v(we_0)={vdd/2} rise=1 td=6827.5p
.meas tran me4_2_0    find v(e2_0) when v(we_0)={vdd/2} rise=1 td=6827.5p
.meas tran me4_3_0    find v(e3_0) when v(we_0)={vdd/2} rise=1 td=6827.5p
.meas tran me5_0_0    find v(e0_0) when v(we_0)={vdd/2} rise=1 td=7827.5p
.meas tran me5_1_0    find v(e1_0) when v(we_0)={vdd/2} rise=1 td=7827.5p
.meas tran me5_2_0    find v(e2_0) when v(we_0)={vdd/2} rise=1 td=7827.5p
.meas tran me5_3_0    find v(e3_0) when v(we_0)={vdd/2} rise=1 td=7827.5p
.meas tran me6_0_0    find v(e0_0) when v(we_0)={vdd/2} rise=1 td=8827.5p
.meas tran me6_1_0    find v(e1_0) when v(we_0)={vdd/2} rise=1 td=8827.5p
.meas tran me6_2_0    find v(e2_0) when v(we_0)={vdd/2} rise=1 td=8827.5p
.meas tran me6_3_0    find v(e3_0) when v(we_0)={vdd/2} rise=1 td=8827.5p
.meas tran me7_0_0    find v(e0_0) when v(we_0)={vdd/2} rise=1 td=9827.5p
.meas tran me7_1_0    find v(e1_0) when v(we_0)={vdd/2} rise=1 td=9827.5p
.meas tran me7_2_0    find v(e2_0) when v(we_0)={vdd/2} rise=1 td=9827.5p
.meas tran me7_3_0    find v(e3_0) when v(we_0)={vdd/2} rise=1 td=9827.5p
.meas tran mo0_0_0    find v(o0_0) when v(wo_0)={vdd/2} rise=1 td=2827.5p
.meas tran mo0_1_0    find v(o1_0) when v(wo_0)={vdd/2} rise=1 td=2827.5p
.meas tran mo0_2_0    find v(o2_0) when v(wo_0)={vdd/2} rise=1 td=2827.5p
.meas tran mo0_3_0    find v(o3_0) when v(wo_0)={vdd/2} rise=1 td=2827.5p
.meas tran mo1_0_0    find v(o0_0) when v(wo_0)={vdd/2} rise=1 td=3827.5p
.meas tran mo1_1_0    find v(o1_0) when v(wo_0)={vdd/2} rise=1 td=3827.5p
.meas tran mo1_2_0    find v(o2_0) when v(wo_0)={vdd/2} rise=1 td=3827.5p
.meas tran mo1_3_0    find v(o3_0) when v(wo_0)={vdd/2} rise=1 td=3827.5p
.meas tran mo2_0_0    find v(o0_0) when v(wo_0)={vdd/2} rise=1 td=4827.5p
.meas tran mo2_1_0    find v(o1_0) when v(wo_0)={vdd/2} rise=1 td=4827.5p
.meas tran mo2_2_0    find v(o2_0) when v(wo_0)={vdd/2} rise=1 td=4827.5p
.meas tran mo2_3_0    find v(o3_0) when v(wo_0)={vdd/2} rise=1 td=4827.5p
.meas tran mo3_0_0    find v(o0_0) when v(wo_0)={vdd/2} rise=1 td=5827.5p
.meas tran mo3_1_0    find v(o1_0) when v(wo_0)={vdd/2} rise=1 td=5827.5p
.meas tran mo3_2_0    find v(o2_0) when v(wo_0)={vdd/2} rise=1 td=5827.5p
.meas tran mo3_3_0    find v(o3_0) when v(wo_0)={vdd/2} rise=1 td=5827.5p
.meas tran mo4_0_0    find v(o0_0) when v(wo_0)={vdd/2} rise=1 td=6827.5p
.meas tran mo4_1_0    find v(o1_0) when v(wo_0)={vdd/2} rise=1 td=6827.5p
.meas tran mo4_2_0    find v(o2_0) when v(wo_0)={vdd/2} rise=1 td=6827.5p
.meas tran mo4_3_0    find v(o3_0) when v(wo_0)={vdd/2} rise=1 td=6827.5p
.meas tran mo5_0_0    find v(o0_0) when v(wo_0)={vdd/2} rise=1 td=7827.5p
.meas tran mo5_1_0    find v(o1_0) when v(wo_0)={vdd/2} rise=1 td=7827.5p
.meas tran mo5_2_0    find v(o2_0) when v(wo_0)={vdd/2} rise=1 td=7827.5p
.meas tran mo5_3_0    find v(o3_0) when v(wo_0)={vdd/2} rise=1 td=7827.5p
.meas tran mo6_0_0    find v(o0_0) when v(wo_0)={vdd/2} rise=1 td=8827.5p
.meas tran mo6_1_0    find v(o1_0) when v(wo_0)={vdd/2} rise=1 td=8827.5p
.meas tran mo6_2_0    find v(o2_0) when v(wo_0)={vdd/2} rise=1 td=8827.5p
.meas tran mo6_3_0    find v(o3_0) when v(wo_0)={vdd/2} rise=1 td=8827.5p
.meas tran mo7_0_0    find v(o0_0) when v(wo_0)={vdd/2} rise=1 td=9827.5p
.meas tran mo7_1_0    find v(o1_0) when v(wo_0)={vdd/2} rise=1 td=9827.5p
.meas tran mo7_2_0    find v(o2_0) when v(wo_0)={vdd/2} rise=1 td=9827.5p
.meas tran mo7_3_0    find v(o3_0) when v(wo_0)={vdd/2} rise=1 td=9827.5p
.meas tran ms0_0_0    find v(s0_0) when v(ws_0)={vdd/2} rise=1 td=2887.5p
.meas tran ms0_1_0    find v(s1_0) when v(ws_0)={vdd/2} rise=1 td=2887.5p
.meas tran ms0_2_0    find v(s2q_0) when v(ws_0)={vdd/2} rise=1 td=2887.5p
.meas tran ms0_3_0    find v(s3_0) when v(ws_0)={vdd/2} rise=1 td=2887.5p
.meas tran ms1_0_0    find v(s0_0) when v(ws_0)={vdd/2} rise=1 td=3887.5p
.meas tran ms1_1_0    find v(s1_0) when v(ws_0)={vdd/2} rise=1 td=3887.5p
.meas tran ms1_2_0    find v(s2q_0) when v(ws_0)={vdd/2} rise=1 td=3887.5p
.meas tran ms1_3_0    find v(s3_0) when v(ws_0)={vdd/2} rise=1 td=3887.5p
.meas tran ms2_0_0    find v(s0_0) when v(ws_0)={vdd/2} rise=1 td=4887.5p
.meas tran ms2_1_0    find v(s1_0) when v(ws_0)={vdd/2} rise=1 td=4887.5p
.meas tran ms2_2_0    find v(s2q_0) when v(ws_0)={vdd/2} rise=1 td=4887.5p
.meas tran ms2_3_0    find v(s3_0) when v(ws_0)={vdd/2} rise=1 td=4887.5p
.meas tran ms3_0_0    find v(s0_0) when v(ws_0)={vdd/2} rise=1 td=5887.5p
.meas tran ms3_1_0    find v(s1_0) when v(ws_0)={vdd/2} rise=1 td=5887.5p
.meas tran ms3_2_0    find v(s2q_0) when v(ws_0)={vdd/2} rise=1 td=5887.5p
.meas tran ms3_3_0    find v(s3_0) when v(ws_0)={vdd/2} rise=1 td=5887.5p
.meas tran ms4_0_0    find v(s0_0) when v(ws_0)={vdd/2} rise=1 td=6887.5p
.meas tran ms4_1_0    find v(s1_0) when v(ws_0)={vdd/2} rise=1 td=6887.5p
.meas tran ms4_2_0    find v(s2q_0) when v(ws_0)={vdd/2} rise=1 td=6887.5p
.meas tran ms4_3_0    find v(s3_0) when v(ws_0)={vdd/2} rise=1 td=6887.5p
.meas tran ms5_0_0    find v(s0_0) when v(ws_0)={vdd/2} rise=1 td=7887.5p
.meas tran ms5_1_0    find v(s1_0) when v(ws_0)={vdd/2} rise=1 td=7887.5p
.meas tran ms5_2_0    find v(s2q_0) when v(ws_0)={vdd/2} rise=1 td=7887.5p
.meas tran ms5_3_0    find v(s3_0) when v(ws_0)={vdd/2} rise=1 td=7887.5p
.meas tran ms6_0_0    find v(s0_0) when v(ws_0)={vdd/2} rise=1 td=8887.5p
.meas tran ms6_1_0    find v(s1_0) when v(ws_0)={vdd/2} rise=1 td=8887.5p
.meas tran ms6_2_0    find v(s2q_0) when v(ws_0)={vdd/2} rise=1 td=8887.5p
.meas tran ms6_3_0    find v(s3_0) when v(ws_0)={vdd/2} rise=1 td=8887.5p
.meas tran ms7_0_0    find v(s0_0) when v(ws_0)={vdd/2} rise=1 td=9887.5p
.meas tran ms7_1_0    find v(s1_0) when v(ws_0)={vdd/2} rise=1 td=9887.5p
.meas tran ms7_2_0    find v(s2q_0) when v(ws_0)={vdd/2} rise=1 td=9887.5p
.meas tran ms7_3_0    find v(s3_0) when v(ws_0)={vdd/2} rise=1 td=9887.5p
.meas tran xe0_0 param='(me0_0_0 > vdd/2 ? 1 : 0) + (me0_1_0 > vdd/2 ? 0 : 1) + (me0_2_0 > vdd/2 ? 0 : 1) + (me0_3_0 > vdd/2 ? 1 : 0) + (me1_0_0 > vdd/2 ? 1 : 0) + (me1_1_0 > vdd/2 ? 0 : 1) + (me1_2_0 > vdd/2 ? 0 : 1) + (me1_3_0 > vdd/2 ? 0 : 1) + (me2_0_0 > vdd/2 ? 1 : 0) + (me2_1_0 > vdd/2 ? 0 : 1) + (me2_2_0 > vdd/2 ? 1 : 0) + (me2_3_0 > vdd/2 ? 0 : 1) + (me3_0_0 > vdd/2 ? 1 : 0) + (me3_1_0 > vdd/2 ? 1 : 0) + (me3_2_0 > vdd/2 ? 0 : 1) + (me3_3_0 > vdd/2 ? 0 : 1) + (me4_0_0 > vdd/2 ? 0 : 1) + (me4_1_0 > vdd/2 ? 0 : 1) + (me4_2_0 > vdd/2 ? 0 : 1) + (me4_3_0 > vdd/2 ? 1 : 0) + (me5_0_0 > vdd/2 ? 0 : 1) + (me5_1_0 > vdd/2 ? 1 : 0) + (me5_2_0 > vdd/2 ? 1 : 0) + (me5_3_0 > vdd/2 ? 1 : 0) + (me6_0_0 > vdd/2 ? 1 : 0) + (me6_1_0 > vdd/2 ? 0 : 1) + (me6_2_0 > vdd/2 ? 0 : 1) + (me6_3_0 > vdd/2 ? 0 : 1) + (me7_0_0 > vdd/2 ? 1 : 0) + (me7_1_0 > vdd/2 ? 1 : 0) + (me7_2_0 > vdd/2 ? 1 : 0) + (me7_3_0 > vdd/2 ? 0 : 1)'
.meas tran xe1_0 param='(me0_0_0 > vdd/2 ? 0 : 1) + (me0_1_0 > vdd/2 ? 0 : 1) + (me0_2_0 > vdd/2 ? 1 : 0) + (me0_3_0 > vdd/2 ? 1 : 0) + (me1_0_0 > vdd/2 ? 0 : 1) + (me1_1_0 > vdd/2 ? 0 : 1) + (me1_2_0 > vdd/2 ? 0 : 1) + (me1_3_0 > vdd/2 ? 1 : 0) + (me2_0_0 > vdd/2 ? 0 : 1) + (me2_1_0 > vdd/2 ? 1 : 0) + (me2_2_0 > vdd/2 ? 0 : 1) + (me2_3_0 > vdd/2 ? 1 : 0) + (me3_0_0 > vdd/2 ? 1 : 0) + (me3_1_0 > vdd/2 ? 0 : 1) + (me3_2_0 > vdd/2 ? 0 : 1) + (me3_3_0 > vdd/2 ? 0 : 1) + (me4_0_0 > vdd/2 ? 0 : 1) + (me4_1_0 > vdd/2 ? 0 : 1) + (me4_2_0 > vdd/2 ? 1 : 0) + (me4_3_0 > vdd/2 ? 0 : 1) + (me5_0_0 > vdd/2 ? 1 : 0) + (me5_1_0 > vdd/2 ? 1 : 0) + (me5_2_0 > vdd/2 ? 1 : 0) + (me5_3_0 > vdd/2 ? 1 : 0) + (me6_0_0 > vdd/2 ? 0 : 1) + (me6_1_0 > vdd/2 ? 0 : 1) + (me6_2_0 > vdd/2 ? 0 : 1) + (me6_3_0 > vdd/2 ? 1 : 0) + (me7_0_0 > vdd/2 ? 1 : 0) + (me7_1_0 > vdd/2 ? 1 : 0) + (me7_2_0 > vdd/2 ? 0 : 1) + (me7_3_0 > vdd/2 ? 1 : 0)'
.meas tran xe2_0 param='(me0_0_0 > vdd/2 ? 0 : 1) + (me0_1_0 > vdd/2 ? 1 : 0) + (me0_2_0 > vdd/2 ? 1 : 0) + (me0_3_0 > vdd/2 ? 0 : 1) + (me1_0_0 > vdd/2 ? 0 : 1) + (me1_1_0 > vdd/2 ? 0 : 1) + (me1_2_0 > vdd/2 ? 1 : 0) + (me1_3_0 > vdd/2 ? 0 : 1) + (me2_0_0 > vdd/2 ? 1 : 0) + (me2_1_0 > vdd/2 ? 0 : 1) + (me2_2_0 > vdd/2 ? 1 : 0) + (me2_3_0 > vdd/2 ? 1 : 0) + (me3_0_0 > vdd/2 ? 0 : 1) + (me3_1_0 > vdd/2 ? 0 : 1) + (me3_2_0 > vdd/2 ? 0 : 1) + (me3_3_0 > vdd/2 ? 0 : 1) + (me4_0_0 > vdd/2 ? 0 : 1) + (me4_1_0 > vdd/2 ? 1 : 0) + (me4_2_0 > vdd/2 ? 0 : 1) + (me4_3_0 > vdd/2 ? 1 : 0) + (me5_0_0 > vdd/2 ? 1 : 0) + (me5_1_0 > vdd/2 ? 1 : 0) + (me5_2_0 > vdd/2 ? 1 : 0) + (me5_3_0 > vdd/2 ? 0 : 1) + (me6_0_0 > vdd/2 ? 0 : 1) + (me6_1_0 > vdd/2 ? 0 : 1) + (me6_2_0 > vdd/2 ? 1 : 0) + (me6_3_0 > vdd/2 ? 1 : 0) + (me7_0_0 > vdd/2 ? 1 : 0) + (me7_1_0 > vdd/2 ? 0 : 1) + (me7_2_0 > vdd/2 ? 1 : 0) + (me7_3_0 > vdd/2 ? 1 : 0)'
.meas tran xe3_0 param='(me0_0_0 > vdd/2 ? 1 : 0) + (me0_1_0 > vdd/2 ? 1 : 0) + (me0_2_0 > vdd/2 ? 0 : 1) + (me0_3_0 > vdd/2 ? 0 : 1) + (me1_0_0 > vdd/2 ? 0 : 1) + (me1_1_0 > vdd/2 ? 1 : 0) + (me1_2_0 > vdd/2 ? 0 : 1) + (me1_3_0 > vdd/2 ? 1 : 0) + (me2_0_0 > vdd/2 ? 0 : 1) + (me2_1_0 > vdd/2 ? 1 : 0) + (me2_2_0 > vdd/2 ? 1 : 0) + (me2_3_0 > vdd/2 ? 0 : 1) + (me3_0_0 > vdd/2 ? 0 : 1) + (me3_1_0 > vdd/2 ? 0 : 1) + (me3_2_0 > vdd/2 ? 0 : 1) + (me3_3_0 > vdd/2 ? 0 : 1) + (me4_0_0 > vdd/2 ? 1 : 0) + (me4_1_0 > vdd/2 ? 0 : 1) + (me4_2_0 > vdd/2 ? 1 : 0) + (me4_3_0 > vdd/2 ? 1 : 0) + (me5_0_0 > vdd/2 ? 1 : 0) + (me5_1_0 > vdd/2 ? 1 : 0) + (me5_2_0 > vdd/2 ? 0 : 1) + (me5_3_0 > vdd/2 ? 0 : 1) + (me6_0_0 > vdd/2 ? 0 : 1) + (me6_1_0 > vdd/2 ? 1 : 0) + (me6_2_0 > vdd/2 ? 1 : 0) + (me6_3_0 > vdd/2 ? 1 : 0) + (me7_0_0 > vdd/2 ? 0 : 1) + (me7_1_0 > vdd/2 ? 1 : 0) + (me7_2_0 > vdd/2 ? 1 : 0) + (me7_3_0 > vdd/2 ? 0 : 1)'
.meas tran xo0_0 param='(mo0_0_0 > vdd/2 ? 1 : 0) + (mo0_1_0 > vdd/2 ? 0 : 1) + (mo0_2_0 > vdd/2 ? 0 : 1) + (mo0_3_0 > vdd/2 ? 1 : 0) + (mo1_0_0 > vdd/2 ? 0 : 1) + (mo1_1_0 > vdd/2 ? 1 : 0) + (mo1_2_0 > vdd/2 ? 1 : 0) + (mo1_3_0 > vdd/2 ? 0 : 1) + (mo2_0_0 > vdd/2 ? 1 : 0) + (mo2_1_0 > vdd/2 ? 0 : 1) + (mo2_2_0 > vdd/2 ? 0 : 1) + (mo2_3_0 > vdd/2 ? 0 : 1) + (mo3_0_0 > vdd/2 ? 1 : 0) + (mo3_1_0 > vdd/2 ? 0 : 1) + (mo3_2_0 > vdd/2 ? 0 : 1) + (mo3_3_0 > vdd/2 ? 0 : 1) + (mo4_0_0 > vdd/2 ? 1 : 0) + (mo4_1_0 > vdd/2 ? 1 : 0) + (mo4_2_0 > vdd/2 ? 0 : 1) + (mo4_3_0 > vdd/2 ? 0 : 1) + (mo5_0_0 > vdd/2 ? 1 : 0) + (mo5_1_0 > vdd/2 ? 1 : 0) + (mo5_2_0 > vdd/2 ? 0 : 1) + (mo5_3_0 > vdd/2 ? 1 : 0) + (mo6_0_0 > vdd/2 ? 0 : 1) + (mo6_1_0 > vdd/2 ? 1 : 0) + (mo6_2_0 > vdd/2 ? 0 : 1) + (mo6_3_0 > vdd/2 ? 1 : 0) + (mo7_0_0 > vdd/2 ? 0 : 1) + (mo7_1_0 > vdd/2 ? 0 : 1) + (mo7_2_0 > vdd/2 ? 0 : 1) + (mo7_3_0 > vdd/2 ? 0 : 1)'
.meas tran xo1_0 param='(mo0_0_0 > vdd/2 ? 0 : 1) + (mo0_1_0 > vdd/2 ? 0 : 1) + (mo0_2_0 > vdd/2 ? 1 : 0) + (mo0_3_0 > vdd/2 ? 0 : 1) + (mo1_0_0 > vdd/2 ? 1 : 0) + (mo1_1_0 > vdd/2 ? 1 : 0) + (mo1_2_0 > vdd/2 ? 0 : 1) + (mo1_3_0 > vdd/2 ? 1 : 0) + (mo2_0_0 > vdd/2 ? 0 : 1) + (mo2_1_0 > vdd/2 ? 0 : 1) + (mo2_2_0 > vdd/2 ? 0 : 1) + (mo2_3_0 > vdd/2 ? 1 : 0) + (mo3_0_0 > vdd/2 ? 0 : 1) + (mo3_1_0 > vdd/2 ? 0 : 1) + (mo3_2_0 > vdd/2 ? 0 : 1) + (mo3_3_0 > vdd/2 ? 1 : 0) + (mo4_0_0 > vdd/2 ? 1 : 0) + (mo4_1_0 > vdd/2 ? 0 : 1) + (mo4_2_0 > vdd/2 ? 0 : 1) + (mo4_3_0 > vdd/2 ? 1 : 0) + (mo5_0_0 > vdd/2 ? 1 : 0) + (mo5_1_0 > vdd/2 ? 0 : 1) + (mo5_2_0 > vdd/2 ? 1 : 0) + (mo5_3_0 > vdd/2 ? 0 : 1) + (mo6_0_0 > vdd/2 ? 1 : 0) + (mo6_1_0 > vdd/2 ? 0 : 1) + (mo6_2_0 > vdd/2 ? 1 : 0) + (mo6_3_0 > vdd/2 ? 0 : 1) + (mo7_0_0 > vdd/2 ? 0 : 1) + (mo7_1_0 > vdd/2 ? 0 : 1) + (mo7_2_0 > vdd/2 ? 0 : 1) + (mo7_3_0 > vdd/2 ? 0 : 1)'
.meas tran xo2_0 param='(mo0_0_0 > vdd/2 ? 0 : 1) + (mo0_1_0 > vdd/2 ? 1 : 0) + (mo0_2_0 > vdd/2 ? 0 : 1) + (mo0_3_0 > vdd/2 ? 1 : 0) + (mo1_0_0 > vdd/2 ? 1 : 0) + (mo1_1_0 > vdd/2 ? 0 : 1) + (mo1_2_0 > vdd/2 ? 1 : 0) + (mo1_3_0 > vdd/2 ? 0 : 1) + (mo2_0_0 > vdd/2 ? 0 : 1) + (mo2_1_0 > vdd/2 ? 0 : 1) + (mo2_2_0 > vdd/2 ? 1 : 0) + (mo2_3_0 > vdd/2 ? 0 : 1) + (mo3_0_0 > vdd/2 ? 0 : 1) + (mo3_1_0 > vdd/2 ? 0 : 1) + (mo3_2_0 > vdd/2 ? 1 : 0) + (mo3_3_0 > vdd/2 ? 1 : 0) + (mo4_0_0 > vdd/2 ? 0 : 1) + (mo4_1_0 > vdd/2 ? 0 : 1) + (mo4_2_0 > vdd/2 ? 1 : 0) + (mo4_3_0 > vdd/2 ? 1 : 0) + (mo5_0_0 > vdd/2 ? 0 : 1) + (mo5_1_0 > vdd/2 ? 1 : 0) + (mo5_2_0 > vdd/2 ? 0 : 1) + (mo5_3_0 > vdd/2 ? 1 : 0) + (mo6_0_0 > vdd/2 ? 0 : 1) + (mo6_1_0 > vdd/2 ? 1 : 0) + (mo6_2_0 > vdd/2 ? 0 : 1) + (mo6_3_0 > vdd/2 ? 0 : 1) + (mo7_0_0 > vdd/2 ? 0 : 1) + (mo7_1_0 > vdd/2 ? 0 : 1) + (mo7_2_0 > vdd/2 ? 0 : 1) + (mo7_3_0 > vdd/2 ? 0 : 1)'
.meas tran xo3_0 param='(mo0_0_0 > vdd/2 ? 1 : 0) + (mo0_1_0 > vdd/2 ? 0 : 1) + (mo0_2_0 > vdd/2 ? 1 : 0) + (mo0_3_0 > vdd/2 ? 1 : 0) + (mo1_0_0 > vdd/2 ? 0 : 1) + (mo1_1_0 > vdd/2 ? 1 : 0) + (mo1_2_0 > vdd/2 ? 0 : 1) + (mo1_3_0 > vdd/2 ? 0 : 1) + (mo2_0_0 > vdd/2 ? 0 : 1) + (mo2_1_0 > vdd/2 ? 1 : 0) + (mo2_2_0 > vdd/2 ? 0 : 1) + (mo2_3_0 > vdd/2 ? 0 : 1) + (mo3_0_0 > vdd/2 ? 0 : 1) + (mo3_1_0 > vdd/2 ? 1 : 0) + (mo3_2_0 > vdd/2 ? 1 : 0) + (mo3_3_0 > vdd/2 ? 0 : 1) + (mo4_0_0 > vdd/2 ? 0 : 1) + (mo4_1_0 > vdd/2 ? 1 : 0) + (mo4_2_0 > vdd/2 ? 1 : 0) + (mo4_3_0 > vdd/2 ? 0 : 1) + (mo5_0_0 > vdd/2 ? 1 : 0) + (mo5_1_0 > vdd/2 ? 0 : 1) + (mo5_2_0 > vdd/2 ? 1 : 0) + (mo5_3_0 > vdd/2 ? 0 : 1) + (mo6_0_0 > vdd/2 ? 1 : 0) + (mo6_1_0 > vdd/2 ? 0 : 1) + (mo6_2_0 > vdd/2 ? 0 : 1) + (mo6_3_0 > vdd/2 ? 0 : 1) + (mo7_0_0 > vdd/2 ? 0 : 1) + (mo7_1_0 > vdd/2 ? 0 : 1) + (mo7_2_0 > vdd/2 ? 0 : 1) + (mo7_3_0 > vdd/2 ? 0 : 1)'
.meas tran xs0_0 param='(ms0_0_0 > vdd/2 ? 0 : 1) + (ms0_1_0 > vdd/2 ? 0 : 1) + (ms0_2_0 > vdd/2 ? 0 : 1) + (ms0_3_0 > vdd/2 ? 0 : 1) + (ms1_0_0 > vdd/2 ? 0 : 1) + (ms1_1_0 > vdd/2 ? 1 : 0) + (ms1_2_0 > vdd/2 ? 1 : 0) + (ms1_3_0 > vdd/2 ? 1 : 0) + (ms2_0_0 > vdd/2 ? 1 : 0) + (ms2_1_0 > vdd/2 ? 1 : 0) + (ms2_2_0 > vdd/2 ? 1 : 0) + (ms2_3_0 > vdd/2 ? 0 : 1) + (ms3_0_0 > vdd/2 ? 1 : 0) + (ms3_1_0 > vdd/2 ? 1 : 0) + (ms3_2_0 > vdd/2 ? 1 : 0) + (ms3_3_0 > vdd/2 ? 1 : 0) + (ms4_0_0 > vdd/2 ? 1 : 0) + (ms4_1_0 > vdd/2 ? 0 : 1) + (ms4_2_0 > vdd/2 ? 0 : 1) + (ms4_3_0 > vdd/2 ? 1 : 0) + (ms5_0_0 > vdd/2 ? 1 : 0) + (ms5_1_0 > vdd/2 ? 1 : 0) + (ms5_2_0 > vdd/2 ? 1 : 0) + (ms5_3_0 > vdd/2 ? 0 : 1) + (ms6_0_0 > vdd/2 ? 1 : 0) + (ms6_1_0 > vdd/2 ? 0 : 1) + (ms6_2_0 > vdd/2 ? 1 : 0) + (ms6_3_0 > vdd/2 ? 1 : 0) + (ms7_0_0 > vdd/2 ? 1 : 0) + (ms7_1_0 > vdd/2 ? 0 : 1) + (ms7_2_0 > vdd/2 ? 0 : 1) + (ms7_3_0 > vdd/2 ? 0 : 1)'
.meas tran xs1_0 param='(ms0_0_0 > vdd/2 ? 0 : 1) + (ms0_1_0 > vdd/2 ? 0 : 1) + (ms0_2_0 > vdd/2 ? 0 : 1) + (ms0_3_0 > vdd/2 ? 0 : 1) + (ms1_0_0 > vdd/2 ? 1 : 0) + (ms1_1_0 > vdd/2 ? 1 : 0) + (ms1_2_0 > vdd/2 ? 1 : 0) + (ms1_3_0 > vdd/2 ? 1 : 0) + (ms2_0_0 > vdd/2 ? 1 : 0) + (ms2_1_0 > vdd/2 ? 1 : 0) + (ms2_2_0 > vdd/2 ? 0 : 1) + (ms2_3_0 > vdd/2 ? 1 : 0) + (ms3_0_0 > vdd/2 ? 1 : 0) + (ms3_1_0 > vdd/2 ? 1 : 0) + (ms3_2_0 > vdd/2 ? 1 : 0) + (ms3_3_0 > vdd/2 ? 1 : 0) + (ms4_0_0 > vdd/2 ? 0 : 1) + (ms4_1_0 > vdd/2 ? 0 : 1) + (ms4_2_0 > vdd/2 ? 1 : 0) + (ms4_3_0 > vdd/2 ? 1 : 0) + (ms5_0_0 > vdd/2 ? 1 : 0) + (ms5_1_0 > vdd/2 ? 1 : 0) + (ms5_2_0 > vdd/2 ? 0 : 1) + (ms5_3_0 > vdd/2 ? 1 : 0) + (ms6_0_0 > vdd/2 ? 0 : 1) + (ms6_1_0 > vdd/2 ? 1 : 0) + (ms6_2_0 > vdd/2 ? 1 : 0) + (ms6_3_0 > vdd/2 ? 1 : 0) + (ms7_0_0 > vdd/2 ? 0 : 1) + (ms7_1_0 > vdd/2 ? 0 : 1) + (ms7_2_0 > vdd/2 ? 0 : 1) + (ms7_3_0 > vdd/2 ? 0 : 1)'
.meas tran xs2_0 param='(ms0_0_0 > vdd/2 ? 0 : 1) + (ms0_1_0 > vdd/2 ? 0 : 1) + (ms0_2_0 > vdd/2 ? 0 : 1) + (ms0_3_0 > vdd/2 ? 1 : 0) + (ms1_0_0 > vdd/2 ? 1 : 0) + (ms1_1_0 > vdd/2 ? 1 : 0) + (ms1_2_0 > vdd/2 ? 1 : 0) + (ms1_3_0 > vdd/2 ? 1 : 0) + (ms2_0_0 > vdd/2 ? 1 : 0) + (ms2_1_0 > vdd/2 ? 0 : 1) + (ms2_2_0 > vdd/2 ? 1 : 0) + (ms2_3_0 > vdd/2 ? 1 : 0) + (ms3_0_0 > vdd/2 ? 1 : 0) + (ms3_1_0 > vdd/2 ? 1 : 0) + (ms3_2_0 > vdd/2 ? 1 : 0) + (ms3_3_0 > vdd/2 ? 0 : 1) + (ms4_0_0 > vdd/2 ? 0 : 1) + (ms4_1_0 > vdd/2 ? 1 : 0) + (ms4_2_0 > vdd/2 ? 1 : 0) + (ms4_3_0 > vdd/2 ? 1 : 0) + (ms5_0_0 > vdd/2 ? 1 : 0) + (ms5_1_0 > vdd/2 ? 0 : 1) + (ms5_2_0 > vdd/2 ? 1 : 0) + (ms5_3_0 > vdd/2 ? 0 : 1) + (ms6_0_0 > vdd/2 ? 1 : 0) + (ms6_1_0 > vdd/2 ? 1 : 0) + (ms6_2_0 > vdd/2 ? 1 : 0) + (ms6_3_0 > vdd/2 ? 0 : 1) + (ms7_0_0 > vdd/2 ? 0 : 1) + (ms7_1_0 > vdd/2 ? 0 : 1) + (ms7_2_0 > vdd/2 ? 0 : 1) + (ms7_3_0 > vdd/2 ? 1 : 0)'
.meas tran xs3_0 param='(ms0_0_0 > vdd/2 ? 0 : 1) + (ms0_1_0 > vdd/2 ? 0 : 1) + (ms0_2_0 > vdd/2 ? 1 : 0) + (ms0_3_0 > vdd/2 ? 1 : 0) + (ms1_0_0 > vdd/2 ? 1 : 0) + (ms1_1_0 > vdd/2 ? 1 : 0) + (ms1_2_0 > vdd/2 ? 1 : 0) + (ms1_3_0 > vdd/2 ? 1 : 0) + (ms2_0_0 > vdd/2 ? 0 : 1) + (ms2_1_0 > vdd/2 ? 1 : 0) + (ms2_2_0 > vdd/2 ? 1 : 0) + (ms2_3_0 > vdd/2 ? 1 : 0) + (ms3_0_0 > vdd/2 ? 1 : 0) + (ms3_1_0 > vdd/2 ? 1 : 0) + (ms3_2_0 > vdd/2 ? 0 : 1) + (ms3_3_0 > vdd/2 ? 0 : 1) + (ms4_0_0 > vdd/2 ? 1 : 0) + (ms4_1_0 > vdd/2 ? 1 : 0) + (ms4_2_0 > vdd/2 ? 1 : 0) + (ms4_3_0 > vdd/2 ? 1 : 0) + (ms5_0_0 > vdd/2 ? 0 : 1) + (ms5_1_0 > vdd/2 ? 1 : 0) + (ms5_2_0 > vdd/2 ? 0 : 1) + (ms5_3_0 > vdd/2 ? 1 : 0) + (ms6_0_0 > vdd/2 ? 1 : 0) + (ms6_1_0 > vdd/2 ? 1 : 0) + (ms6_2_0 > vdd/2 ? 0 : 1) + (ms6_3_0 > vdd/2 ? 0 : 1) + (ms7_0_0 > vdd/2 ? 0 : 1) + (ms7_1_0 > vdd/2 ? 0 : 1) + (ms7_2_0 > vdd/2 ? 1 : 0) + (ms7_3_0 > vdd/2 ? 1 : 0)'
.meas tran errors_data_0  param='min(min(xe0_0+xo0_0, xe1_0+xo1_0), min(xe2_0+xo2_0, xe3_0+xo3_0))'
.meas tran errors_scan_0  param='min(min(xs0_0, xs1_0), min(xs2_0, xs3_0))'
.meas tran me0_0_1    find v(e0_1) when v(we_1)={vdd/2} rise=1 td=2827.5p
.meas tran me0_1_1    find v(e1_1) when v(we_1)={vdd/2} rise=1 td=2827.5p
.meas tran me0_2_1    find v(e2_1) when v(we_1)={vdd/2} rise=1 td=2827.5p
.meas tran me0_3_1    find v(e3_1) when v(we_1)={vdd/2} rise=1 td=2827.5p
.meas tran me1_0_1    find v(e0_1) when v(we_1)={vdd/2} rise=1 td=3827.5p
.meas tran me1_1_1    find v(e1_1) when v(we_1)={vdd/2} rise=1 td=3827.5p
.meas tran me1_2_1    find v(e2_1) when v(we_1)={vdd/2} rise=1 td=3827.5p
.meas tran me1_3_1    find v(e3_1) when v(we_1)={vdd/2} rise=1 td=3827.5p
.meas tran me2_0_1    find v(e0_1) when v(we_1)={vdd/2} rise=1 td=4827.5p
.meas tran me2_1_1    find v(e1_1) when v(we_1)={vdd/2} rise=1 td=4827.5p
.meas tran me2_2_1    find v(e2_1) when v(we_1)={vdd/2} rise=1 td=4827.5p
.meas tran me2_3_1    find v(e3_1) when v(we_1)={vdd/2} rise=1 td=4827.5p
.meas tran me3_0_1    find v(e0_1) when v(we_1)={vdd/2} rise=1 td=5827.5p
.meas tran me3_1_1    find v(e1_1) when v(we_1)={vdd/2} rise=1 td=5827.5p
.meas tran me3_2_1    find v(e2_1) when v(we_1)={vdd/2} rise=1 td=5827.5p
.meas tran me3_3_1    find v(e3_1) when v(we_1)={vdd/2} rise=1 td=5827.5p
.meas tran me4_0_1    find v(e0_1) when v(we_1)={vdd/2} rise=1 td=6827.5p
.meas tran me4_1_1    find v(e1_1) when v(we_1)={vdd/2} rise=1 td=6827.5p
.meas tran me4_2_1    find v(e2_1) when v(we_1)={vdd/2} rise=1 td=6827.5p
.meas tran me4_3_1    find v(e3_1) when v(we_1)={vdd/2} rise=1 td=6827.5p
.meas tran me5_0_1    find v(e0_1) when v(we_1)={vdd/2} rise=1 td=7827.5p
.meas tran me5_1_1    find v(e1_1) when v(we_1)={vdd/2} rise=1 td=7827.5p
.meas tran me5_2_1    find v(e2_1) when v(we_1)={vdd/2} rise=1 td=7827.5p
.meas tran me5_3_1    find v(e3_1) when v(we_1)={vdd/2} rise=1 td=7827.5p
.meas tran me6_0_1    find v(e0_1) when v(we_1)={vdd/2} rise=1 td=8827.5p
.meas tran me6_1_1    find v(e1_1) when v(we_1)={vdd/2} rise=1 td=8827.5p
.meas tran me6_2_1    find v(e2_1) when v(we_1)={vdd/2} rise=1 td=8827.5p
.meas tran me6_3_1    find v(e3_1) when v(we_1)={vdd/2} rise=1 td=8827.5p
.meas tran me7_0_1    find v(e0_1) when v(we_1)={vdd/2} rise=1 td=9827.5p
.meas tran me7_1_1    find v(e1_1) when v(we_1)={vdd/2} rise=1 td=9827.5p
.meas tran me7_2_1    find v(e2_1) when v(we_1)={vdd/2} rise=1 td=9827.5p
.meas tran me7_3_1    find v(e3_1) when v(we_1)={vdd/2} rise=1 td=9827.5p
.meas tran mo0_0_1    find v(o0_1) when v(wo_1)={vdd/2} rise=1 td=2827.5p
.meas tran mo0_1_1    find v(o1_1) when v(wo_1)={vdd/2} rise=1 td=2827.5p
.meas tran mo0_2_1    find v(o2_1) when v(wo_1)={vdd/2} rise=1 td=2827.5p
.meas tran mo0_3_1    find v(o3_1) when v(wo_1)={vdd/2} rise=1 td=2827.5p
.meas tran mo1_0_1    find v(o0_1) when v(wo_1)={vdd/2} rise=1 td=3827.5p
.meas tran mo1_1_1    find v(o1_1) when v(wo_1)={vdd/2} rise=1 td=3827.5p
.meas tran mo1_2_1    find v(o2_1) when v(wo_1)={vdd/2} rise=1 td=3827.5p
.meas tran mo1_3_1    find v(o3_1) when v(wo_1)={vdd/2} rise=1 td=3827.5p
.meas tran mo2_0_1    find v(o0_1) when v(wo_1)={vdd/2} rise=1 td=4827.5p
.meas tran mo2_1_1    find v(o1_1) when v(wo_1)={vdd/2} rise=1 td=4827.5p
.meas tran mo2_2_1    find v(o2_1) when v(wo_1)={vdd/2} rise=1 td=4827.5p
.meas tran mo2_3_1    find v(o3_1) when v(wo_1)={vdd/2} rise=1 td=4827.5p
.meas tran mo3_0_1    find v(o0_1) when v(wo_1)={vdd/2} rise=1 td=5827.5p
.meas tran mo3_1_1    find v(o1_1) when v(wo_1)={vdd/2} rise=1 td=5827.5p
.meas tran mo3_2_1    find v(o2_1) when v(wo_1)={vdd/2} rise=1 td=5827.5p
.meas tran mo3_3_1    find v(o3_1) when v(wo_1)={vdd/2} rise=1 td=5827.5p
.meas tran mo4_0_1    find v(o0_1) when v(wo_1)={vdd/2} rise=1 td=6827.5p
.meas tran mo4_1_1    find v(o1_1) when v(wo_1)={vdd/2} rise=1 td=6827.5p
.meas tran mo4_2_1    find v(o2_1) when v(wo_1)={vdd/2} rise=1 td=6827.5p
.meas tran mo4_3_1    find v(o3_1) when v(wo_1)={vdd/2} rise=1 td=6827.5p
.meas tran mo5_0_1    find v(o0_1) when v(wo_1)={vdd/2} rise=1 td=7827.5p
.meas tran mo5_1_1    find v(o1_1) when v(wo_1)={vdd/2} rise=1 td=7827.5p
.meas tran mo5_2_1    find v(o2_1) when v(wo_1)={vdd/2} rise=1 td=7827.5p
.meas tran mo5_3_1    find v(o3_1) when v(wo_1)={vdd/2} rise=1 td=7827.5p
.meas tran mo6_0_1    find v(o0_1) when v(wo_1)={vdd/2} rise=1 td=8827.5p
.meas tran mo6_1_1    find v(o1_1) when v(wo_1)={vdd/2} rise=1 td=8827.5p
.meas tran mo6_2_1    find v(o2_1) when v(wo_1)={vdd/2} rise=1 td=8827.5p
.meas tran mo6_3_1    find v(o3_1) when v(wo_1)={vdd/2} rise=1 td=8827.5p
.meas tran mo7_0_1    find v(o0_1) when v(wo_1)={vdd/2} rise=1 td=9827.5p
.meas tran mo7_1_1    find v(o1_1) when v(wo_1)={vdd/2} rise=1 td=9827.5p
.meas tran mo7_2_1    find v(o2_1) when v(wo_1)={vdd/2} rise=1 td=9827.5p
.meas tran mo7_3_1    find v(o3_1) when v(wo_1)={vdd/2} rise=1 td=9827.5p
.meas tran ms0_0_1    find v(s0_1) when v(ws_1)={vdd/2} rise=1 td=2887.5p
.meas tran ms0_1_1    find v(s1_1) when v(ws_1)={vdd/2} rise=1 td=2887.5p
.meas tran ms0_2_1    find v(s2q_1) when v(ws_1)={vdd/2} rise=1 td=2887.5p
.meas tran ms0_3_1    find v(s3_1) when v(ws_1)={vdd/2} rise=1 td=2887.5p
.meas tran ms1_0_1    find v(s0_1) when v(ws_1)={vdd/2} rise=1 td=3887.5p
.meas tran ms1_1_1    find v(s1_1) when v(ws_1)={vdd/2} rise=1 td=3887.5p
.meas tran ms1_2_1    find v(s2q_1) when v(ws_1)={vdd/2} rise=1 td=3887.5p
.meas tran ms1_3_1    find v(s3_1) when v(ws_1)={vdd/2} rise=1 td=3887.5p
.meas tran ms2_0_1    find v(s0_1) when v(ws_1)={vdd/2} rise=1 td=4887.5p
.meas tran ms2_1_1    find v(s1_1) when v(ws_1)={vdd/2} rise=1 td=4887.5p
.meas tran ms2_2_1    find v(s2q_1) when v(ws_1)={vdd/2} rise=1 td=4887.5p
.meas tran ms2_3_1    find v(s3_1) when v(ws_1)={vdd/2} rise=1 td=4887.5p
.meas tran ms3_0_1    find v(s0_1) when v(ws_1)={vdd/2} rise=1 td=5887.5p
.meas tran ms3_1_1    find v(s1_1) when v(ws_1)={vdd/2} rise=1 td=5887.5p
.meas tran ms3_2_1    find v(s2q_1) when v(ws_1)={vdd/2} rise=1 td=5887.5p
.meas tran ms3_3_1    find v(s3_1) when v(ws_1)={vdd/2} rise=1 td=5887.5p
.meas tran ms4_0_1    find v(s0_1) when v(ws_1)={vdd/2} rise=1 td=6887.5p
.meas tran ms4_1_1    find v(s1_1) when v(ws_1)={vdd/2} rise=1 td=6887.5p
.meas tran ms4_2_1    find v(s2q_1) when v(ws_1)={vdd/2} rise=1 td=6887.5p
.meas tran ms4_3_1    find v(s3_1) when v(ws_1)={vdd/2} rise=1 td=6887.5p
.meas tran ms5_0_1    find v(s0_1) when v(ws_1)={vdd/2} rise=1 td=7887.5p
.meas tran ms5_1_1    find v(s1_1) when v(ws_1)={vdd/2} rise=1 td=7887.5p
.meas tran ms5_2_1    find v(s2q_1) when v(ws_1)={vdd/2} rise=1 td=7887.5p
.meas tran ms5_3_1    find v(s3_1) when v(ws_1)={vdd/2} rise=1 td=7887.5p
.meas tran ms6_0_1    find v(s0_1) when v(ws_1)={vdd/2} rise=1 td=8887.5p
.meas tran ms6_1_1    find v(s1_1) when v(ws_1)={vdd/2} rise=1 td=8887.5p
.meas tran ms6_2_1    find v(s2q_1) when v(ws_1)={vdd/2} rise=1 td=8887.5p
.meas tran ms6_3_1    find v(s3_1) when v(ws_1)={vdd/2} rise=1 td=8887.5p
.meas tran ms7_0_1    find v(s0_1) when v(ws_1)={vdd/2} rise=1 td=9887.5p
.meas tran ms7_1_1    find v(s1_1) when v(ws_1)={vdd/2} rise=1 td=9887.5p
.meas tran ms7_2_1    find v(s2q_1) when v(ws_1)={vdd/2} rise=1 td=9887.5p
.meas tran ms7_3_1    find v(s3_1) when v(ws_1)={vdd/2} rise=1 td=9887.5p
.meas tran xe0_1 param='(me0_0_1 > vdd/2 ? 1 : 0) + (me0_1_1 > vdd/2 ? 0 : 1) + (me0_2_1 > vdd/2 ? 0 : 1) + (me0_3_1 > vdd/2 ? 1 : 0) + (me1_0_1 > vdd/2 ? 1 : 0) + (me1_1_1 > vdd/2 ? 0 : 1) + (me1_2_1 > vdd/2 ? 0 : 1) + (me1_3_1 > vdd/2 ? 0 : 1) + (me2_0_1 > vdd/2 ? 1 : 0) + (me2_1_1 > vdd/2 ? 0 : 1) + (me2_2_1 > vdd/2 ? 1 : 0) + (me2_3_1 > vdd/2 ? 0 : 1) + (me3_0_1 > vdd/2 ? 1 : 0) + (me3_1_1 > vdd/2 ? 1 : 0) + (me3_2_1 > vdd/2 ? 0 : 1) + (me3_3_1 > vdd/2 ? 0 : 1) + (me4_0_1 > vdd/2 ? 0 : 1) + (me4_1_1 > vdd/2 ? 0 : 1) + (me4_2_1 > vdd/2 ? 0 : 1) + (me4_3_1 > vdd/2 ? 1 : 0) + (me5_0_1 > vdd/2 ? 0 : 1) + (me5_1_1 > vdd/2 ? 1 : 0) + (me5_2_1 > vdd/2 ? 1 : 0) + (me5_3_1 > vdd/2 ? 1 : 0) + (me6_0_1 > vdd/2 ? 1 : 0) + (me6_1_1 > vdd/2 ? 0 : 1) + (me6_2_1 > vdd/2 ? 0 : 1) + (me6_3_1 > vdd/2 ? 0 : 1) + (me7_0_1 > vdd/2 ? 1 : 0) + (me7_1_1 > vdd/2 ? 1 : 0) + (me7_2_1 > vdd/2 ? 1 : 0) + (me7_3_1 > vdd/2 ? 0 : 1)'
.meas tran xe1_1 param='(me0_0_1 > vdd/2 ? 0 : 1) + (me0_1_1 > vdd/2 ? 0 : 1) + (me0_2_1 > vdd/2 ? 1 : 0) + (me0_3_1 > vdd/2 ? 1 : 0) + (me1_0_1 > vdd/2 ? 0 : 1) + (me1_1_1 > vdd/2 ? 0 : 1) + (me1_2_1 > vdd/2 ? 0 : 1) + (me1_3_1 > vdd/2 ? 1 : 0) + (me2_0_1 > vdd/2 ? 0 : 1) + (me2_1_1 > vdd/2 ? 1 : 0) + (me2_2_1 > vdd/2 ? 0 : 1) + (me2_3_1 > vdd/2 ? 1 : 0) + (me3_0_1 > vdd/2 ? 1 : 0) + (me3_1_1 > vdd/2 ? 0 : 1) + (me3_2_1 > vdd/2 ? 0 : 1) + (me3_3_1 > vdd/2 ? 0 : 1) + (me4_0_1 > vdd/2 ? 0 : 1) + (me4_1_1 > vdd/2 ? 0 : 1) + (me4_2_1 > vdd/2 ? 1 : 0) + (me4_3_1 > vdd/2 ? 0 : 1) + (me5_0_1 > vdd/2 ? 1 : 0) + (me5_1_1 > vdd/2 ? 1 : 0) + (me5_2_1 > vdd/2 ? 1 : 0) + (me5_3_1 > vdd/2 ? 1 : 0) + (me6_0_1 > vdd/2 ? 0 : 1) + (me6_1_1 > vdd/2 ? 0 : 1) + (me6_2_1 > vdd/2 ? 0 : 1) + (me6_3_1 > vdd/2 ? 1 : 0) + (me7_0_1 > vdd/2 ? 1 : 0) + (me7_1_1 > vdd/2 ? 1 : 0) + (me7_2_1 > vdd/2 ? 0 : 1) + (me7_3_1 > vdd/2 ? 1 : 0)'
.meas tran xe2_1 param='(me0_0_1 > vdd/2 ? 0 : 1) + (me0_1_1 > vdd/2 ? 1 : 0) + (me0_2_1 > vdd/2 ? 1 : 0) + (me0_3_1 > vdd/2 ? 0 : 1) + (me1_0_1 > vdd/2 ? 0 : 1) + (me1_1_1 > vdd/2 ? 0 : 1) + (me1_2_1 > vdd/2 ? 1 : 0) + (me1_3_1 > vdd/2 ? 0 : 1) + (me2_0_1 > vdd/2 ? 1 : 0) + (me2_1_1 > vdd/2 ? 0 : 1) + (me2_2_1 > vdd/2 ? 1 : 0) + (me2_3_1 > vdd/2 ? 1 : 0) + (me3_0_1 > vdd/2 ? 0 : 1) + (me3_1_1 > vdd/2 ? 0 : 1) + (me3_2_1 > vdd/2 ? 0 : 1) + (me3_3_1 > vdd/2 ? 0 : 1) + (me4_0_1 > vdd/2 ? 0 : 1) + (me4_1_1 > vdd/2 ? 1 : 0) + (me4_2_1 > vdd/2 ? 0 : 1) + (me4_3_1 > vdd/2 ? 1 : 0) + (me5_0_1 > vdd/2 ? 1 : 0) + (me5_1_1 > vdd/2 ? 1 : 0) + (me5_2_1 > vdd/2 ? 1 : 0) + (me5_3_1 > vdd/2 ? 0 : 1) + (me6_0_1 > vdd/2 ? 0 : 1) + (me6_1_1 > vdd/2 ? 0 : 1) + (me6_2_1 > vdd/2 ? 1 : 0) + (me6_3_1 > vdd/2 ? 1 : 0) + (me7_0_1 > vdd/2 ? 1 : 0) + (me7_1_1 > vdd/2 ? 0 : 1) + (me7_2_1 > vdd/2 ? 1 : 0) + (me7_3_1 > vdd/2 ? 1 : 0)'
.meas tran xe3_1 param='(me0_0_1 > vdd/2 ? 1 : 0) + (me0_1_1 > vdd/2 ? 1 : 0) + (me0_2_1 > vdd/2 ? 0 : 1) + (me0_3_1 > vdd/2 ? 0 : 1) + (me1_0_1 > vdd/2 ? 0 : 1) + (me1_1_1 > vdd/2 ? 1 : 0) + (me1_2_1 > vdd/2 ? 0 : 1) + (me1_3_1 > vdd/2 ? 1 : 0) + (me2_0_1 > vdd/2 ? 0 : 1) + (me2_1_1 > vdd/2 ? 1 : 0) + (me2_2_1 > vdd/2 ? 1 : 0) + (me2_3_1 > vdd/2 ? 0 : 1) + (me3_0_1 > vdd/2 ? 0 : 1) + (me3_1_1 > vdd/2 ? 0 : 1) + (me3_2_1 > vdd/2 ? 0 : 1) + (me3_3_1 > vdd/2 ? 0 : 1) + (me4_0_1 > vdd/2 ? 1 : 0) + (me4_1_1 > vdd/2 ? 0 : 1) + (me4_2_1 > vdd/2 ? 1 : 0) + (me4_3_1 > vdd/2 ? 1 : 0) + (me5_0_1 > vdd/2 ? 1 : 0) + (me5_1_1 > vdd/2 ? 1 : 0) + (me5_2_1 > vdd/2 ? 0 : 1) + (me5_3_1 > vdd/2 ? 0 : 1) + (me6_0_1 > vdd/2 ? 0 : 1) + (me6_1_1 > vdd/2 ? 1 : 0) + (me6_2_1 > vdd/2 ? 1 : 0) + (me6_3_1 > vdd/2 ? 1 : 0) + (me7_0_1 > vdd/2 ? 0 : 1) + (me7_1_1 > vdd/2 ? 1 : 0) + (me7_2_1 > vdd/2 ? 1 : 0) + (me7_3_1 > vdd/2 ? 0 : 1)'
.meas tran xo0_1 param='(mo0_0_1 > vdd/2 ? 1 : 0) + (mo0_1_1 > vdd/2 ? 0 : 1) + (mo0_2_1 > vdd/2 ? 0 : 1) + (mo0_3_1 > vdd/2 ? 1 : 0) + (mo1_0_1 > vdd/2 ? 0 : 1) + (mo1_1_1 > vdd/2 ? 1 : 0) + (mo1_2_1 > vdd/2 ? 1 : 0) + (mo1_3_1 > vdd/2 ? 0 : 1) + (mo2_0_1 > vdd/2 ? 1 : 0) + (mo2_1_1 > vdd/2 ? 0 : 1) + (mo2_2_1 > vdd/2 ? 0 : 1) + (mo2_3_1 > vdd/2 ? 0 : 1) + (mo3_0_1 > vdd/2 ? 1 : 0) + (mo3_1_1 > vdd/2 ? 0 : 1) + (mo3_2_1 > vdd/2 ? 0 : 1) + (mo3_3_1 > vdd/2 ? 0 : 1) + (mo4_0_1 > vdd/2 ? 1 : 0) + (mo4_1_1 > vdd/2 ? 1 : 0) + (mo4_2_1 > vdd/2 ? 0 : 1) + (mo4_3_1 > vdd/2 ? 0 : 1) + (mo5_0_1 > vdd/2 ? 1 : 0) + (mo5_1_1 > vdd/2 ? 1 : 0) + (mo5_2_1 > vdd/2 ? 0 : 1) + (mo5_3_1 > vdd/2 ? 1 : 0) + (mo6_0_1 > vdd/2 ? 0 : 1) + (mo6_1_1 > vdd/2 ? 1 : 0) + (mo6_2_1 > vdd/2 ? 0 : 1) + (mo6_3_1 > vdd/2 ? 1 : 0) + (mo7_0_1 > vdd/2 ? 0 : 1) + (mo7_1_1 > vdd/2 ? 0 : 1) + (mo7_2_1 > vdd/2 ? 0 : 1) + (mo7_3_1 > vdd/2 ? 0 : 1)'
.meas tran xo1_1 param='(mo0_0_1 > vdd/2 ? 0 : 1) + (mo0_1_1 > vdd/2 ? 0 : 1) + (mo0_2_1 > vdd/2 ? 1 : 0) + (mo0_3_1 > vdd/2 ? 0 : 1) + (mo1_0_1 > vdd/2 ? 1 : 0) + (mo1_1_1 > vdd/2 ? 1 : 0) + (mo1_2_1 > vdd/2 ? 0 : 1) + (mo1_3_1 > vdd/2 ? 1 : 0) + (mo2_0_1 > vdd/2 ? 0 : 1) + (mo2_1_1 > vdd/2 ? 0 : 1) + (mo2_2_1 > vdd/2 ? 0 : 1) + (mo2_3_1 > vdd/2 ? 1 : 0) + (mo3_0_1 > vdd/2 ? 0 : 1) + (mo3_1_1 > vdd/2 ? 0 : 1) + (mo3_2_1 > vdd/2 ? 0 : 1) + (mo3_3_1 > vdd/2 ? 1 : 0) + (mo4_0_1 > vdd/2 ? 1 : 0) + (mo4_1_1 > vdd/2 ? 0 : 1) + (mo4_2_1 > vdd/2 ? 0 : 1) + (mo4_3_1 > vdd/2 ? 1 : 0) + (mo5_0_1 > vdd/2 ? 1 : 0) + (mo5_1_1 > vdd/2 ? 0 : 1) + (mo5_2_1 > vdd/2 ? 1 : 0) + (mo5_3_1 > vdd/2 ? 0 : 1) + (mo6_0_1 > vdd/2 ? 1 : 0) + (mo6_1_1 > vdd/2 ? 0 : 1) + (mo6_2_1 > vdd/2 ? 1 : 0) + (mo6_3_1 > vdd/2 ? 0 : 1) + (mo7_0_1 > vdd/2 ? 0 : 1) + (mo7_1_1 > vdd/2 ? 0 : 1) + (mo7_2_1 > vdd/2 ? 0 : 1) + (mo7_3_1 > vdd/2 ? 0 : 1)'
.meas tran xo2_1 param='(mo0_0_1 > vdd/2 ? 0 : 1) + (mo0_1_1 > vdd/2 ? 1 : 0) + (mo0_2_1 > vdd/2 ? 0 : 1) + (mo0_3_1 > vdd/2 ? 1 : 0) + (mo1_0_1 > vdd/2 ? 1 : 0) + (mo1_1_1 > vdd/2 ? 0 : 1) + (mo1_2_1 > vdd/2 ? 1 : 0) + (mo1_3_1 > vdd/2 ? 0 : 1) + (mo2_0_1 > vdd/2 ? 0 : 1) + (mo2_1_1 > vdd/2 ? 0 : 1) + (mo2_2_1 > vdd/2 ? 1 : 0) + (mo2_3_1 > vdd/2 ? 0 : 1) + (mo3_0_1 > vdd/2 ? 0 : 1) + (mo3_1_1 > vdd/2 ? 0 : 1) + (mo3_2_1 > vdd/2 ? 1 : 0) + (mo3_3_1 > vdd/2 ? 1 : 0) + (mo4_0_1 > vdd/2 ? 0 : 1) + (mo4_1_1 > vdd/2 ? 0 : 1) + (mo4_2_1 > vdd/2 ? 1 : 0) + (mo4_3_1 > vdd/2 ? 1 : 0) + (mo5_0_1 > vdd/2 ? 0 : 1) + (mo5_1_1 > vdd/2 ? 1 : 0) + (mo5_2_1 > vdd/2 ? 0 : 1) + (mo5_3_1 > vdd/2 ? 1 : 0) + (mo6_0_1 > vdd/2 ? 0 : 1) + (mo6_1_1 > vdd/2 ? 1 : 0) + (mo6_2_1 > vdd/2 ? 0 : 1) + (mo6_3_1 > vdd/2 ? 0 : 1) + (mo7_0_1 > vdd/2 ? 0 : 1) + (mo7_1_1 > vdd/2 ? 0 : 1) + (mo7_2_1 > vdd/2 ? 0 : 1) + (mo7_3_1 > vdd/2 ? 0 : 1)'
.meas tran xo3_1 param='(mo0_0_1 > vdd/2 ? 1 : 0) + (mo0_1_1 > vdd/2 ? 0 : 1) + (mo0_2_1 > vdd/2 ? 1 : 0) + (mo0_3_1 > vdd/2 ? 1 : 0) + (mo1_0_1 > vdd/2 ? 0 : 1) + (mo1_1_1 > vdd/2 ? 1 : 0) + (mo1_2_1 > vdd/2 ? 0 : 1) + (mo1_3_1 > vdd/2 ? 0 : 1) + (mo2_0_1 > vdd/2 ? 0 : 1) + (mo2_1_1 > vdd/2 ? 1 : 0) + (mo2_2_1 > vdd/2 ? 0 : 1) + (mo2_3_1 > vdd/2 ? 0 : 1) + (mo3_0_1 > vdd/2 ? 0 : 1) + (mo3_1_1 > vdd/2 ? 1 : 0) + (mo3_2_1 > vdd/2 ? 1 : 0) + (mo3_3_1 > vdd/2 ? 0 : 1) + (mo4_0_1 > vdd/2 ? 0 : 1) + (mo4_1_1 > vdd/2 ? 1 : 0) + (mo4_2_1 > vdd/2 ? 1 : 0) + (mo4_3_1 > vdd/2 ? 0 : 1) + (mo5_0_1 > vdd/2 ? 1 : 0) + (mo5_1_1 > vdd/2 ? 0 : 1) + (mo5_2_1 > vdd/2 ? 1 : 0) + (mo5_3_1 > vdd/2 ? 0 : 1) + (mo6_0_1 > vdd/2 ? 1 : 0) + (mo6_1_1 > vdd/2 ? 0 : 1) + (mo6_2_1 > vdd/2 ? 0 : 1) + (mo6_3_1 > vdd/2 ? 0 : 1) + (mo7_0_1 > vdd/2 ? 0 : 1) + (mo7_1_1 > vdd/2 ? 0 : 1) + (mo7_2_1 > vdd/2 ? 0 : 1) + (mo7_3_1 > vdd/2 ? 0 : 1)'
.meas tran xs0_1 param='(ms0_0_1 > vdd/2 ? 0 : 1) + (ms0_1_1 > vdd/2 ? 0 : 1) + (ms0_2_1 > vdd/2 ? 0 : 1) + (ms0_3_1 > vdd/2 ? 0 : 1) + (ms1_0_1 > vdd/2 ? 0 : 1) + (ms1_1_1 > vdd/2 ? 1 : 0) + (ms1_2_1 > vdd/2 ? 1 : 0) + (ms1_3_1 > vdd/2 ? 1 : 0) + (ms2_0_1 > vdd/2 ? 1 : 0) + (ms2_1_1 > vdd/2 ? 1 : 0) + (ms2_2_1 > vdd/2 ? 1 : 0) + (ms2_3_1 > vdd/2 ? 0 : 1) + (ms3_0_1 > vdd/2 ? 1 : 0) + (ms3_1_1 > vdd/2 ? 1 : 0) + (ms3_2_1 > vdd/2 ? 1 : 0) + (ms3_3_1 > vdd/2 ? 1 : 0) + (ms4_0_1 > vdd/2 ? 1 : 0) + (ms4_1_1 > vdd/2 ? 0 : 1) + (ms4_2_1 > vdd/2 ? 0 : 1) + (ms4_3_1 > vdd/2 ? 1 : 0) + (ms5_0_1 > vdd/2 ? 1 : 0) + (ms5_1_1 > vdd/2 ? 1 : 0) + (ms5_2_1 > vdd/2 ? 1 : 0) + (ms5_3_1 > vdd/2 ? 0 : 1) + (ms6_0_1 > vdd/2 ? 1 : 0) + (ms6_1_1 > vdd/2 ? 0 : 1) + (ms6_2_1 > vdd/2 ? 1 : 0) + (ms6_3_1 > vdd/2 ? 1 : 0) + (ms7_0_1 > vdd/2 ? 1 : 0) + (ms7_1_1 > vdd/2 ? 0 : 1) + (ms7_2_1 > vdd/2 ? 0 : 1) + (ms7_3_1 > vdd/2 ? 0 : 1)'
.meas tran xs1_1 param='(ms0_0_1 > vdd/2 ? 0 : 1) + (ms0_1_1 > vdd/2 ? 0 : 1) + (ms0_2_1 > vdd/2 ? 0 : 1) + (ms0_3_1 > vdd/2 ? 0 : 1) + (ms1_0_1 > vdd/2 ? 1 : 0) + (ms1_1_1 > vdd/2 ? 1 : 0) + (ms1_2_1 > vdd/2 ? 1 : 0) + (ms1_3_1 > vdd/2 ? 1 : 0) + (ms2_0_1 > vdd/2 ? 1 : 0) + (ms2_1_1 > vdd/2 ? 1 : 0) + (ms2_2_1 > vdd/2 ? 0 : 1) + (ms2_3_1 > vdd/2 ? 1 : 0) + (ms3_0_1 > vdd/2 ? 1 : 0) + (ms3_1_1 > vdd/2 ? 1 : 0) + (ms3_2_1 > vdd/2 ? 1 : 0) + (ms3_3_1 > vdd/2 ? 1 : 0) + (ms4_0_1 > vdd/2 ? 0 : 1) + (ms4_1_1 > vdd/2 ? 0 : 1) + (ms4_2_1 > vdd/2 ? 1 : 0) + (ms4_3_1 > vdd/2 ? 1 : 0) + (ms5_0_1 > vdd/2 ? 1 : 0) + (ms5_1_1 > vdd/2 ? 1 : 0) + (ms5_2_1 > vdd/2 ? 0 : 1) + (ms5_3_1 > vdd/2 ? 1 : 0) + (ms6_0_1 > vdd/2 ? 0 : 1) + (ms6_1_1 > vdd/2 ? 1 : 0) + (ms6_2_1 > vdd/2 ? 1 : 0) + (ms6_3_1 > vdd/2 ? 1 : 0) + (ms7_0_1 > vdd/2 ? 0 : 1) + (ms7_1_1 > vdd/2 ? 0 : 1) + (ms7_2_1 > vdd/2 ? 0 : 1) + (ms7_3_1 > vdd/2 ? 0 : 1)'
.meas tran xs2_1 param='(ms0_0_1 > vdd/2 ? 0 : 1) + (ms0_1_1 > vdd/2 ? 0 : 1) + (ms0_2_1 > vdd/2 ? 0 : 1) + (ms0_3_1 > vdd/2 ? 1 : 0) + (ms1_0_1 > vdd/2 ? 1 : 0) + (ms1_1_1 > vdd/2 ? 1 : 0) + (ms1_2_1 > vdd/2 ? 1 : 0) + (ms1_3_1 > vdd/2 ? 1 : 0) + (ms2_0_1 > vdd/2 ? 1 : 0) + (ms2_1_1 > vdd/2 ? 0 : 1) + (ms2_2_1 > vdd/2 ? 1 : 0) + (ms2_3_1 > vdd/2 ? 1 : 0) + (ms3_0_1 > vdd/2 ? 1 : 0) + (ms3_1_1 > vdd/2 ? 1 : 0) + (ms3_2_1 > vdd/2 ? 1 : 0) + (ms3_3_1 > vdd/2 ? 0 : 1) + (ms4_0_1 > vdd/2 ? 0 : 1) + (ms4_1_1 > vdd/2 ? 1 : 0) + (ms4_2_1 > vdd/2 ? 1 : 0) + (ms4_3_1 > vdd/2 ? 1 : 0) + (ms5_0_1 > vdd/2 ? 1 : 0) + (ms5_1_1 > vdd/2 ? 0 : 1) + (ms5_2_1 > vdd/2 ? 1 : 0) + (ms5_3_1 > vdd/2 ? 0 : 1) + (ms6_0_1 > vdd/2 ? 1 : 0) + (ms6_1_1 > vdd/2 ? 1 : 0) + (ms6_2_1 > vdd/2 ? 1 : 0) + (ms6_3_1 > vdd/2 ? 0 : 1) + (ms7_0_1 > vdd/2 ? 0 : 1) + (ms7_1_1 > vdd/2 ? 0 : 1) + (ms7_2_1 > vdd/2 ? 0 : 1) + (ms7_3_1 > vdd/2 ? 1 : 0)'
.meas tran xs3_1 param='(ms0_0_1 > vdd/2 ? 0 : 1) + (ms0_1_1 > vdd/2 ? 0 : 1) + (ms0_2_1 > vdd/2 ? 1 : 0) + (ms0_3_1 > vdd/2 ? 1 : 0) + (ms1_0_1 > vdd/2 ? 1 : 0) + (ms1_1_1 > vdd/2 ? 1 : 0) + (ms1_2_1 > vdd/2 ? 1 : 0) + (ms1_3_1 > vdd/2 ? 1 : 0) + (ms2_0_1 > vdd/2 ? 0 : 1) + (ms2_1_1 > vdd/2 ? 1 : 0) + (ms2_2_1 > vdd/2 ? 1 : 0) + (ms2_3_1 > vdd/2 ? 1 : 0) + (ms3_0_1 > vdd/2 ? 1 : 0) + (ms3_1_1 > vdd/2 ? 1 : 0) + (ms3_2_1 > vdd/2 ? 0 : 1) + (ms3_3_1 > vdd/2 ? 0 : 1) + (ms4_0_1 > vdd/2 ? 1 : 0) + (ms4_1_1 > vdd/2 ? 1 : 0) + (ms4_2_1 > vdd/2 ? 1 : 0) + (ms4_3_1 > vdd/2 ? 1 : 0) + (ms5_0_1 > vdd/2 ? 0 : 1) + (ms5_1_1 > vdd/2 ? 1 : 0) + (ms5_2_1 > vdd/2 ? 0 : 1) + (ms5_3_1 > vdd/2 ? 1 : 0) + (ms6_0_1 > vdd/2 ? 1 : 0) + (ms6_1_1 > vdd/2 ? 1 : 0) + (ms6_2_1 > vdd/2 ? 0 : 1) + (ms6_3_1 > vdd/2 ? 0 : 1) + (ms7_0_1 > vdd/2 ? 0 : 1) + (ms7_1_1 > vdd/2 ? 0 : 1) + (ms7_2_1 > vdd/2 ? 1 : 0) + (ms7_3_1 > vdd/2 ? 1 : 0)'
.meas tran errors_data_1  param='min(min(xe0_1+xo0_1, xe1_1+xo1_1), min(xe2_1+xo2_1, xe3_1+xo3_1))'
.meas tran errors_scan_1  param='min(min(xs0_1, xs1_1), min(xs2_1, xs3_1))'
.meas tran bits_each param='32'
.meas tran errors param='errors_data_0 + errors_scan_0 + errors_data_1 + errors_scan_1'

* Slicer output timing against the buffered clocks, and c2 of both chains
.meas tran ts_even_early trig v(ck_0) val={vdd/2} rise=1 td=6067.5p targ v(de_0) val={vdd/2} cross=1 td=6067.5p
.meas tran ts_even_early_ps param='ts_even_early*1e12'
.meas tran ts_even_late trig v(ck_0) val={vdd/2} rise=1 td=2317.5p targ v(de_0) val={vdd/2} cross=1 td=2317.5p
.meas tran ts_even_late_ps param='ts_even_late*1e12'
.meas tran ts_odd_early trig v(ckb_0) val={vdd/2} rise=1 td=2942.5p targ v(do_0) val={vdd/2} cross=1 td=2942.5p
.meas tran ts_odd_early_ps param='ts_odd_early*1e12'
.meas tran ts_odd_late trig v(ckb_0) val={vdd/2} rise=1 td=2192.5p targ v(do_0) val={vdd/2} cross=1 td=2192.5p
.meas tran ts_odd_late_ps param='ts_odd_late*1e12'
.meas tran c2_data trig v(ck_0) val={vdd/2} rise=1 td=5067.5p targ v(c2_0) val={vdd/2} cross=1 td=5067.5p
.meas tran c2_scan trig v(sk_0) val={vdd/2} rise=1 td=5067.5p targ v(s2_0) val={vdd/2} cross=1 td=5067.5p
.meas tran c2_data_ps param='c2_data*1e12'
.meas tran c2_scan_ps param='c2_scan*1e12'

* Power of three demux, two chains, the dummy divider and two retiming latches,
* for one start state
.meas tran idmx avg i(vdmx) from=3107.5p to=7107.5p
.meas tran power_uw param='-idmx*vdd*1e6/2'
.end
