* ----------------------------------------------------------------------------
* rxclk.sp   clock lane receiver, quadrature and distribution tree
* ----------------------------------------------------------------------------

* ============================================================================
* Interpolator input load
* ============================================================================
* The select stage of pi with its line capacitors and the blend inputs on the
* lines. Over all codes an interpolator spends a quarter of its codes in each
* quadrant, so the stand-in splits its copies into four equal groups, one a
* quadrant. Each phase drives enabled tristates in two groups and disabled ones
* in the other two, as the measured interpolators would on average.
.subckt piload i q ib qb vdd vss copies=1
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}
.param fp={2*copies} fn={1.5*copies} fu={10*copies}

* Quadrant 0, i on line a and q on line b
Naip1_0    aip0   i    vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}  ; 2 and 1.5 fins a copy: a quarter of pi's 8 and 6
Naip2_0    la0    vss  aip0   vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}  ; series gates as the quadrant's select bits set them
Nain2_0    la0    vdd  ain0   vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nain1_0    ain0   i    vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibp1_0   aibp0  ib   vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibp2_0   la0    vdd  aibp0  vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibn2_0   la0    vss  aibn0  vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibn1_0   aibn0  ib   vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqp1_0    bqp0   q    vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqp2_0    lb0    vss  bqp0   vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqn2_0    lb0    vdd  bqn0   vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqn1_0    bqn0   q    vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbp1_0   bqbp0  qb   vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbp2_0   lb0    vdd  bqbp0  vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbn2_0   lb0    vss  bqbn0  vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbn1_0   bqbn0  qb   vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Ngap_0     vdd    la0  vdd    vdd  pmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}  ; 10 fins a copy: a quarter of the 40 blend input fins a line
Ngan_0     vss    la0  vss    vss  nmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbp_0     vdd    lb0  vdd    vdd  pmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbn_0     vss    lb0  vss    vss  nmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Cla0  la0  vss  {5f*copies*cscale}   ; 5 fF a copy: a quarter of pi's 20 fF line capacitor
Clb0  lb0  vss  {5f*copies*cscale}

* Quadrant 1, ib on line a and q on line b
Naip1_1    aip1   i    vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naip2_1    la1    vdd  aip1   vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nain2_1    la1    vss  ain1   vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nain1_1    ain1   i    vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibp1_1   aibp1  ib   vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibp2_1   la1    vss  aibp1  vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibn2_1   la1    vdd  aibn1  vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibn1_1   aibn1  ib   vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqp1_1    bqp1   q    vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqp2_1    lb1    vss  bqp1   vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqn2_1    lb1    vdd  bqn1   vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqn1_1    bqn1   q    vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbp1_1   bqbp1  qb   vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbp2_1   lb1    vdd  bqbp1  vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbn2_1   lb1    vss  bqbn1  vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbn1_1   bqbn1  qb   vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Ngap_1     vdd    la1  vdd    vdd  pmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngan_1     vss    la1  vss    vss  nmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbp_1     vdd    lb1  vdd    vdd  pmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbn_1     vss    lb1  vss    vss  nmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Cla1  la1  vss  {5f*copies*cscale}
Clb1  lb1  vss  {5f*copies*cscale}

* Quadrant 2, ib on line a and qb on line b
Naip1_2    aip2   i    vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naip2_2    la2    vdd  aip2   vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nain2_2    la2    vss  ain2   vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nain1_2    ain2   i    vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibp1_2   aibp2  ib   vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibp2_2   la2    vss  aibp2  vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibn2_2   la2    vdd  aibn2  vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibn1_2   aibn2  ib   vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqp1_2    bqp2   q    vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqp2_2    lb2    vdd  bqp2   vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqn2_2    lb2    vss  bqn2   vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqn1_2    bqn2   q    vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbp1_2   bqbp2  qb   vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbp2_2   lb2    vss  bqbp2  vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbn2_2   lb2    vdd  bqbn2  vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbn1_2   bqbn2  qb   vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Ngap_2     vdd    la2  vdd    vdd  pmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngan_2     vss    la2  vss    vss  nmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbp_2     vdd    lb2  vdd    vdd  pmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbn_2     vss    lb2  vss    vss  nmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Cla2  la2  vss  {5f*copies*cscale}
Clb2  lb2  vss  {5f*copies*cscale}

* Quadrant 3, i on line a and qb on line b
Naip1_3    aip3   i    vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naip2_3    la3    vss  aip3   vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nain2_3    la3    vdd  ain3   vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nain1_3    ain3   i    vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibp1_3   aibp3  ib   vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibp2_3   la3    vdd  aibp3  vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Naibn2_3   la3    vss  aibn3  vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Naibn1_3   aibn3  ib   vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqp1_3    bqp3   q    vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqp2_3    lb3    vdd  bqp3   vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqn2_3    lb3    vss  bqn3   vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqn1_3    bqn3   q    vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbp1_3   bqbp3  qb   vdd    vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbp2_3   lb3    vss  bqbp3  vdd  pmos_lvt l=20n nfin={fp} asej={ajn(fp)} adej={ajn(fp)} psej={pjn(fp)} pdej={pjn(fp)}
Nbqbn2_3   lb3    vdd  bqbn3  vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Nbqbn1_3   bqbn3  qb   vss    vss  nmos_lvt l=20n nfin={fn} asej={ajn(fn)} adej={ajn(fn)} psej={pjn(fn)} pdej={pjn(fn)}
Ngap_3     vdd    la3  vdd    vdd  pmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngan_3     vss    la3  vss    vss  nmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbp_3     vdd    lb3  vdd    vdd  pmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Ngbn_3     vss    lb3  vss    vss  nmos_lvt l=20n nfin={fu} asej={ajn(fu)} adej={ajn(fu)} psej={pjn(fu)} pdej={pjn(fu)}
Cla3  la3  vss  {5f*copies*cscale}
Clb3  lb3  vss  {5f*copies*cscale}

* Wire loads of every copy
Cw_aip0   aip0   vss {0.0375f*copies*wire*cscale}
Cw_ain0   ain0   vss {0.0375f*copies*wire*cscale}
Cw_aibp0  aibp0  vss {0.0375f*copies*wire*cscale}
Cw_aibn0  aibn0  vss {0.0375f*copies*wire*cscale}
Cw_bqp0   bqp0   vss {0.0375f*copies*wire*cscale}
Cw_bqn0   bqn0   vss {0.0375f*copies*wire*cscale}
Cw_bqbp0  bqbp0  vss {0.0375f*copies*wire*cscale}
Cw_bqbn0  bqbn0  vss {0.0375f*copies*wire*cscale}
Cw_la0    la0    vss {0.0375f*copies*wire*cscale}
Cw_lb0    lb0    vss {0.0375f*copies*wire*cscale}
Cw_aip1   aip1   vss {0.0375f*copies*wire*cscale}
Cw_ain1   ain1   vss {0.0375f*copies*wire*cscale}
Cw_aibp1  aibp1  vss {0.0375f*copies*wire*cscale}
Cw_aibn1  aibn1  vss {0.0375f*copies*wire*cscale}
Cw_bqp1   bqp1   vss {0.0375f*copies*wire*cscale}
Cw_bqn1   bqn1   vss {0.0375f*copies*wire*cscale}
Cw_bqbp1  bqbp1  vss {0.0375f*copies*wire*cscale}
Cw_bqbn1  bqbn1  vss {0.0375f*copies*wire*cscale}
Cw_la1    la1    vss {0.0375f*copies*wire*cscale}
Cw_lb1    lb1    vss {0.0375f*copies*wire*cscale}
Cw_aip2   aip2   vss {0.0375f*copies*wire*cscale}
Cw_ain2   ain2   vss {0.0375f*copies*wire*cscale}
Cw_aibp2  aibp2  vss {0.0375f*copies*wire*cscale}
Cw_aibn2  aibn2  vss {0.0375f*copies*wire*cscale}
Cw_bqp2   bqp2   vss {0.0375f*copies*wire*cscale}
Cw_bqn2   bqn2   vss {0.0375f*copies*wire*cscale}
Cw_bqbp2  bqbp2  vss {0.0375f*copies*wire*cscale}
Cw_bqbn2  bqbn2  vss {0.0375f*copies*wire*cscale}
Cw_la2    la2    vss {0.0375f*copies*wire*cscale}
Cw_lb2    lb2    vss {0.0375f*copies*wire*cscale}
Cw_aip3   aip3   vss {0.0375f*copies*wire*cscale}
Cw_ain3   ain3   vss {0.0375f*copies*wire*cscale}
Cw_aibp3  aibp3  vss {0.0375f*copies*wire*cscale}
Cw_aibn3  aibn3  vss {0.0375f*copies*wire*cscale}
Cw_bqp3   bqp3   vss {0.0375f*copies*wire*cscale}
Cw_bqn3   bqn3   vss {0.0375f*copies*wire*cscale}
Cw_bqbp3  bqbp3  vss {0.0375f*copies*wire*cscale}
Cw_bqbn3  bqbn3  vss {0.0375f*copies*wire*cscale}
Cw_la3    la3    vss {0.0375f*copies*wire*cscale}
Cw_lb3    lb3    vss {0.0375f*copies*wire*cscale}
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
