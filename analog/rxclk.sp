* ----------------------------------------------------------------------------
* rxclk.sp   clock lane receiver, quadrature and distribution tree
* ----------------------------------------------------------------------------

* ============================================================================
* Interpolator input load
* ============================================================================
* The four select tristates of one interpolator, as in pi, with i and q on the
* lines. Each device carries copies times the fins of one interpolator, which
* is the load of that many interpolators in parallel.
.subckt piload i q ib qb vdd vss copies=1
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}
.param fp={8*copies} fn={6*copies}
Naip1    aip   i    vdd   vdd pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}  ; 8 pmos and 6 nmos fins a copy, as in pi
Naip2    la    vss  aip   vdd pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nain2    la    vdd  ain   vss nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nain1    ain   i    vss   vss nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibp1   aibp  ib   vdd   vdd pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibp2   la    vdd  aibp  vdd pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibn2   la    vss  aibn  vss nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibn1   aibn  ib   vss   vss nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqp1    bqp   q    vdd   vdd pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqp2    lb    vss  bqp   vdd pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqn2    lb    vdd  bqn   vss nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqn1    bqn   q    vss   vss nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbp1   bqbp  qb   vdd   vdd pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbp2   lb    vdd  bqbp  vdd pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbn2   lb    vss  bqbn  vss nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbn1   bqbn  qb   vss   vss nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}

* Wire loads of every copy
Cw_aip  aip  vss {0.15f*copies*wire*cscale}
Cw_ain  ain  vss {0.15f*copies*wire*cscale}
Cw_aibp aibp vss {0.15f*copies*wire*cscale}
Cw_aibn aibn vss {0.15f*copies*wire*cscale}
Cw_bqp  bqp  vss {0.15f*copies*wire*cscale}
Cw_bqn  bqn  vss {0.15f*copies*wire*cscale}
Cw_bqbp bqbp vss {0.15f*copies*wire*cscale}
Cw_bqbn bqbn vss {0.15f*copies*wire*cscale}
Cw_la   la   vss {0.15f*copies*wire*cscale}
Cw_lb   lb   vss {0.15f*copies*wire*cscale}
.ends piload

* ============================================================================
* Clock lane receiver
* ============================================================================
.subckt rxclk pad i q ib qb vdd vss near=14

* Termination and pad
Xterm  pad  vss  term
Xpad   pad  vss  pad

* Linear receiver and quadrature
Xrx    pad  ck   vdd vss  clkrx
Xquad  ck   i1   q1  ib1  qb1  vdd vss  quad

* Distribution tree, one buffer then two a phase
* The i, q, ib and qb ports feed one bit's two interpolators outside, and
* the 30 interpolators of the other bits hang on the tree here.
Xbi    i1   i2     vdd vss  clkbuf
Xbq    q1   q2     vdd vss  clkbuf
Xbib   ib1  ib2    vdd vss  clkbuf
Xbqb   qb1  qb2    vdd vss  clkbuf
Xni    i2   i      vdd vss  clkbuf
Xnq    q2   q      vdd vss  clkbuf
Xnib   ib2  ib     vdd vss  clkbuf
Xnqb   qb2  qb     vdd vss  clkbuf
Xfi    i2   ifar   vdd vss  clkbuf
Xfq    q2   qfar   vdd vss  clkbuf
Xfib   ib2  ibfar  vdd vss  clkbuf
Xfqb   qb2  qbfar  vdd vss  clkbuf

* Load of the other 30 interpolators
* The interpolator block run hangs none on the ports and raises near to 16,
* so that the tree carries 32 interpolators in every run.
Xnear  i     q     ib     qb     vdd vss  piload copies={near}
Xfar   ifar  qfar  ibfar  qbfar  vdd vss  piload copies=16

.ends rxclk
