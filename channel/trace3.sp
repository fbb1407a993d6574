* ----------------------------------------------------------------------------
* trace3.sp   three coupled 6 mm package lines, RLGC ladder
* ----------------------------------------------------------------------------

.subckt trace3 n1 n2 n3 f1 f2 f3 vss

* ============================================================================
* Line constants
* ============================================================================
* Values are per millimetre of line. The trace is the project's own model and
* takes neither rscale nor cscale, so it is the same at every corner.

.param length   = 6                  ; mm
.param sections = 8                  ; instances in the ladder below
.param segment  = {length/sections}  ; mm a section
.param twopi    = 6.283185307

* Eight sections of 0.75 mm keep the ladder within 0.1 dB of the distributed
* line up to 10 GHz, and within 0.5 dB and 4 degrees at 20 GHz, where the
* line loses 8 dB. Six sections would be 0.85 dB off at 20 GHz.

* Inductance and capacitance
.param lext     = 0.25n    ; H/mm outside the copper, sqrt(lext/ctot) = 50 ohm
.param ctot     = 0.10p    ; F/mm to ground and neighbours, 5.0 ps/mm lossless

* The specified loss makes R comparable to wL below 10 GHz, so |Zc| of the
* victim is above 50 ohm in band (84 ohm at 4 GHz, 71 ohm at 20 GHz), and the
* internal inductance stretches the group delay to 6.3 ps/mm at 4 GHz.

* Conductor
.param rdc      = 1.0      ; ohm/mm, a 6 um by 3 um copper line

* The four R-L pairs follow rdc*(sqrt(1 + jf/fskin) - 1) within 5 % of the
* internal impedance from 50 MHz to 30 GHz (least-squares fit), so R rises as
* sqrt(f) above the skin corner fskin and the internal inductance falls as
* sqrt(f). fskin is 25.5 MHz, set for 4.0 dB at 4 GHz. Smooth copper of this
* section would turn to sqrt(f) only near 2 GHz, so the lower corner stands
* for the roughness and return-path loss that the specified 4 dB implies.
.param rs1      = 1.113    ; ohm/mm
.param fs1      = 103.6meg ; pair corner
.param rs2      = 3.434
.param fs2      = 767.4meg
.param rs3      = 9.69
.param fs3      = 5.721g
.param rs4      = 62.4
.param fs4      = 66.55g

* Dielectric
.param tand     = 0.01              ; loss tangent of the build-up film
.param cd1      = {2.09*tand*ctot}  ; Debye branch at 2 GHz
.param cd2      = {1.58*tand*ctot}  ; Debye branch at 20 GHz

* The two Debye branches hold G within 22 % of 2*pi*f*ctot*tand from 1 to
* 20 GHz. At 6 mm the dielectric adds less than 0.1 dB at 4 GHz.

* Coupling
.param kl12     = 0.30     ; Lm/lext, adjacent lines
.param kl13     = 0.10     ; Lm/lext, lines 1 and 3
.param kc12     = 0.256    ; Cm/ctot, adjacent lines, set for -25 dB far end
.param kc13     = 0.02     ; Cm/ctot, lines 1 and 3

* Inductive coupling is larger than capacitive, as on a microstrip. At 4 GHz
* the internal inductance of the skin pairs exceeds lext and has no mutual
* term, which dilutes the inductive coupling. The capacitive coupling then
* sets the far-end level, and the far-end pulse takes the polarity of the
* aggressor's edge.

* ============================================================================
* Conductor loss of one section
* ============================================================================

.subckt trace3_skin a b
Rdc a  x0 {segment*rdc}
Rs1 x0 x1 {segment*rs1}
Ls1 x0 x1 {segment*rs1/(twopi*fs1)}
Rs2 x1 x2 {segment*rs2}
Ls2 x1 x2 {segment*rs2/(twopi*fs2)}
Rs3 x2 x3 {segment*rs3}
Ls3 x2 x3 {segment*rs3/(twopi*fs3)}
Rs4 x3 b  {segment*rs4}
Ls4 x3 b  {segment*rs4/(twopi*fs4)}
.ends trace3_skin

* ============================================================================
* Series branch of one section, three lines
* ============================================================================

.subckt trace3_series a1 a2 a3 b1 b2 b3
Lext1  a1    x1    {segment*lext}
Lext2  a2    x2    {segment*lext}
Lext3  a3    x3    {segment*lext}
K12    Lext1 Lext2 {kl12}
K23    Lext2 Lext3 {kl12}
K13    Lext1 Lext3 {kl13}
Xskin1 x1    b1    trace3_skin
Xskin2 x2    b2    trace3_skin
Xskin3 x3    b3    trace3_skin
.ends trace3_series

* ============================================================================
* Shunt branch of one section, three lines
* ============================================================================
* Every line has ctot in all, so the victim, with two neighbours, has the
* smaller capacitance to ground.

.subckt trace3_dielectric a vss weight=1
Cd1 a  y1  {weight*segment*cd1}
Rd1 y1 vss {1/(twopi*2g*weight*segment*cd1)}
Cd2 a  y2  {weight*segment*cd2}
Rd2 y2 vss {1/(twopi*20g*weight*segment*cd2)}
.ends trace3_dielectric

.subckt trace3_shunt a1 a2 a3 vss weight=1
Cg1          a1 vss {weight*segment*ctot*(1-kc12-kc13)}
Cg2          a2 vss {weight*segment*ctot*(1-2*kc12)}
Cg3          a3 vss {weight*segment*ctot*(1-kc12-kc13)}
Cm12         a1 a2  {weight*segment*ctot*kc12}
Cm23         a2 a3  {weight*segment*ctot*kc12}
Cm13         a1 a3  {weight*segment*ctot*kc13}
Xdielectric1 a1 vss trace3_dielectric weight={weight}
Xdielectric2 a2 vss trace3_dielectric weight={weight}
Xdielectric3 a3 vss trace3_dielectric weight={weight}
.ends trace3_shunt

* ============================================================================
* Ladder
* ============================================================================
* Half a shunt branch at each end makes every section a symmetric pi.

Xnear    n1     n2     n3     vss    trace3_shunt weight=0.5
Xseries1 n1     n2     n3     tap1_1 tap1_2 tap1_3 trace3_series
Xshunt1  tap1_1 tap1_2 tap1_3 vss    trace3_shunt
Xseries2 tap1_1 tap1_2 tap1_3 tap2_1 tap2_2 tap2_3 trace3_series
Xshunt2  tap2_1 tap2_2 tap2_3 vss    trace3_shunt
Xseries3 tap2_1 tap2_2 tap2_3 tap3_1 tap3_2 tap3_3 trace3_series
Xshunt3  tap3_1 tap3_2 tap3_3 vss    trace3_shunt
Xseries4 tap3_1 tap3_2 tap3_3 tap4_1 tap4_2 tap4_3 trace3_series
Xshunt4  tap4_1 tap4_2 tap4_3 vss    trace3_shunt
Xseries5 tap4_1 tap4_2 tap4_3 tap5_1 tap5_2 tap5_3 trace3_series
Xshunt5  tap5_1 tap5_2 tap5_3 vss    trace3_shunt
Xseries6 tap5_1 tap5_2 tap5_3 tap6_1 tap6_2 tap6_3 trace3_series
Xshunt6  tap6_1 tap6_2 tap6_3 vss    trace3_shunt
Xseries7 tap6_1 tap6_2 tap6_3 tap7_1 tap7_2 tap7_3 trace3_series
Xshunt7  tap7_1 tap7_2 tap7_3 vss    trace3_shunt
Xseries8 tap7_1 tap7_2 tap7_3 f1     f2     f3     trace3_series
Xfar     f1     f2     f3     vss    trace3_shunt weight=0.5

.ends trace3
