* ----------------------------------------------------------------------------
* predrv.sp   tapered predriver giving the two driver gates
* ----------------------------------------------------------------------------

.subckt predrv d up dn vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* ============================================================================
* True chain, four inverters to up
* ============================================================================
* Every stage is skewed toward the edge that follows a rising d, so a rising
* pad edge leaves about 7 ps before a falling one. This cancels the slower
* turn-on of the source-follower pull-up in drv.

Na1p  a1  d   vdd vdd pmos_lvt l=20n nfin=2  asej={ajn(2)}  adej={ajn(2)}  psej={pjn(2)}  pdej={pjn(2)}   ; 2 fins: weak side of the skew
Na1n  a1  d   vss vss nmos_lvt l=20n nfin=3  asej={ajn(3)}  adej={ajn(3)}  psej={pjn(3)}  pdej={pjn(3)}   ; 3 fins: with the gate below, a mux2 load near 1 fF
Na2p  a2  a1  vdd vdd pmos_lvt l=20n nfin=4  asej={ajn(4)}  adej={ajn(4)}  psej={pjn(4)}  pdej={pjn(4)}   ; 4 fins: fast side of the skew
Na2n  a2  a1  vss vss nmos_lvt l=20n nfin=3  asej={ajn(3)}  adej={ajn(3)}  psej={pjn(3)}  pdej={pjn(3)}   ; 3 fins: weak side of the skew
Na3p  a3  a2  vdd vdd pmos_lvt l=20n nfin=5  asej={ajn(5)}  adej={ajn(5)}  psej={pjn(5)}  pdej={pjn(5)}   ; 5 fins: weak side of the skew
Na3n  a3  a2  vss vss nmos_lvt l=20n nfin=7  asej={ajn(7)}  adej={ajn(7)}  psej={pjn(7)}  pdej={pjn(7)}   ; 7 fins: taper of 3 into the last stage
Na4p  up  a3  vdd vdd pmos_lvt l=20n nfin=20 asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)}  ; 20 fins: 360-fin pull-up gate, about 20 fF, up in 10 ps
Na4n  up  a3  vss vss nmos_lvt l=20n nfin=20 asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)}  ; 20 fins: turns the pull-up off as dn rises

* ============================================================================
* Complement chain, pass gate and three inverters to dn
* ============================================================================
* The always-on pass gate stands in for the fourth inverter, so both chains
* have four stages and their delays track over the corners.

Ntgn  b0  vdd d   vss nmos_lvt l=20n nfin=2  asej={ajn(2)}  adej={ajn(2)}  psej={pjn(2)}  pdej={pjn(2)}   ; 2 fins: delay of the gate equals the first inverter's
Ntgp  b0  vss d   vdd pmos_lvt l=20n nfin=2  asej={ajn(2)}  adej={ajn(2)}  psej={pjn(2)}  pdej={pjn(2)}   ; 2 fins: passes the high level
Nb1p  b1  b0  vdd vdd pmos_lvt l=20n nfin=3  asej={ajn(3)}  adej={ajn(3)}  psej={pjn(3)}  pdej={pjn(3)}   ; 3 fins: weak side of the skew
Nb1n  b1  b0  vss vss nmos_lvt l=20n nfin=4  asej={ajn(4)}  adej={ajn(4)}  psej={pjn(4)}  pdej={pjn(4)}   ; 4 fins: fast side of the skew
Nb2p  b2  b1  vdd vdd pmos_lvt l=20n nfin=4  asej={ajn(4)}  adej={ajn(4)}  psej={pjn(4)}  pdej={pjn(4)}   ; 4 fins: fast side of the skew
Nb2n  b2  b1  vss vss nmos_lvt l=20n nfin=3  asej={ajn(3)}  adej={ajn(3)}  psej={pjn(3)}  pdej={pjn(3)}   ; 3 fins: light fanout, holds dn level with up
Nb3p  dn  b2  vdd vdd pmos_lvt l=20n nfin=5  asej={ajn(5)}  adej={ajn(5)}  psej={pjn(5)}  pdej={pjn(5)}   ; 5 fins: 100-fin pull-down gate, about 6 fF, late to avoid overlap
Nb3n  dn  b2  vss vss nmos_lvt l=20n nfin=10 asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)}  ; 10 fins: pull-down off early on a rising pad edge

* ============================================================================
* Cross-coupled pairs
* ============================================================================
* Weak latches between opposite nodes of the two chains pull the later of
* each pair of edges toward the earlier one.

Nk1ap b0  a1  vdd vdd pmos_lvt l=20n nfin=1  asej={ajn(1)}  adej={ajn(1)}  psej={pjn(1)}  pdej={pjn(1)}   ; 1 fin: weak against the chains
Nk1an b0  a1  vss vss nmos_lvt l=20n nfin=1  asej={ajn(1)}  adej={ajn(1)}  psej={pjn(1)}  pdej={pjn(1)}   ; 1 fin: weak against the chains
Nk1bp a1  b0  vdd vdd pmos_lvt l=20n nfin=1  asej={ajn(1)}  adej={ajn(1)}  psej={pjn(1)}  pdej={pjn(1)}   ; 1 fin: weak against the chains
Nk1bn a1  b0  vss vss nmos_lvt l=20n nfin=1  asej={ajn(1)}  adej={ajn(1)}  psej={pjn(1)}  pdej={pjn(1)}   ; 1 fin: weak against the chains
Nk2ap b1  a2  vdd vdd pmos_lvt l=20n nfin=1  asej={ajn(1)}  adej={ajn(1)}  psej={pjn(1)}  pdej={pjn(1)}   ; 1 fin: weak against the chains
Nk2an b1  a2  vss vss nmos_lvt l=20n nfin=1  asej={ajn(1)}  adej={ajn(1)}  psej={pjn(1)}  pdej={pjn(1)}   ; 1 fin: weak against the chains
Nk2bp a2  b1  vdd vdd pmos_lvt l=20n nfin=1  asej={ajn(1)}  adej={ajn(1)}  psej={pjn(1)}  pdej={pjn(1)}   ; 1 fin: weak against the chains
Nk2bn a2  b1  vss vss nmos_lvt l=20n nfin=1  asej={ajn(1)}  adej={ajn(1)}  psej={pjn(1)}  pdej={pjn(1)}   ; 1 fin: weak against the chains

* ============================================================================
* Wire loads
* ============================================================================

Cw_a1 a1 vss {0.15f*wire*cscale}
Cw_a2 a2 vss {0.15f*wire*cscale}
Cw_a3 a3 vss {0.15f*wire*cscale}
Cw_up up vss {0.15f*wire*cscale}
Cw_b0 b0 vss {0.15f*wire*cscale}
Cw_b1 b1 vss {0.15f*wire*cscale}
Cw_b2 b2 vss {0.15f*wire*cscale}
Cw_dn dn vss {0.15f*wire*cscale}
.ends predrv
