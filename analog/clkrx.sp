* ----------------------------------------------------------------------------
* clkrx.sp   AC-coupled linear receiver of the forwarded clock
* ----------------------------------------------------------------------------

.subckt clkrx pad ck vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* Input coupling
Cc   pad g  {40f*cscale}   ; 40 fF: a 4 GHz loss under 1 dB into the gate and Miller load
Rf   ck  g  {2500*rscale}    ; 2.5 kohm: gain near 1 at tt into the low-pass, so the stage stays linear

* Self-biased amplifier
Np   ck  g  vdd vdd pmos_lvt l=20n nfin=20 asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)}  ; 20 fins: 2 mS at the trip point into the 500 ohm low-pass
Nn   ck  g  vss vss nmos_lvt l=20n nfin=20 asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)}  ; 20 fins: same as the pmos, trip near mid-rail

* Wire loads
Cw_g  g  vss {0.15f*wire*cscale}
Cw_ck ck vss {0.15f*wire*cscale}
.ends clkrx
