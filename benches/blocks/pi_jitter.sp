* ----------------------------------------------------------------------------
* pi_jitter.sp   interpolator edge spread from jittered quadrature phases
* ----------------------------------------------------------------------------

.param wire=1

* ============================================================================
* Quadrature sources
* ============================================================================
* Four phases 62.5 ps apart with 15 ps edges, every edge moved by a seeded
* normal draw of 1.7 ps rms times jitterscale, each behind 100 ohm and a
* clkbuf as in the distribution tree. Set jitterscale with --at, up to 4.
.param jitterscale=1
Vdd   vdd  0  {vdd}
Vpi   vpi  0  {vdd}
.include $ROOT/benches/blocks/pi_jitter_sources.inc
Ri    si   ai   100
Rq    sq   aq   100
Rib   sib  aib  100
Rqb   sqb  aqb  100
Xbi   ai   i   vdd 0  clkbuf
Xbq   aq   q   vdd 0  clkbuf
Xbib  aib  ib  vdd 0  clkbuf
Xbqb  aqb  qb  vdd 0  clkbuf

* ============================================================================
* Controls, code 0
* ============================================================================
Vsel3 sel3 0 0
Vsel2 sel2 0 {vdd}
Vsel1 sel1 0 0
Vsel0 sel0 0 {vdd}
Vwt15  wt15  0 {vdd}
Vwt14  wt14  0 {vdd}
Vwt13  wt13  0 {vdd}
Vwt12  wt12  0 {vdd}
Vwt11  wt11  0 {vdd}
Vwt10  wt10  0 {vdd}
Vwt9   wt9   0 {vdd}
Vwt8   wt8   0 {vdd}
Vwt7   wt7   0 {vdd}
Vwt6   wt6   0 {vdd}
Vwt5   wt5   0 {vdd}
Vwt4   wt4   0 {vdd}
Vwt3   wt3   0 {vdd}
Vwt2   wt2   0 {vdd}
Vwt1   wt1   0 {vdd}
Vwt0   wt0   0 {vdd}

* ============================================================================
* Interpolator and its loads
* ============================================================================
Xpi   i q ib qb sel3 sel2 sel1 sel0 wt15 wt14 wt13 wt12 wt11 wt10 wt9 wt8 wt7 wt6 wt5 wt4 wt3 wt2 wt1 wt0  ck ckb  vpi 0  pi
Xse   0 vdd ck   tpe tne qe qbe  vdd 0  slicer
Xso   0 vdd ckb  tpo tno qo qbo  vdd 0  slicer
Xdv   ck  0  dq  dqb  vdd 0  div2

* The deck starts from zero with uic, as the lane does after its supply
* ramp, and reads 48 periods from 8 ns on.
.tran 0.5p 20.25n 0 1p uic

* ============================================================================
* Edge spread
* ============================================================================
* Each edge's time less its place on the 250 ps grid, less the mean of all,
* is its error. The deck prints the rms and peak to peak of the errors of i's
* rise and fall, ck's rise and fall and ckb's rise, and of ck's high time.
.control
run
let mid     = @vdd[dc]/2
let period  = 250e-12
let count   = 48
let start   = 8e-9
let ckrise  = vector(48)
let ckfall  = vector(48)
let ckbrise = vector(48)
let irise   = vector(48)
let ifall   = vector(48)
let index   = 0
while index < count
  let number = index + 1
  meas tran tx when v(ck)=$&mid rise=$&number td=$&start
  let ckrise[index] = tx - period*index
  meas tran tx when v(ck)=$&mid fall=$&number td=$&start
  let ckfall[index] = tx - period*index
  meas tran tx when v(ckb)=$&mid rise=$&number td=$&start
  let ckbrise[index] = tx - period*index
  meas tran tx when v(i)=$&mid rise=$&number td=$&start
  let irise[index] = tx - period*index
  meas tran tx when v(i)=$&mid fall=$&number td=$&start
  let ifall[index] = tx - period*index
  let index = index + 1
end
let high = ckfall - ckrise
let high = high - period*floor(high/period)
let duty_ps = mean(high)*1e12 - 125
let high = high - mean(high)
let ckrise  = ckrise - mean(ckrise)
let ckfall  = ckfall - mean(ckfall)
let ckbrise = ckbrise - mean(ckbrise)
let irise   = irise - mean(irise)
let ifall   = ifall - mean(ifall)
let i_rise_rms_ps  = sqrt(mean(irise*irise))*1e12
let i_rise_pp_ps   = (vecmax(irise) - vecmin(irise))*1e12
let i_fall_rms_ps  = sqrt(mean(ifall*ifall))*1e12
let i_fall_pp_ps   = (vecmax(ifall) - vecmin(ifall))*1e12
let ck_rise_rms_ps = sqrt(mean(ckrise*ckrise))*1e12
let ck_rise_pp_ps  = (vecmax(ckrise) - vecmin(ckrise))*1e12
let ck_fall_rms_ps = sqrt(mean(ckfall*ckfall))*1e12
let ck_fall_pp_ps  = (vecmax(ckfall) - vecmin(ckfall))*1e12
let ckb_rise_rms_ps = sqrt(mean(ckbrise*ckbrise))*1e12
let ckb_rise_pp_ps  = (vecmax(ckbrise) - vecmin(ckbrise))*1e12
let high_rms_ps    = sqrt(mean(high*high))*1e12
let high_pp_ps     = (vecmax(high) - vecmin(high))*1e12
echo "i_rise_rms_ps = $&i_rise_rms_ps"
echo "i_rise_pp_ps = $&i_rise_pp_ps"
echo "i_fall_rms_ps = $&i_fall_rms_ps"
echo "i_fall_pp_ps = $&i_fall_pp_ps"
echo "ck_rise_rms_ps = $&ck_rise_rms_ps"
echo "ck_rise_pp_ps = $&ck_rise_pp_ps"
echo "ck_fall_rms_ps = $&ck_fall_rms_ps"
echo "ck_fall_pp_ps = $&ck_fall_pp_ps"
echo "ckb_rise_rms_ps = $&ckb_rise_rms_ps"
echo "ckb_rise_pp_ps = $&ckb_rise_pp_ps"
echo "high_rms_ps = $&high_rms_ps"
echo "high_pp_ps = $&high_pp_ps"
echo "duty_ps = $&duty_ps"

* Control ripple over the same periods
meas tran control_max max v(xpi.dc) from=8n to=20n
meas tran control_min min v(xpi.dc) from=8n to=20n
let control_ripple_mv = (control_max - control_min)*1e3
let control_mean_v    = (control_max + control_min)/2
echo "control_ripple_mv = $&control_ripple_mv"
echo "control_mean_v = $&control_mean_v"
.endc
.end
