* ----------------------------------------------------------------------------
* rxbit.sp   one received bit with data and scan paths
* ----------------------------------------------------------------------------

* Trim codes te, to and ts and the scan code sc are offset binary, MSB first.
* Interpolator controls dsel, dwt (data) and ssel, swt (scan) follow the code
* map in pi.sp. The demux outputs are the even bits e0 to e3, the odd bits
* o0 to o3 and the scan bits s0 to s3, each group in time order, written by
* the logic on the rising edges of wd (data) and ws (scan).
.subckt rxbit pad vref cal rst
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 ts5 ts4 ts3 ts2 ts1 ts0
+ sc6 sc5 sc4 sc3 sc2 sc1 sc0
+ dsel3 dsel2 dsel1 dsel0
+ dwt15 dwt14 dwt13 dwt12 dwt11 dwt10 dwt9 dwt8 dwt7 dwt6 dwt5 dwt4 dwt3 dwt2 dwt1 dwt0
+ ssel3 ssel2 ssel1 ssel0
+ swt15 swt14 swt13 swt12 swt11 swt10 swt9 swt8 swt7 swt6 swt5 swt4 swt3 swt2 swt1 swt0
+ i q ib qb
+ e0 e1 e2 e3 o0 o1 o2 o3 s0 s1 s2 s3 wd ws
+ vdd vss
+ dvteven=0 dvtodd=0 dvtscan=0

* ============================================================================
* Termination, pad and input switches
* ============================================================================
Xfront  pad vref cal inpe inme inpo inmo inps inms vdd vss  rxfront

* ============================================================================
* Interpolators
* ============================================================================
Xpid    i q ib qb dsel3 dsel2 dsel1 dsel0
+       dwt15 dwt14 dwt13 dwt12 dwt11 dwt10 dwt9 dwt8 dwt7 dwt6 dwt5 dwt4 dwt3 dwt2 dwt1 dwt0
+       dck dckb vdd vss  pi
Xpis    i q ib qb ssel3 ssel2 ssel1 ssel0
+       swt15 swt14 swt13 swt12 swt11 swt10 swt9 swt8 swt7 swt6 swt5 swt4 swt3 swt2 swt1 swt0
+       sck sckb vdd vss  pi

* ============================================================================
* Slicers and DACs
* ============================================================================
* The even slicer decides on dck, the odd one on dckb, the scan one on sck.
* The dummy slicer gives sckb the odd slicer's load on dckb. Its inputs sit on
* vss, off the shared vref, so that its kickback stays out of the live
* slicers' apertures while sck is swept.
Xse     inpe inme dck  tpe tne qe qbe vdd vss  slicer dvt={dvteven}
Xso     inpo inmo dckb tpo tno qo qbo vdd vss  slicer dvt={dvtodd}
Xss     inps inms sck  tps tns qs qbs vdd vss  slicer dvt={dvtscan}
Xsd     vss  vss  sckb tpd tnd qd qbd vdd vss  slicer
Xte     te5 te4 te3 te2 te1 te0 tpe tne vdd vss  trimdac
Xto     to5 to4 to3 to2 to1 to0 tpo tno vdd vss  trimdac
Xts     ts5 ts4 ts3 ts2 ts1 ts0 tps tns vdd vss  trimdac
Xsc     sc6 sc5 sc4 sc3 sc2 sc1 sc0 tps tns vdd vss  scandac

* ============================================================================
* Data demux behind one divider chain
* ============================================================================
* The even decision is moved to dck's falling edge, where the odd one
* changes, so both demux sample at the same c2 edges.
Xd2     dck   rst     c2   c2b   vdd vss  div2
Xd4     c2    rstc4   c4   c4b   vdd vss  div2
Xre     qe    dckb    ye         vdd vss  latch
Xev     ye c2 c2b c4 c4b e0 e1 e2 e3 wd vdd vss  demux4
Xod     qo c2 c2b c4 c4b o0 o1 o2 o3 wo vdd vss  demux4

* Divide-by-4 reset, two falling dck edges late
* The divide-by-4 resets only on a rising c2, and c2 stops while rst is high,
* so its reset is held past c2's first rising edge. Sample rst on falling
* dck, half a period from the divide-by-2, so that the release lands between
* c2's first and second rising edges whichever of the two sees an
* asynchronous rst first.
Xrc1    rst   dck     rc1        vdd vss  latch
Xrc2    rc1   dckb    rc2        vdd vss  latch
Xrc3    rc2   dck     rc3        vdd vss  latch
Xrc4    rc3   dckb    rstc4      vdd vss  latch

* ============================================================================
* Scan demux behind its own chain
* ============================================================================
* The dummy divider on k2 adds part of the odd demux's clock load on c2, so the
* scan chain's delay comes nearer the data chain's.
Xs2     sck   rst     k2   k2b   vdd vss  div2
Xs4     k2    rstk4   k4   k4b   vdd vss  div2
Xsx     k2    rstk4   kx   kxb   vdd vss  div2
Xrs     qs    sckb    ys         vdd vss  latch
Xsm     ys k2 k2b k4 k4b s0 s1 s2 s3 ws vdd vss  demux4

* Divide-by-4 reset, two falling sck edges late
Xrk1    rst   sck     rk1        vdd vss  latch
Xrk2    rk1   sckb    rk2        vdd vss  latch
Xrk3    rk2   sck     rk3        vdd vss  latch
Xrk4    rk3   sckb    rstk4      vdd vss  latch
.ends rxbit
