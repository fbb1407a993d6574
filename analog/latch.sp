* ----------------------------------------------------------------------------
* latch.sp   CMOS D latch, transparent while ck is high
* ----------------------------------------------------------------------------

.subckt latch d ck q vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* Inverted clock
Nckp ckb ck  vdd vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}   ; 2 fins: drives the 4 fins of clocked gates on ckb
Nckn ckb ck  vss vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}   ; 2 fins: matches the pmos

* Input clocked inverter, on while ck is high
Ninp1 ip  d   vdd vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: pmos stack as fast as the 2-fin nmos stack
Ninp2 x   ckb ip  vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: clock device next to x for a fast ck to q
Ninn2 x   ck  in  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: clock device next to x
Ninn1 in  d   vss vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: d to q near 30 ps at ss into a latch

* Output inverter
Noutp q   x   vdd vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: drives one latch or mux2 input
Noutn q   x   vss vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the pmos

* Keeper, on while ck is low
Nkpp1 kp  q   vdd vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds x, weak against the input stage
Nkpp2 x   ck  kp  vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: off while transparent
Nkpn2 x   ckb kn  vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: off while transparent
Nkpn1 kn  q   vss vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds x

* Wire loads
Cw_ckb ckb vss {0.15f*wire*cscale}
Cw_ip  ip  vss {0.15f*wire*cscale}
Cw_in  in  vss {0.15f*wire*cscale}
Cw_x   x   vss {0.15f*wire*cscale}
Cw_kp  kp  vss {0.15f*wire*cscale}
Cw_kn  kn  vss {0.15f*wire*cscale}
Cw_q   q   vss {0.15f*wire*cscale}
.ends latch
