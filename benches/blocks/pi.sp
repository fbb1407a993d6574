* ----------------------------------------------------------------------------
* pi.sp   interpolator steps across one quadrant, duty and skew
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
* Controls, quadrant 0 (i to q)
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

* Latches of rxbit, two on ck and three on ckb
Xre   qe   ckb  ye   vdd 0  latch
Xrc1  0    ck   rc1  vdd 0  latch
Xrc2  rc1  ckb  rc2  vdd 0  latch
Xrc3  rc2  ck   rc3  vdd 0  latch
Xrc4  rc3  ckb  rc4  vdd 0  latch

* The duty loop settles over some 16 periods from its operating point, so
* each code's edges are read after 4.75 ns.
.tran 0.5p 5.3n 0 1p

* ============================================================================
* Codes 0, 4, 8, 12 and 16
* ============================================================================
* Code 16 of quadrant 0 puts every unit on q, which is code 16 itself.
.control
run
let mid = @vdd[dc]/2
set mid = "$&mid"
meas tran rise0 when v(ck)=$mid rise=1 td=4.75n
meas tran fall0 when v(ck)=$mid fall=1 td=4.75n
meas tran riseb0 when v(ckb)=$mid rise=1 td=4.75n
meas tran current0 avg i(vpi) from=4.75n to=5.25n
let delay0_ps = ((rise0 - 7.5e-12) - 250e-12*floor((rise0 - 7.5e-12)/250e-12)) * 1e12
let duty0_ps = ((fall0 - rise0) - 250e-12*floor((fall0 - rise0)/250e-12)) * 1e12 - 125
let skew0_ps = ((riseb0 - rise0) - 250e-12*floor((riseb0 - rise0)/250e-12)) * 1e12 - 125
echo "delay0_ps = $&delay0_ps"
echo "duty0_ps = $&duty0_ps"
echo "skew0_ps = $&skew0_ps"
set delay0 = "$&delay0_ps"
* Code 4
alter vwt12 dc = 0
alter vwt13 dc = 0
alter vwt14 dc = 0
alter vwt15 dc = 0
run
meas tran rise4 when v(ck)=$mid rise=1 td=4.75n
meas tran fall4 when v(ck)=$mid fall=1 td=4.75n
meas tran riseb4 when v(ckb)=$mid rise=1 td=4.75n
meas tran current4 avg i(vpi) from=4.75n to=5.25n
let delay4_ps = ((rise4 - 7.5e-12) - 250e-12*floor((rise4 - 7.5e-12)/250e-12)) * 1e12
let duty4_ps = ((fall4 - rise4) - 250e-12*floor((fall4 - rise4)/250e-12)) * 1e12 - 125
let skew4_ps = ((riseb4 - rise4) - 250e-12*floor((riseb4 - rise4)/250e-12)) * 1e12 - 125
echo "delay4_ps = $&delay4_ps"
echo "duty4_ps = $&duty4_ps"
echo "skew4_ps = $&skew4_ps"
set delay4 = "$&delay4_ps"
* Code 8
alter vwt8 dc = 0
alter vwt9 dc = 0
alter vwt10 dc = 0
alter vwt11 dc = 0
run
meas tran rise8 when v(ck)=$mid rise=1 td=4.75n
meas tran fall8 when v(ck)=$mid fall=1 td=4.75n
meas tran riseb8 when v(ckb)=$mid rise=1 td=4.75n
meas tran current8 avg i(vpi) from=4.75n to=5.25n
let delay8_ps = ((rise8 - 7.5e-12) - 250e-12*floor((rise8 - 7.5e-12)/250e-12)) * 1e12
let duty8_ps = ((fall8 - rise8) - 250e-12*floor((fall8 - rise8)/250e-12)) * 1e12 - 125
let skew8_ps = ((riseb8 - rise8) - 250e-12*floor((riseb8 - rise8)/250e-12)) * 1e12 - 125
echo "delay8_ps = $&delay8_ps"
echo "duty8_ps = $&duty8_ps"
echo "skew8_ps = $&skew8_ps"
set delay8 = "$&delay8_ps"
* Code 12
alter vwt4 dc = 0
alter vwt5 dc = 0
alter vwt6 dc = 0
alter vwt7 dc = 0
run
meas tran rise12 when v(ck)=$mid rise=1 td=4.75n
meas tran fall12 when v(ck)=$mid fall=1 td=4.75n
meas tran riseb12 when v(ckb)=$mid rise=1 td=4.75n
meas tran current12 avg i(vpi) from=4.75n to=5.25n
let delay12_ps = ((rise12 - 7.5e-12) - 250e-12*floor((rise12 - 7.5e-12)/250e-12)) * 1e12
let duty12_ps = ((fall12 - rise12) - 250e-12*floor((fall12 - rise12)/250e-12)) * 1e12 - 125
let skew12_ps = ((riseb12 - rise12) - 250e-12*floor((riseb12 - rise12)/250e-12)) * 1e12 - 125
echo "delay12_ps = $&delay12_ps"
echo "duty12_ps = $&duty12_ps"
echo "skew12_ps = $&skew12_ps"
set delay12 = "$&delay12_ps"
* Code 16
alter vwt0 dc = 0
alter vwt1 dc = 0
alter vwt2 dc = 0
alter vwt3 dc = 0
run
meas tran rise16 when v(ck)=$mid rise=1 td=4.75n
meas tran fall16 when v(ck)=$mid fall=1 td=4.75n
meas tran riseb16 when v(ckb)=$mid rise=1 td=4.75n
meas tran current16 avg i(vpi) from=4.75n to=5.25n
let delay16_ps = ((rise16 - 7.5e-12) - 250e-12*floor((rise16 - 7.5e-12)/250e-12)) * 1e12
let duty16_ps = ((fall16 - rise16) - 250e-12*floor((fall16 - rise16)/250e-12)) * 1e12 - 125
let skew16_ps = ((riseb16 - rise16) - 250e-12*floor((riseb16 - rise16)/250e-12)) * 1e12 - 125
echo "delay16_ps = $&delay16_ps"
echo "duty16_ps = $&duty16_ps"
echo "skew16_ps = $&skew16_ps"
set delay16 = "$&delay16_ps"
let power_uw = -current16 * @vdd[dc] * 1e6
echo "power_uw = $&power_uw"
* Steps of 4 codes, ideally 15.625 ps each
let step0_ps = $delay4 - $delay0
echo "step0_ps = $&step0_ps"
let step4_ps = $delay8 - $delay4
echo "step4_ps = $&step4_ps"
let step8_ps = $delay12 - $delay8
echo "step8_ps = $&step8_ps"
let step12_ps = $delay16 - $delay12
echo "step12_ps = $&step12_ps"
.endc
.end
