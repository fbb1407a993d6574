* ----------------------------------------------------------------------------
* txdata.sp   data lane transmitter, final mux to pad
* ----------------------------------------------------------------------------

* The port vdrv supplies the predriver and driver alone, so that their power
* and the termination current can be measured apart from the mux.
.subckt txdata e o ck pad vdd vdrv vss
Xmux  e  o  ck q   vdd  vss mux2
Xpre  q  up dn     vdrv vss predrv
Xdrv  up dn pad    vdrv vss drv
Xpad  pad          vss      pad
.ends txdata
