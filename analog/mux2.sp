* ----------------------------------------------------------------------------
* mux2.sp   clocked 2:1 mux, d0 while ck is low, d1 while high
* ----------------------------------------------------------------------------

.subckt mux2 d0 d1 ck q vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* Clock split
* The true phase goes through an always-on transmission gate sized to match the
* inverter delay of the complement, so both select phases switch together and the
* bit edges do not depend on the data.
Nckp  ckb ck  vdd vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: drives the 7 fins of clocked gates on ckb
Nckn  ckb ck  vss vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the pmos
Ntgn  ckt vdd ck  vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: delay close to that of the ckb inverter
Ntgp  ckt vss ck  vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: passes the high level, same size as the nmos

* Branch d0, on while ck is low
N0p1  p0  d0  vdd vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: pmos stack flips x as fast as the nmos stack
N0p2  x   ckt p0  vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: clock device next to x for a fast ck to q
N0n2  x   ckb n0  vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: clock device next to x
N0n1  n0  d0  vss vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: nmos stack as fast as the 4-fin pmos stack

* Branch d1, on while ck is high
N1p1  p1  d1  vdd vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: same as branch d0 for equal edges
N1p2  x   ckb p1  vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: clock device next to x
N1n2  x   ckt n1  vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: clock device next to x
N1n1  n1  d1  vss vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: nmos stack as fast as the 4-fin pmos stack

* Output inverter
Noutp q   x   vdd vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: drives the predriver's first inverter
Noutn q   x   vss vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos

* Wire loads
Cw_ckb ckb vss {0.15f*wire*cscale}
Cw_ckt ckt vss {0.15f*wire*cscale}
Cw_p0  p0  vss {0.15f*wire*cscale}
Cw_n0  n0  vss {0.15f*wire*cscale}
Cw_p1  p1  vss {0.15f*wire*cscale}
Cw_n1  n1  vss {0.15f*wire*cscale}
Cw_x   x   vss {0.15f*wire*cscale}
Cw_q   q   vss {0.15f*wire*cscale}
.ends mux2
