txclk block bench: 4 GHz clock lane through mux, predriver, driver and trace, stopped and returned
* ----------------------------------------------------------------------------
* txclk.sp   bench of the clock lane transmitter into the trace
* ----------------------------------------------------------------------------

.include $ROOT/analog/txclk.sp
.include $ROOT/channel/trace3.sp
.param wire=1

* ============================================================================
* Supplies
* ============================================================================
* The predriver and driver sit on vdrv alone. Each source has 10 mohm in
* series, because a bare source on these models can stop a run on its branch
* current.

Vdd   vdds  0 {vdd}
Rdd   vdds  vdd  10m
Vdrv  vdrvs 0 {vdd}
Rdrv  vdrvs vdrv 10m

* ============================================================================
* TX clock and enable
* ============================================================================
* The enable falls at 4.1 ns and rises at 6.1 ns, both while ck is high, as
* the logic's clk domain may switch it at any phase of ck.

Vck   cks 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
Rck   cks ckr 100
Xckb  ckr ck vdd 0 clkbuf
Ven   ens 0 pwl(0 {vdd} 4.1n {vdd} 4.115n 0 6.1n 0 6.115n {vdd})
Ren   ens en 100

* ============================================================================
* Transmitter, trace and receiver end
* ============================================================================

Xtx     ck en pad vdd vdrv 0 txclk
Xtrace  first pad third first_far far third_far 0 trace3
Xfpad   far 0 pad
Xterm   far 0 term

* Quiet neighbours, held at 50 ohm at the near end as a driver at rest
Rfirst  first 0 50
Rthird  third 0 50
Xfpad1  first_far 0 pad
Xterm1  first_far 0 term
Xfpad3  third_far 0 pad
Xterm3  third_far 0 term

.tran 1p 9.1n 0 1p

.control
run

* ----------------------------------------------------------------------------
* Running clock before the stop
* ----------------------------------------------------------------------------
* Levels over the last four periods
meas tran vmax max v(far) from=3n to=4n
meas tran vmin min v(far) from=3n to=4n
let mid = (vmax + vmin) / 2

* Crossings at mid-swing
meas tran r0 when v(far)=$&mid rise=1 td=2.9n
meas tran r1 when v(far)=$&mid rise=2 td=2.9n
meas tran r2 when v(far)=$&mid rise=3 td=2.9n
meas tran r3 when v(far)=$&mid rise=4 td=2.9n
meas tran f0 when v(far)=$&mid fall=1 td=$&r0
meas tran f1 when v(far)=$&mid fall=2 td=$&r0
meas tran f2 when v(far)=$&mid fall=3 td=$&r0
let high   = ((f0 - r0) + (f1 - r1) + (f2 - r2)) / 3
let period = (r3 - r0) / 3

* Power of predriver and driver
let pdrv = -i(vdrv) * v(vdrv)
meas tran power avg pdrv from=3n to=4n

* ----------------------------------------------------------------------------
* Stop and return
* ----------------------------------------------------------------------------
* Highest far-end level once the last pulse has passed, and the first rise
* after the enable's return crosses mid-rail at 6.1075 ns
meas tran stopped_max max v(far) from=4.6n to=6.1n
meas tran return_rise when v(far)=$&mid rise=1 td=4.6n
let first_rise = return_rise - 6.1075e-9

* Running clock 2 ns after the return
meas tran amax max v(far) from=8.1n to=9.1n
meas tran amin min v(far) from=8.1n to=9.1n
meas tran ar0 when v(far)=$&mid rise=1 td=8.0n
meas tran ar1 when v(far)=$&mid rise=2 td=8.0n
meas tran ar2 when v(far)=$&mid rise=3 td=8.0n
meas tran ar3 when v(far)=$&mid rise=4 td=8.0n
meas tran af0 when v(far)=$&mid fall=1 td=$&ar0
meas tran af1 when v(far)=$&mid fall=2 td=$&ar0
meas tran af2 when v(far)=$&mid fall=3 td=$&ar0
let after_high   = ((af0 - ar0) + (af1 - ar1) + (af2 - ar2)) / 3
let after_period = (ar3 - ar0) / 3

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
let swing_mv             = 1000 * (vmax - vmin)
let high_ps              = 1e12 * high
let period_ps            = 1e12 * period
let dcd_ps               = 1e12 * abs(high - period / 2)
let duty_error_ps        = 1e12 * (high - period / 2)
let power_mw             = 1000 * power
let mid_mv               = 1000 * mid
let stopped_peak_mv      = 1000 * stopped_max
let first_rise_ps        = 1e12 * first_rise
let after_swing_mv       = 1000 * (amax - amin)
let after_high_ps        = 1e12 * after_high
let after_period_ps      = 1e12 * after_period
let after_duty_error_ps  = 1e12 * (after_high - after_period / 2)
echo "swing_mv = $&swing_mv"
echo "high_ps = $&high_ps"
echo "period_ps = $&period_ps"
echo "dcd_ps = $&dcd_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "power_mw = $&power_mw"
echo "mid_mv = $&mid_mv"
echo "stopped_peak_mv = $&stopped_peak_mv"
echo "first_rise_ps = $&first_rise_ps"
echo "after_swing_mv = $&after_swing_mv"
echo "after_high_ps = $&after_high_ps"
echo "after_period_ps = $&after_period_ps"
echo "after_duty_error_ps = $&after_duty_error_ps"
.endc

.end
