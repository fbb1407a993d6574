* ----------------------------------------------------------------------------
* rxclk.sp   clock lane receiver, quadrature and distribution tree
* ----------------------------------------------------------------------------

* ============================================================================
* Interpolator input load
* ============================================================================
* The select stage of pi with its line capacitors and the blend inputs on the
* lines. Over all codes an interpolator spends a quarter of its codes in each
* quadrant, so each line carries its enabled phase half the time. Line a
* carries i in quadrants 0 and 3 and ib in 1 and 2, line b carries q in
* quadrants 0 and 1 and qb in 2 and 3. Two quadrants that set a line alike
* load it alike, so each pair is one line half with m=2.
.subckt piload i q ib qb vdd vss copies=1
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}
.param fp={2*copies} fn={1.5*copies} fu={10*copies}

* Line a with i enabled, quadrants 0 and 3
Naip1_i    aip_i   i    vdd     vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}  ; 2 and 1.5 fins a copy: a quarter of pi's 8 and 6
Naip2_i    la_i    vss  aip_i   vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}  ; series gates as the quadrant's select bits set them
Nain2_i    la_i    vdd  ain_i   vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nain1_i    ain_i   i    vss     vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibp1_i   aibp_i  ib   vdd     vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibp2_i   la_i    vdd  aibp_i  vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibn2_i   la_i    vss  aibn_i  vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibn1_i   aibn_i  ib   vss     vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Ngap_i     vdd     la_i vdd     vdd  pmos_lvt l=20n nfin={fu} m=2 asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}  ; 10 fins a copy: a quarter of the 40 blend input fins a line
Ngan_i     vss     la_i vss     vss  nmos_lvt l=20n nfin={fu} m=2 asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Cla_i  la_i  vss  {2*5f*copies*cscale}   ; 5 fF a copy and quadrant: a quarter of pi's 20 fF line capacitor

* Line a with ib enabled, quadrants 1 and 2
Naip1_ib   aip_ib  i    vdd     vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naip2_ib   la_ib   vdd  aip_ib  vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nain2_ib   la_ib   vss  ain_ib  vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nain1_ib   ain_ib  i    vss     vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibp1_ib  aibp_ib ib   vdd     vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibp2_ib  la_ib   vss  aibp_ib vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibn2_ib  la_ib   vdd  aibn_ib vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibn1_ib  aibn_ib ib   vss     vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Ngap_ib    vdd     la_ib vdd    vdd  pmos_lvt l=20n nfin={fu} m=2 asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngan_ib    vss     la_ib vss    vss  nmos_lvt l=20n nfin={fu} m=2 asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Cla_ib  la_ib  vss  {2*5f*copies*cscale}

* Line b with q enabled, quadrants 0 and 1
Nbqp1_q    bqp_q   q    vdd     vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqp2_q    lb_q    vss  bqp_q   vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqn2_q    lb_q    vdd  bqn_q   vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqn1_q    bqn_q   q    vss     vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbp1_q   bqbp_q  qb   vdd     vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbp2_q   lb_q    vdd  bqbp_q  vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbn2_q   lb_q    vss  bqbn_q  vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbn1_q   bqbn_q  qb   vss     vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Ngbp_q     vdd     lb_q vdd     vdd  pmos_lvt l=20n nfin={fu} m=2 asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbn_q     vss     lb_q vss     vss  nmos_lvt l=20n nfin={fu} m=2 asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Clb_q  lb_q  vss  {2*5f*copies*cscale}

* Line b with qb enabled, quadrants 2 and 3
Nbqp1_qb   bqp_qb  q    vdd     vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqp2_qb   lb_qb   vdd  bqp_qb  vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqn2_qb   lb_qb   vss  bqn_qb  vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqn1_qb   bqn_qb  q    vss     vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbp1_qb  bqbp_qb qb   vdd     vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbp2_qb  lb_qb   vss  bqbp_qb vdd  pmos_lvt l=20n nfin={fp} m=2 asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbn2_qb  lb_qb   vdd  bqbn_qb vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbn1_qb  bqbn_qb qb   vss     vss  nmos_lvt l=20n nfin={fn} m=2 asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Ngbp_qb    vdd     lb_qb vdd    vdd  pmos_lvt l=20n nfin={fu} m=2 asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbn_qb    vss     lb_qb vss    vss  nmos_lvt l=20n nfin={fu} m=2 asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Clb_qb  lb_qb  vss  {2*5f*copies*cscale}

* Wire loads of every copy
Cw_aip_i    aip_i    vss {2*0.0375f*copies*wire*cscale}
Cw_ain_i    ain_i    vss {2*0.0375f*copies*wire*cscale}
Cw_aibp_i   aibp_i   vss {2*0.0375f*copies*wire*cscale}
Cw_aibn_i   aibn_i   vss {2*0.0375f*copies*wire*cscale}
Cw_la_i     la_i     vss {2*0.0375f*copies*wire*cscale}
Cw_aip_ib   aip_ib   vss {2*0.0375f*copies*wire*cscale}
Cw_ain_ib   ain_ib   vss {2*0.0375f*copies*wire*cscale}
Cw_aibp_ib  aibp_ib  vss {2*0.0375f*copies*wire*cscale}
Cw_aibn_ib  aibn_ib  vss {2*0.0375f*copies*wire*cscale}
Cw_la_ib    la_ib    vss {2*0.0375f*copies*wire*cscale}
Cw_bqp_q    bqp_q    vss {2*0.0375f*copies*wire*cscale}
Cw_bqn_q    bqn_q    vss {2*0.0375f*copies*wire*cscale}
Cw_bqbp_q   bqbp_q   vss {2*0.0375f*copies*wire*cscale}
Cw_bqbn_q   bqbn_q   vss {2*0.0375f*copies*wire*cscale}
Cw_lb_q     lb_q     vss {2*0.0375f*copies*wire*cscale}
Cw_bqp_qb   bqp_qb   vss {2*0.0375f*copies*wire*cscale}
Cw_bqn_qb   bqn_qb   vss {2*0.0375f*copies*wire*cscale}
Cw_bqbp_qb  bqbp_qb  vss {2*0.0375f*copies*wire*cscale}
Cw_bqbn_qb  bqbn_qb  vss {2*0.0375f*copies*wire*cscale}
Cw_lb_qb    lb_qb    vss {2*0.0375f*copies*wire*cscale}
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
