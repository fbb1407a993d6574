predrv block bench: delays from d to the two driver gates
* ----------------------------------------------------------------------------
* predrv.sp   bench of the predriver loaded by the driver
* ----------------------------------------------------------------------------

.param wire=1

* ============================================================================
* Supplies
* ============================================================================
* The source has 10 mohm in series, because a bare source on these models can
* stop a run on its branch current.

Vdrv  vdrvs 0 {vdd}
Rdrv  vdrvs vdrv 10m

* ============================================================================
* Data
* ============================================================================
* d is 1100 at 8 Gb/s, 15 ps edges behind 100 ohm. Rising edges of d cross
* mid-rail at 0.5 ns + k 500 ps and falling edges 250 ps later.

Vd    ds 0 pulse(0 {vdd} 0.4925n 15p 15p 235p 500p)
Rd    ds d 100

* ============================================================================
* Predriver and its load
* ============================================================================

Xpre    d up dn vdrv 0 predrv
Xdrv    up dn pad vdrv 0 drv
Xnpad   pad 0 pad
Xterm   pad 0 term

.tran 1p 2.6n 0 1p

.control
run
let half = v(vdrv)[0] / 2

* Edges of the third period
meas tran d_rise  when v(d)=$&half  rise=3
meas tran d_fall  when v(d)=$&half  fall=3
meas tran up_rise when v(up)=$&half rise=1 td=$&d_rise
meas tran dn_fall when v(dn)=$&half fall=1 td=$&d_rise
meas tran up_fall when v(up)=$&half fall=1 td=$&d_fall
meas tran dn_rise when v(dn)=$&half rise=1 td=$&d_fall

* Results
* The skews are dn less up for each edge of d. The edge offset is the delay
* after a falling d less the delay after a rising d, both gates averaged.
let up_rise_ps     = 1e12 * (up_rise - d_rise)
let dn_fall_ps     = 1e12 * (dn_fall - d_rise)
let up_fall_ps     = 1e12 * (up_fall - d_fall)
let dn_rise_ps     = 1e12 * (dn_rise - d_fall)
let skew_rise_ps   = dn_fall_ps - up_rise_ps
let skew_fall_ps   = dn_rise_ps - up_fall_ps
let skew_ps        = max(abs(skew_rise_ps), abs(skew_fall_ps))
let edge_offset_ps = (up_fall_ps + dn_rise_ps - up_rise_ps - dn_fall_ps) / 2
echo "up_rise_ps = $&up_rise_ps"
echo "dn_fall_ps = $&dn_fall_ps"
echo "up_fall_ps = $&up_fall_ps"
echo "dn_rise_ps = $&dn_rise_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_ps = $&skew_ps"
echo "edge_offset_ps = $&edge_offset_ps"
.endc

.end
