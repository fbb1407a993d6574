* ----------------------------------------------------------------------------
* drv.sp   NMOS-over-NMOS source-series-terminated low-swing driver
* ----------------------------------------------------------------------------

.subckt drv up dn pad vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* Pull-up source follower
* The pull-up sets the high level. 360 fins carry 4.7 mA at 0.27 V on the pad
* at tt, which leaves 234 mV on the far termination after the 6 ohm trace.
Nup   vdd up  pad vss nmos_lvt l=20n nfin=360 asej={ajn(360)} adej={ajn(360)} psej={pjn(360)} pdej={pjn(360)}  ; 360 fins: VOH 234 mV at tt, 214 mV at ss, 28 ohm

* Pull-down
Ndn   pad dn  vss vss nmos_lvt l=20n nfin=100 asej={ajn(100)} adej={ajn(100)} psej={pjn(100)} pdej={pjn(100)}  ; 100 fins: 52 ohm in triode at tt

* Wire loads
Cw_pad pad vss {0.15f*wire*cscale}
.ends drv
