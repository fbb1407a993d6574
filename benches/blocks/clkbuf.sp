clkbuf block bench
* ----------------------------------------------------------------------------
* clkbuf.sp   clock buffer bench, delay, edges and power at 4 GHz
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and clock source
* ============================================================================
Vdd    vdd    0    {vdd}
Vdut   vdut   0    {vdd}
Vck    cks    0    PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Rck    cks    a    100

* ============================================================================
* Buffer under test and its load
* ============================================================================
X1     a  y  vdut 0  clkbuf

* Load of 16 latch clock inputs and a 15 fF route to them
XL1    vss_d  y  l1   vdd 0  latch
XL2    vss_d  y  l2   vdd 0  latch
XL3    vss_d  y  l3   vdd 0  latch
XL4    vss_d  y  l4   vdd 0  latch
XL5    vss_d  y  l5   vdd 0  latch
XL6    vss_d  y  l6   vdd 0  latch
XL7    vss_d  y  l7   vdd 0  latch
XL8    vss_d  y  l8   vdd 0  latch
XL9    vss_d  y  l9   vdd 0  latch
XL10   vss_d  y  l10  vdd 0  latch
XL11   vss_d  y  l11  vdd 0  latch
XL12   vss_d  y  l12  vdd 0  latch
XL13   vss_d  y  l13  vdd 0  latch
XL14   vss_d  y  l14  vdd 0  latch
XL15   vss_d  y  l15  vdd 0  latch
XL16   vss_d  y  l16  vdd 0  latch
Rd     vss_d  0    1k
Croute y      0    {15f*cscale}

.param wire=1
.tran 0.5p 1.6n

* ============================================================================
* Figures, taken after start-up at the fourth edge
* ============================================================================
.meas tran delay_rise     trig v(a) val={vdd/2} rise=4 targ v(y) val={vdd/2} rise=4
.meas tran delay_fall     trig v(a) val={vdd/2} fall=4 targ v(y) val={vdd/2} fall=4
.meas tran rise           trig v(y) val={0.1*vdd} rise=4 targ v(y) val={0.9*vdd} rise=4
.meas tran fall           trig v(y) val={0.9*vdd} fall=4 targ v(y) val={0.1*vdd} fall=4
.meas tran high_in        trig v(a) val={vdd/2} rise=4 targ v(a) val={vdd/2} fall=4
.meas tran high_out       trig v(y) val={vdd/2} rise=4 targ v(y) val={vdd/2} fall=4
.meas tran idut           avg  i(vdut) from=600p to=1600p
.meas tran delay_rise_ps  param='delay_rise*1e12'
.meas tran delay_fall_ps  param='delay_fall*1e12'
.meas tran rise_ps        param='rise*1e12'
.meas tran fall_ps        param='fall*1e12'
.meas tran duty_error_ps  param='(high_out-high_in)*1e12'
.meas tran power_uw       param='-idut*vdd*1e6'
.end
