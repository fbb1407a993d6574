* ----------------------------------------------------------------------------
* clkbuf.sp   non-inverting clock distribution buffer
* ----------------------------------------------------------------------------

.subckt clkbuf a y vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* First stage
Nap  ab  a   vdd vdd pmos_lvt l=20n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)}  ; 16 fins: taper of 3 into the output stage
Nan  ab  a   vss vss nmos_lvt l=20n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)}  ; 16 fins: matches the pmos

* Output stage
Nyp  y   ab  vdd vdd pmos_lvt l=20n nfin=48 asej={ajn(48)} adej={ajn(48)} psej={pjn(48)} pdej={pjn(48)}  ; 48 fins: 20 ps edges at ss into about 30 fF
Nyn  y   ab  vss vss nmos_lvt l=20n nfin=48 asej={ajn(48)} adej={ajn(48)} psej={pjn(48)} pdej={pjn(48)}  ; 48 fins: matches the pmos

* Wire loads
Cw_ab ab vss {0.15f*wire*cscale}
Cw_y  y  vss {0.15f*wire*cscale}
.ends clkbuf
