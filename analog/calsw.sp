* ----------------------------------------------------------------------------
* calsw.sp   slicer input switch for offset calibration
* ----------------------------------------------------------------------------

* With cal low, inp follows pad and inm follows vref through equal series
* switches. With cal high, the pad switch opens and inp is shorted to vref.
.subckt calsw pad vref cal inp inm vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* Complement of cal
Ncalp     calb  cal   vdd   vdd  pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static control
Ncaln     calb  cal   vss   vss  nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static control

* Series switches
* The inputs sit between 0 and 0.3 V, so nmos switches alone keep at least
* 0.4 V of gate drive and no pmos is used.
Npad      inp   calb  pad   vss  nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: a few ps of RC into the slicer gate, little load on the pad
Nref      inm   vdd   vref  vss  nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: same path as the pad side

* Calibration short
Nshort    inp   cal   vref  vss  nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: same impedance as Nref, so kickback cancels during calibration
Ndummy    inm   vss   vref  vss  nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: always off, balances the short on inm

* Wire loads
Cw_calb calb vss {0.15f*wire*cscale}
Cw_inp  inp  vss {0.15f*wire*cscale}
Cw_inm  inm  vss {0.15f*wire*cscale}
.ends calsw
