* ----------------------------------------------------------------------------
* txclk.sp   clock lane transmitter, same cells as the data lane
* ----------------------------------------------------------------------------

* The mux selects ground while ck is low and vdd while ck is high, so the pad
* carries the 4 GHz clock through the data lane's own mux, predriver and driver.
.subckt txclk ck pad vdd vdrv vss
Xmux  vss vdd ck q   vdd  vss mux2
Xpre  q   up  dn     vdrv vss predrv
Xdrv  up  dn  pad    vdrv vss drv
Xpad  pad            vss      pad
.ends txclk
