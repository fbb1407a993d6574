* ----------------------------------------------------------------------------
* txclk.sp   clock lane transmitter, same cells as the data lane
* ----------------------------------------------------------------------------

* The mux selects ground while ck is low and the enable while ck is high, so
* the pad carries the 4 GHz clock while the enable is high and stays low while
* it is low. The enable comes from the logic's clk domain, asynchronous to ck,
* so a change while ck is high shortens that one pulse.
.subckt txclk ck en pad vdd vdrv vss
Xmux  vss en  ck q   vdd  vss mux2
Xpre  q   up  dn     vdrv vss predrv
Xdrv  up  dn  pad    vdrv vss drv
Xpad  pad            vss      pad
.ends txclk
