div2 block bench
* ----------------------------------------------------------------------------
* div2.sp   divider bench, delays, reset and power at 4 GHz
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies, clock and reset
* ============================================================================
Vdd    vdd    0    {vdd}
Vdut   vdut   0    {vdd}
Vck    cks    0    PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Rck    cks    cka  100
Xck    cka    ck   vdd 0  clkbuf
* Reset is released before the fourth rising edge, raised again for the twelfth
* and thirteenth, each change in the middle of ck low.
Vrst   rsts   0    PWL(0.0p {vdd} 787.5p {vdd} 802.5p 0 2787.5p 0 2802.5p {vdd} 3287.5p {vdd} 3302.5p 0)
Rrst   rsts   rst  200

* ============================================================================
* Divider under test and its loads
* ============================================================================
* q clocks a second divider and qb two latches, as in a demux chain
X1     ck  rst q  qb  vdut 0  div2
X2     q   rst q4 q4b vdd  0  div2
XL1    vss_d qb l1  vdd 0  latch
XL2    vss_d qb l2  vdd 0  latch
Rd     vss_d 0  1k

.param wire=1
.tran 0.5p 5.100n

* ============================================================================
* Figures
* ============================================================================
* State after each rising edge, from the reset sequence
.meas tran q1   find v(q) at=477.5p
.meas tran q2   find v(q) at=727.5p
.meas tran q3   find v(q) at=977.5p
.meas tran q4   find v(q) at=1227.5p
.meas tran q5   find v(q) at=1477.5p
.meas tran q6   find v(q) at=1727.5p
.meas tran q7   find v(q) at=1977.5p
.meas tran q8   find v(q) at=2227.5p
.meas tran q9   find v(q) at=2477.5p
.meas tran q10  find v(q) at=2727.5p
.meas tran q11  find v(q) at=2977.5p
.meas tran q12  find v(q) at=3227.5p
.meas tran q13  find v(q) at=3477.5p
.meas tran q14  find v(q) at=3727.5p
.meas tran q15  find v(q) at=3977.5p
.meas tran q16  find v(q) at=4227.5p
.meas tran q17  find v(q) at=4477.5p
.meas tran q18  find v(q) at=4727.5p
.meas tran q19  find v(q) at=4977.5p
.meas tran errors param='(q1 > vdd/2 ? 1 : 0) + (q2 > vdd/2 ? 1 : 0) + (q3 > vdd/2 ? 0 : 1) + (q4 > vdd/2 ? 1 : 0) + (q5 > vdd/2 ? 0 : 1) + (q6 > vdd/2 ? 1 : 0) + (q7 > vdd/2 ? 0 : 1) + (q8 > vdd/2 ? 1 : 0) + (q9 > vdd/2 ? 0 : 1) + (q10 > vdd/2 ? 1 : 0) + (q11 > vdd/2 ? 1 : 0) + (q12 > vdd/2 ? 1 : 0) + (q13 > vdd/2 ? 0 : 1) + (q14 > vdd/2 ? 1 : 0) + (q15 > vdd/2 ? 0 : 1) + (q16 > vdd/2 ? 1 : 0) + (q17 > vdd/2 ? 0 : 1) + (q18 > vdd/2 ? 1 : 0) + (q19 > vdd/2 ? 0 : 1)'
.meas tran checks param='19'

* ck to q and the skew of qb against q, after the first toggles
.meas tran ckq_rise  trig v(ck) val={vdd/2} rise=1 td=1.15n targ v(q)  val={vdd/2} rise=1 td=1.15n
.meas tran ckq_fall  trig v(ck) val={vdd/2} rise=1 td=1.40n targ v(q)  val={vdd/2} fall=1 td=1.40n
.meas tran ckqb_fall trig v(ck) val={vdd/2} rise=1 td=1.15n targ v(qb) val={vdd/2} fall=1 td=1.15n
.meas tran ckqb_rise trig v(ck) val={vdd/2} rise=1 td=1.40n targ v(qb) val={vdd/2} rise=1 td=1.40n
.meas tran high_q    trig v(q)  val={vdd/2} rise=1 td=1.15n targ v(q)  val={vdd/2} fall=1 td=1.15n
.meas tran ckq_rise_ps    param='ckq_rise*1e12'
.meas tran ckq_fall_ps    param='ckq_fall*1e12'
.meas tran skew_ps        param='max(abs(ckqb_fall-ckq_rise), abs(ckqb_rise-ckq_fall))*1e12'
.meas tran duty_error_ps  param='(high_q-250p)*1e12'

* Power of the divider under test, 4 GHz clock, outputs toggling
.meas tran idut avg i(vdut) from=1.0n to=2.5n
.meas tran power_uw param='-idut*vdd*1e6'
.end
