* ----------------------------------------------------------------------------
* rxbit.sp   receiver divider reset from both power-up states
* ----------------------------------------------------------------------------

.include $ROOT/analog/rxfront.sp
.include $ROOT/analog/demux4.sp
.include $ROOT/analog/rxbit.sp

.param wire=1 release=1.055n

* ============================================================================
* Supplies, quadrature clocks and input
* ============================================================================
* Four phases 62.5 ps apart with 15 ps edges, each behind 100 ohm and a
* clkbuf of its own in each receiver. The pad sits 50 mV above vref.
Vdd    vdd    0    {vdd}
Vi     si     0    PULSE(0 {vdd} 0      15p 15p 110p 250p)
Vq     sq     0    PULSE(0 {vdd} 62.5p  15p 15p 110p 250p)
Vib    sib    0    PULSE(0 {vdd} 125p   15p 15p 110p 250p)
Vqb    sqb    0    PULSE(0 {vdd} 187.5p 15p 15p 110p 250p)
Vpad   spad   0    {vdd/2+0.1}
Vref   sref   0    {vdd/4}

* Codes tied to the rails. Trim codes 32 and scan code 64 sit at mid scale.
* Data code 0 puts every blend unit on i, scan code 16 every unit on q.

* ============================================================================
* Receiver a, every divider at 0
* ============================================================================
* Reset falls 62 ps after a falling edge of dck at tt, so that the falling
* edge that the divide-by-4 reset samples comes after the divide-by-2's
* first rising edge. Receiver b releases half a period later, which puts
* the falling edge first.
Vrst_a  srst_a  0  PWL(0 {vdd} {release} {vdd} {release+15p} 0)
Rrst_a  srst_a  rst_a   200
Rpad_a  spad    pad_a   50
Rref_a  sref    vref_a  1k
Ri_a   si     ai_a    100
Rq_a   sq     aq_a    100
Rib_a  sib    aib_a   100
Rqb_a  sqb    aqb_a   100
Xi_a   ai_a   i_a    vdd 0  clkbuf
Xq_a   aq_a   q_a    vdd 0  clkbuf
Xib_a  aib_a  ib_a   vdd 0  clkbuf
Xqb_a  aqb_a  qb_a   vdd 0  clkbuf
Xa      pad_a vref_a 0 rst_a
+ vdd 0 0 0 0 0  vdd 0 0 0 0 0  vdd 0 0 0 0 0
+ vdd 0 0 0 0 0 0
+ 0 vdd 0 vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ i_a q_a ib_a qb_a
+ e0_a e1_a e2_a e3_a o0_a o1_a o2_a o3_a s0_a s1_a s2_a s3_a wd_a ws_a
+ vdd 0  rxbit

* FIFO inputs of the logic, one latch each
XFe0_a  e0_a  wd_a  fe0_a  vdd 0  latch
XFe1_a  e1_a  wd_a  fe1_a  vdd 0  latch
XFe2_a  e2_a  wd_a  fe2_a  vdd 0  latch
XFe3_a  e3_a  wd_a  fe3_a  vdd 0  latch
XFo0_a  o0_a  wd_a  fo0_a  vdd 0  latch
XFo1_a  o1_a  wd_a  fo1_a  vdd 0  latch
XFo2_a  o2_a  wd_a  fo2_a  vdd 0  latch
XFo3_a  o3_a  wd_a  fo3_a  vdd 0  latch
XFs0_a  s0_a  ws_a  fs0_a  vdd 0  latch
XFs1_a  s1_a  ws_a  fs1_a  vdd 0  latch
XFs2_a  s2_a  ws_a  fs2_a  vdd 0  latch
XFs3_a  s3_a  ws_a  fs3_a  vdd 0  latch

* Power-up state of the five dividers
.ic v(xa.c2)=0 v(xa.c2b)={vdd} v(xa.xd2.s)=0 v(xa.xd2.sb)={vdd} v(xa.xd2.m)={vdd} v(xa.xd2.mb)=0
.ic v(xa.c4)=0 v(xa.c4b)={vdd} v(xa.xd4.s)=0 v(xa.xd4.sb)={vdd} v(xa.xd4.m)={vdd} v(xa.xd4.mb)=0
.ic v(xa.k2)=0 v(xa.k2b)={vdd} v(xa.xs2.s)=0 v(xa.xs2.sb)={vdd} v(xa.xs2.m)={vdd} v(xa.xs2.mb)=0
.ic v(xa.k4)=0 v(xa.k4b)={vdd} v(xa.xs4.s)=0 v(xa.xs4.sb)={vdd} v(xa.xs4.m)={vdd} v(xa.xs4.mb)=0
.ic v(xa.kx)=0 v(xa.kxb)={vdd} v(xa.xsx.s)=0 v(xa.xsx.sb)={vdd} v(xa.xsx.m)={vdd} v(xa.xsx.mb)=0

* ============================================================================
* Receiver b, every divider at 1
* ============================================================================
Vrst_b  srst_b  0  PWL(0 {vdd} {release+125p} {vdd} {release+140p} 0)
Rrst_b  srst_b  rst_b   200
Rpad_b  spad    pad_b   50
Rref_b  sref    vref_b  1k
Ri_b   si     ai_b    100
Rq_b   sq     aq_b    100
Rib_b  sib    aib_b   100
Rqb_b  sqb    aqb_b   100
Xi_b   ai_b   i_b    vdd 0  clkbuf
Xq_b   aq_b   q_b    vdd 0  clkbuf
Xib_b  aib_b  ib_b   vdd 0  clkbuf
Xqb_b  aqb_b  qb_b   vdd 0  clkbuf
Xb      pad_b vref_b 0 rst_b
+ vdd 0 0 0 0 0  vdd 0 0 0 0 0  vdd 0 0 0 0 0
+ vdd 0 0 0 0 0 0
+ 0 vdd 0 vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ i_b q_b ib_b qb_b
+ e0_b e1_b e2_b e3_b o0_b o1_b o2_b o3_b s0_b s1_b s2_b s3_b wd_b ws_b
+ vdd 0  rxbit

* FIFO inputs of the logic, one latch each
XFe0_b  e0_b  wd_b  fe0_b  vdd 0  latch
XFe1_b  e1_b  wd_b  fe1_b  vdd 0  latch
XFe2_b  e2_b  wd_b  fe2_b  vdd 0  latch
XFe3_b  e3_b  wd_b  fe3_b  vdd 0  latch
XFo0_b  o0_b  wd_b  fo0_b  vdd 0  latch
XFo1_b  o1_b  wd_b  fo1_b  vdd 0  latch
XFo2_b  o2_b  wd_b  fo2_b  vdd 0  latch
XFo3_b  o3_b  wd_b  fo3_b  vdd 0  latch
XFs0_b  s0_b  ws_b  fs0_b  vdd 0  latch
XFs1_b  s1_b  ws_b  fs1_b  vdd 0  latch
XFs2_b  s2_b  ws_b  fs2_b  vdd 0  latch
XFs3_b  s3_b  ws_b  fs3_b  vdd 0  latch

* Power-up state of the five dividers
.ic v(xb.c2)={vdd} v(xb.c2b)=0 v(xb.xd2.s)={vdd} v(xb.xd2.sb)=0 v(xb.xd2.m)=0 v(xb.xd2.mb)={vdd}
.ic v(xb.c4)={vdd} v(xb.c4b)=0 v(xb.xd4.s)={vdd} v(xb.xd4.sb)=0 v(xb.xd4.m)=0 v(xb.xd4.mb)={vdd}
.ic v(xb.k2)={vdd} v(xb.k2b)=0 v(xb.xs2.s)={vdd} v(xb.xs2.sb)=0 v(xb.xs2.m)=0 v(xb.xs2.mb)={vdd}
.ic v(xb.k4)={vdd} v(xb.k4b)=0 v(xb.xs4.s)={vdd} v(xb.xs4.sb)=0 v(xb.xs4.m)=0 v(xb.xs4.mb)={vdd}
.ic v(xb.kx)={vdd} v(xb.kxb)=0 v(xb.xsx.s)={vdd} v(xb.xsx.sb)=0 v(xb.xsx.m)=0 v(xb.xsx.mb)={vdd}

* The operating point of two receivers takes minutes and can end on a state
* the transient cannot leave, so the run starts from zero with uic, from the
* divider states above, and settles while rst is high.
.tran 1p 3.6n 0 1p uic

* ============================================================================
* Figures
* ============================================================================
* Each divided clock is timed from the first rising edge of its own c2 or k2
* after reset, so the figures hold whichever dck edge first sees the release.
* Equal figures in both receivers show the same state after reset.
* Measured times carry a prefix, since a measure named as a node hides it.
.control
run
let mid = @vdd[dc]/2
set mid = "$&mid"

* Receiver a
meas tran time_rst_a when v(rst_a)=$mid fall=1
set start = "$&time_rst_a"
meas tran time_dck_a when v(xa.dck)=$mid rise=1 td=$start
meas tran time_sck_a when v(xa.sck)=$mid rise=1 td=$start
meas tran time_c2_a when v(xa.c2)=$mid rise=1 td=$start
meas tran time_k2_a when v(xa.k2)=$mid rise=1 td=$start
set start = "$&time_c2_a"
meas tran time_wd_a when v(wd_a)=$mid rise=1 td=$start
meas tran time_wdnext_a when v(wd_a)=$mid rise=2 td=$start
set start = "$&time_k2_a"
meas tran time_ws_a when v(ws_a)=$mid rise=1 td=$start
meas tran time_kx_a when v(xa.kx)=$mid rise=1 td=$start
let release_to_dck_a_ps = (time_dck_a-time_rst_a)*1e12
echo "release_to_dck_a_ps = $&release_to_dck_a_ps"
let release_to_sck_a_ps = (time_sck_a-time_rst_a)*1e12
echo "release_to_sck_a_ps = $&release_to_sck_a_ps"
let wd_after_c2_a_ps = (time_wd_a-time_c2_a)*1e12
echo "wd_after_c2_a_ps = $&wd_after_c2_a_ps"
let ws_after_k2_a_ps = (time_ws_a-time_k2_a)*1e12
echo "ws_after_k2_a_ps = $&ws_after_k2_a_ps"
let kx_after_k2_a_ps = (time_kx_a-time_k2_a)*1e12
echo "kx_after_k2_a_ps = $&kx_after_k2_a_ps"
let wd_period_a_ps = (time_wdnext_a-time_wd_a)*1e12
echo "wd_period_a_ps = $&wd_period_a_ps"

* Receiver b
meas tran time_rst_b when v(rst_b)=$mid fall=1
set start = "$&time_rst_b"
meas tran time_dck_b when v(xb.dck)=$mid rise=1 td=$start
meas tran time_sck_b when v(xb.sck)=$mid rise=1 td=$start
meas tran time_c2_b when v(xb.c2)=$mid rise=1 td=$start
meas tran time_k2_b when v(xb.k2)=$mid rise=1 td=$start
set start = "$&time_c2_b"
meas tran time_wd_b when v(wd_b)=$mid rise=1 td=$start
meas tran time_wdnext_b when v(wd_b)=$mid rise=2 td=$start
set start = "$&time_k2_b"
meas tran time_ws_b when v(ws_b)=$mid rise=1 td=$start
meas tran time_kx_b when v(xb.kx)=$mid rise=1 td=$start
let release_to_dck_b_ps = (time_dck_b-time_rst_b)*1e12
echo "release_to_dck_b_ps = $&release_to_dck_b_ps"
let release_to_sck_b_ps = (time_sck_b-time_rst_b)*1e12
echo "release_to_sck_b_ps = $&release_to_sck_b_ps"
let wd_after_c2_b_ps = (time_wd_b-time_c2_b)*1e12
echo "wd_after_c2_b_ps = $&wd_after_c2_b_ps"
let ws_after_k2_b_ps = (time_ws_b-time_k2_b)*1e12
echo "ws_after_k2_b_ps = $&ws_after_k2_b_ps"
let kx_after_k2_b_ps = (time_kx_b-time_k2_b)*1e12
echo "kx_after_k2_b_ps = $&kx_after_k2_b_ps"
let wd_period_b_ps = (time_wdnext_b-time_wd_b)*1e12
echo "wd_period_b_ps = $&wd_period_b_ps"

* Differences between the receivers, and the count above a quarter c2 period
let wd_spread_ps = abs(wd_after_c2_a_ps - wd_after_c2_b_ps)
echo "wd_spread_ps = $&wd_spread_ps"
let ws_spread_ps = abs(ws_after_k2_a_ps - ws_after_k2_b_ps)
echo "ws_spread_ps = $&ws_spread_ps"
let kx_spread_ps = abs(kx_after_k2_a_ps - kx_after_k2_b_ps)
echo "kx_spread_ps = $&kx_spread_ps"
let starts_differing = (wd_spread_ps gt 125) + (ws_spread_ps gt 125) + (kx_spread_ps gt 125)
echo "starts_differing = $&starts_differing"
.endc
.end
