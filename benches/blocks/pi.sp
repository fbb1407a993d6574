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
* Controls, quadrant 0 (i to q), codes 0 to 16 in steps of 4
* ============================================================================
* Code 0 is held for 7 ns, while the duty loop starts, and each later code for
* 3.5 ns. Each group of four weights moves from line a to line b in its turn.
Vsel3 sel3 0 0
Vsel2 sel2 0 {vdd}
Vsel1 sel1 0 0
Vsel0 sel0 0 {vdd}
Vg12  g12s  0  PWL(0 {vdd} 7n {vdd} 7.015n 0)
Vg8   g8s   0  PWL(0 {vdd} 10.5n {vdd} 10.515n 0)
Vg4   g4s   0  PWL(0 {vdd} 14n {vdd} 14.015n 0)
Vg0   g0s   0  PWL(0 {vdd} 17.5n {vdd} 17.515n 0)
Rg12  g12s  g12  100
Rg8   g8s   g8   100
Rg4   g4s   g4   100
Rg0   g0s   g0   100

* ============================================================================
* Interpolator and its loads
* ============================================================================
Xpi   i q ib qb sel3 sel2 sel1 sel0 g12 g12 g12 g12 g8 g8 g8 g8 g4 g4 g4 g4 g0 g0 g0 g0  ck ckb  vpi 0  pi
Xse   0 vdd ck   tpe tne qe qbe  vdd 0  slicer
Xso   0 vdd ckb  tpo tno qo qbo  vdd 0  slicer
Xdv   ck  0  dq  dqb  vdd 0  div2

* Latches of rxbit, two on ck and three on ckb
Xre   qe   ckb  ye   vdd 0  latch
Xrc1  0    ck   rc1  vdd 0  latch
Xrc2  rc1  ckb  rc2  vdd 0  latch
Xrc3  rc2  ck   rc3  vdd 0  latch
Xrc4  rc3  ckb  rc4  vdd 0  latch

* The deck starts from zero with uic, as the lane does after its supply
* ramp, and reads each code in the last two periods of its hold.
.tran 0.5p 21n 0 1p uic

* ============================================================================
* Codes 0, 4, 8, 12 and 16
* ============================================================================
* Code 16 of quadrant 0 puts every unit on q, which is code 16 itself.
.control
run
let mid = @vdd[dc]/2
set mid = "$&mid"
meas tran rise0 when v(ck)=$mid rise=1 td=6.5n
meas tran fall0 when v(ck)=$mid fall=1 td=6.5n
meas tran riseb0 when v(ckb)=$mid rise=1 td=6.5n
meas tran current0 avg i(vpi) from=6.5n to=7n
let delay0_ps = ((rise0 - 7.5e-12) - 250e-12*floor((rise0 - 7.5e-12)/250e-12)) * 1e12
let duty0_ps = ((fall0 - rise0) - 250e-12*floor((fall0 - rise0)/250e-12)) * 1e12 - 125
let skew0_ps = ((riseb0 - rise0) - 250e-12*floor((riseb0 - rise0)/250e-12)) * 1e12 - 125
echo "delay0_ps = $&delay0_ps"
echo "duty0_ps = $&duty0_ps"
echo "skew0_ps = $&skew0_ps"
* Code 4
meas tran rise4 when v(ck)=$mid rise=1 td=10n
meas tran fall4 when v(ck)=$mid fall=1 td=10n
meas tran riseb4 when v(ckb)=$mid rise=1 td=10n
meas tran current4 avg i(vpi) from=10n to=10.5n
let delay4_ps = ((rise4 - 7.5e-12) - 250e-12*floor((rise4 - 7.5e-12)/250e-12)) * 1e12
let duty4_ps = ((fall4 - rise4) - 250e-12*floor((fall4 - rise4)/250e-12)) * 1e12 - 125
let skew4_ps = ((riseb4 - rise4) - 250e-12*floor((riseb4 - rise4)/250e-12)) * 1e12 - 125
echo "delay4_ps = $&delay4_ps"
echo "duty4_ps = $&duty4_ps"
echo "skew4_ps = $&skew4_ps"
* Code 8
meas tran rise8 when v(ck)=$mid rise=1 td=13.5n
meas tran fall8 when v(ck)=$mid fall=1 td=13.5n
meas tran riseb8 when v(ckb)=$mid rise=1 td=13.5n
meas tran current8 avg i(vpi) from=13.5n to=14n
let delay8_ps = ((rise8 - 7.5e-12) - 250e-12*floor((rise8 - 7.5e-12)/250e-12)) * 1e12
let duty8_ps = ((fall8 - rise8) - 250e-12*floor((fall8 - rise8)/250e-12)) * 1e12 - 125
let skew8_ps = ((riseb8 - rise8) - 250e-12*floor((riseb8 - rise8)/250e-12)) * 1e12 - 125
echo "delay8_ps = $&delay8_ps"
echo "duty8_ps = $&duty8_ps"
echo "skew8_ps = $&skew8_ps"
* Code 12
meas tran rise12 when v(ck)=$mid rise=1 td=17n
meas tran fall12 when v(ck)=$mid fall=1 td=17n
meas tran riseb12 when v(ckb)=$mid rise=1 td=17n
meas tran current12 avg i(vpi) from=17n to=17.5n
let delay12_ps = ((rise12 - 7.5e-12) - 250e-12*floor((rise12 - 7.5e-12)/250e-12)) * 1e12
let duty12_ps = ((fall12 - rise12) - 250e-12*floor((fall12 - rise12)/250e-12)) * 1e12 - 125
let skew12_ps = ((riseb12 - rise12) - 250e-12*floor((riseb12 - rise12)/250e-12)) * 1e12 - 125
echo "delay12_ps = $&delay12_ps"
echo "duty12_ps = $&duty12_ps"
echo "skew12_ps = $&skew12_ps"
* Code 16
meas tran rise16 when v(ck)=$mid rise=1 td=20.5n
meas tran fall16 when v(ck)=$mid fall=1 td=20.5n
meas tran riseb16 when v(ckb)=$mid rise=1 td=20.5n
meas tran current16 avg i(vpi) from=20.5n to=21n
let delay16_ps = ((rise16 - 7.5e-12) - 250e-12*floor((rise16 - 7.5e-12)/250e-12)) * 1e12
let duty16_ps = ((fall16 - rise16) - 250e-12*floor((fall16 - rise16)/250e-12)) * 1e12 - 125
let skew16_ps = ((riseb16 - rise16) - 250e-12*floor((riseb16 - rise16)/250e-12)) * 1e12 - 125
echo "delay16_ps = $&delay16_ps"
echo "duty16_ps = $&duty16_ps"
echo "skew16_ps = $&skew16_ps"
let power_uw = -current16 * @vdd[dc] * 1e6
echo "power_uw = $&power_uw"
* Steps of 4 codes, ideally 15.625 ps each
let step0_ps = delay4_ps - delay0_ps
echo "step0_ps = $&step0_ps"
let step4_ps = delay8_ps - delay4_ps
echo "step4_ps = $&step4_ps"
let step8_ps = delay12_ps - delay8_ps
echo "step8_ps = $&step8_ps"
let step12_ps = delay16_ps - delay12_ps
echo "step12_ps = $&step12_ps"
.endc
.end
