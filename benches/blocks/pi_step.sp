* ----------------------------------------------------------------------------
* pi_step.sp   duty loop start-up, settled duty and a code step
* ----------------------------------------------------------------------------

.param wire=1

* ============================================================================
* Quadrature sources
* ============================================================================
* Four phases 62.5 ps apart with 15 ps edges, each behind 100 ohm and a clkbuf
* as in the distribution tree.
Vdd   vdd  0  {vdd}
Vpi   vpi  0  {vdd}
Vi    si   0  PULSE(0 {vdd} 0 15p 15p 110p 250p)
Vq    sq   0  PULSE(0 {vdd} 62.5p 15p 15p 110p 250p)
Vib   sib  0  PULSE(0 {vdd} 125p 15p 15p 110p 250p)
Vqb   sqb  0  PULSE(0 {vdd} 187.5p 15p 15p 110p 250p)
Ri    si   ai   100
Rq    sq   aq   100
Rib   sib  aib  100
Rqb   sqb  aqb  100
Xbi   ai   i   vdd 0  clkbuf
Xbq   aq   q   vdd 0  clkbuf
Xbib  aib  ib  vdd 0  clkbuf
Xbqb  aqb  qb  vdd 0  clkbuf

* ============================================================================
* Controls, code 0 then code 16
* ============================================================================
* All 16 weights move together from line a to line b at 11.875 ns, before
* ck's rise in period 47, so the code steps from 0 to 16.
Vsel3 sel3 0 0
Vsel2 sel2 0 {vdd}
Vsel1 sel1 0 0
Vsel0 sel0 0 {vdd}
Vwt   wts  0  PWL(0 {vdd} 11.875n {vdd} 11.89n 0)
Rwt   wts  wt   100

* ============================================================================
* Interpolator and its loads
* ============================================================================
Xpi   i q ib qb sel3 sel2 sel1 sel0 wt wt wt wt wt wt wt wt wt wt wt wt wt wt wt wt  ck ckb  vpi 0  pi
Xse   0 vdd ck   tpe tne qe qbe  vdd 0  slicer
Xso   0 vdd ckb  tpo tno qo qbo  vdd 0  slicer
Xdv   ck  0  dq  dqb  vdd 0  div2

* The deck starts from zero with uic, as the lane does after its supply
* ramp, so the first periods show the loop's start-up.
.tran 0.5p 22n 0 1p uic

* ============================================================================
* Duty error period by period
* ============================================================================
* Period k runs from k times 250 ps. Its duty error is the first fall of ck
* after the period's first rise, less that rise, less 125 ps. A period has
* settled when it and every later one of the same code lie within 0.5 ps of
* the mean of the code's last eight periods. A rise that the code step moves
* past the next period's start is read in both periods.
.control
run
let mid     = @vdd[dc]/2
let period  = 250e-12
let count   = 87
let duty    = vector(87)
let index   = 2
while index < count
  let start = period*index
  meas tran tr when v(ck)=$&mid rise=1 td=$&start
  meas tran tf when v(ck)=$&mid fall=1 td=$&tr
  let duty[index] = (tf - tr)*1e12 - 125
  let index = index + 1
end
let tolerance = 0.5

* Start-up, periods 2 to 46 at code 0
let settled0_ps = mean(duty[39,46])
let startup_periods = 2
let index = 2
while index < 47
  if abs(duty[index] - settled0_ps) > tolerance
    let startup_periods = index + 1
  end
  let index = index + 1
end

* Code step, periods 47 to 86 at code 16, counted from the change
let settled16_ps = mean(duty[79,86])
let step_periods = 0
let step_peak_ps = 0
let index = 47
while index < count
  let deviation = abs(duty[index] - settled16_ps)
  if deviation > tolerance
    let step_periods = index - 46
  end
  if deviation > step_peak_ps
    let step_peak_ps = deviation
  end
  let index = index + 1
end
echo "duty_code0_ps = $&settled0_ps"
echo "duty_code16_ps = $&settled16_ps"
echo "startup_periods = $&startup_periods"
echo "step_periods = $&step_periods"
echo "step_peak_ps = $&step_peak_ps"
let index = 2
while index < count
  let value = duty[index]
  echo "period $&index duty $&value"
  let index = index + 1
end

* Control and replica, settled at code 16
meas tran control_v avg v(xpi.dc) from=20n to=22n
meas tran replica_v avg v(xpi.vr) from=20n to=22n
.endc
.end
