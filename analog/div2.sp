* ----------------------------------------------------------------------------
* div2.sp   divide by two on rising ck, synchronous reset
* ----------------------------------------------------------------------------

.subckt div2 ck rst q qb vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* Inverted clock
Nckp  ckb ck  vdd vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: drives the 11 fins of clocked gates on ckb
Nckn  ckb ck  vss vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the pmos

* Next state, low while rst is high
Nnp1  np  rst vdd vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: series pull-up settles within half a period
Nnp2  dn  q   np  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: same as the other series device
Nnn1  dn  rst vss vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: parallel pull-down, one suffices
Nnn2  dn  q   vss vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: parallel pull-down

* Master, transparent while ck is low
Nmp1  mp  dn  vdd vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: settles m within half a period
Nmp2  m   ck  mp  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: clock device next to m
Nmn2  m   ckb mn  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: clock device next to m
Nmn1  mn  dn  vss vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: matches the pmos stack
Nmbp  mb  m   vdd vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: feeds the keeper and the sb side of the slave
Nmbn  mb  m   vss vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: matches the pmos
Nmkp1 mkp mb  vdd vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds m while ck is high
Nmkp2 m   ckb mkp vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: off while transparent
Nmkn2 m   ck  mkn vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: off while transparent
Nmkn1 mkn mb  vss vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds m while ck is high

* Slave, transparent while ck is high
* The slave is dual rail, s from m and sb from mb, so that q and qb both leave
* two gates after the clock edge and cross together.
Nsp1  sp  m   vdd vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: pmos stack as fast as the 2-fin nmos stack
Nsp2  s   ckb sp  vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: clock device next to s
Nsn2  s   ck  sn  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: clock device next to s
Nsn1  sn  m   vss vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: nmos side of the slave, as in the latch
Ntp1  tp  mb  vdd vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: same as the s side
Ntp2  sb  ckb tp  vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: clock device next to sb
Ntn2  sb  ck  tn  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: clock device next to sb
Ntn1  tn  mb  vss vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: same as the s side

* Slave keepers, on while ck is low
Nskp1 skp sb  vdd vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds s from sb
Nskp2 s   ck  skp vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: off while transparent
Nskn2 s   ckb skn vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: off while transparent
Nskn1 skn sb  vss vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds s from sb
Ntkp1 tkp s   vdd vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds sb from s
Ntkp2 sb  ck  tkp vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: off while transparent
Ntkn2 sb  ckb tkn vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: off while transparent
Ntkn1 tkn s   vss vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds sb from s

* Outputs
Nqp   q   sb  vdd vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: drives a div2 and the c2 loads of two demux4
Nqn   q   sb  vss vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos
Nqbp  qb  s   vdd vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: same load as q
Nqbn  qb  s   vss vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos

* Wire loads
Cw_ckb ckb vss {0.15f*wire*cscale}
Cw_np  np  vss {0.15f*wire*cscale}
Cw_dn  dn  vss {0.15f*wire*cscale}
Cw_mp  mp  vss {0.15f*wire*cscale}
Cw_mn  mn  vss {0.15f*wire*cscale}
Cw_m   m   vss {0.15f*wire*cscale}
Cw_mb  mb  vss {0.15f*wire*cscale}
Cw_mkp mkp vss {0.15f*wire*cscale}
Cw_mkn mkn vss {0.15f*wire*cscale}
Cw_sp  sp  vss {0.15f*wire*cscale}
Cw_tp  tp  vss {0.15f*wire*cscale}
Cw_tn  tn  vss {0.15f*wire*cscale}
Cw_tkp tkp vss {0.15f*wire*cscale}
Cw_tkn tkn vss {0.15f*wire*cscale}
Cw_sn  sn  vss {0.15f*wire*cscale}
Cw_s   s   vss {0.15f*wire*cscale}
Cw_sb  sb  vss {0.15f*wire*cscale}
Cw_skp skp vss {0.15f*wire*cscale}
Cw_skn skn vss {0.15f*wire*cscale}
Cw_q   q   vss {0.15f*wire*cscale}
Cw_qb  qb  vss {0.15f*wire*cscale}
.ends div2
