ser8 block bench
* ----------------------------------------------------------------------------
* ser8.sp   serialiser bench, 48 PRBS bits through the final mux
* ----------------------------------------------------------------------------

.include $ROOT/analog/ser8.sp

* ============================================================================
* Supplies, clock and reset
* ============================================================================
Vdd    vdd    0    {vdd}
Vser   vser   0    {vdd}
Vck    cks    0    PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Rck    cks    cka  100
Xck    cka    ck   vdd 0  clkbuf
Vrst   rsts   0    PWL(0.0p {vdd} 1037.5p {vdd} 1052.5p 0)
Rrst   rsts   rst  200

* ============================================================================
* Words from the logic
* ============================================================================
* Word w changes w ns after the third rising edge of ck after reset, plus 190 ps
* for even w and 425 ps for odd w, near both ends of the window after ck1.
Vd0    ds0    0  PWL(
+ 0.0p 0  1790.0p 0  1805.0p {vdd}  3790.0p {vdd}  3805.0p 0  5025.0p 0  5040.0p {vdd})
Rd0    ds0    d0   200
Vd1    ds1    0  PWL(
+ 0.0p 0  1790.0p 0  1805.0p {vdd}  3025.0p {vdd}  3040.0p 0  3790.0p 0  3805.0p {vdd})
Rd1    ds1    d1   200
Vd2    ds2    0  PWL(
+ 0.0p 0  7025.0p 0  7040.0p {vdd})
Rd2    ds2    d2   200
Vd3    ds3    0  PWL(
+ 0.0p 0  3025.0p 0  3040.0p {vdd}  7025.0p {vdd}  7040.0p 0)
Rd3    ds3    d3   200
Vd4    ds4    0  PWL(
+ 0.0p 0  3025.0p 0  3040.0p {vdd}  5790.0p {vdd}  5805.0p 0  7025.0p 0  7040.0p {vdd})
Rd4    ds4    d4   200
Vd5    ds5    0  PWL(
+ 0.0p 0  1790.0p 0  1805.0p {vdd}  3025.0p {vdd}  3040.0p 0  7025.0p 0  7040.0p {vdd})
Rd5    ds5    d5   200
Vd6    ds6    0  PWL(
+ 0.0p 0  3025.0p 0  3040.0p {vdd}  5025.0p {vdd}  5040.0p 0  5790.0p 0  5805.0p {vdd})
Rd6    ds6    d6   200
Vd7    ds7    0  PWL(
+ 0.0p 0  3025.0p 0  3040.0p {vdd}  5025.0p {vdd}  5040.0p 0)
Rd7    ds7    d7   200

* ============================================================================
* Serialiser, final mux and their loads
* ============================================================================
Xser   d0 d1 d2 d3 d4 d5 d6 d7 ck rst e o ck1  vser 0  ser8
Xmux   e  o  ck  q  vdd 0  mux2
* Predriver as the load, its outputs open
Xpre   q  up  dn  vdd 0  predrv
* Logic clock input on ck1, four latch clocks and a 5 fF route
XL0    vss_d  ck1  l0   vdd 0  latch
XL1    vss_d  ck1  l1   vdd 0  latch
XL2    vss_d  ck1  l2   vdd 0  latch
XL3    vss_d  ck1  l3   vdd 0  latch
Rd     vss_d  0    1k
Croute ck1    0    {5f*cscale}

.param wire=1

* The operating point of the dividers and latches fails to converge at ss
* and 0 C, so the run starts from zero with uic, as a supply ramp would,
* and settles while rst is high.
.tran 1p 8.732n uic

* ============================================================================
* Figures
* ============================================================================
* Bit i of word w leaves the final mux in ck low of the fourth ck period after
* the word's ck1 edge (i even) or in the following ck high (i odd).
.meas tran b0_0    find v(q) at=2562.5p
.meas tran b0_1    find v(q) at=2687.5p
.meas tran b0_2    find v(q) at=2812.5p
.meas tran b0_3    find v(q) at=2937.5p
.meas tran b0_4    find v(q) at=3062.5p
.meas tran b0_5    find v(q) at=3187.5p
.meas tran b0_6    find v(q) at=3312.5p
.meas tran b0_7    find v(q) at=3437.5p
.meas tran b1_0    find v(q) at=3562.5p
.meas tran b1_1    find v(q) at=3687.5p
.meas tran b1_2    find v(q) at=3812.5p
.meas tran b1_3    find v(q) at=3937.5p
.meas tran b1_4    find v(q) at=4062.5p
.meas tran b1_5    find v(q) at=4187.5p
.meas tran b1_6    find v(q) at=4312.5p
.meas tran b1_7    find v(q) at=4437.5p
.meas tran b2_0    find v(q) at=4562.5p
.meas tran b2_1    find v(q) at=4687.5p
.meas tran b2_2    find v(q) at=4812.5p
.meas tran b2_3    find v(q) at=4937.5p
.meas tran b2_4    find v(q) at=5062.5p
.meas tran b2_5    find v(q) at=5187.5p
.meas tran b2_6    find v(q) at=5312.5p
.meas tran b2_7    find v(q) at=5437.5p
.meas tran b3_0    find v(q) at=5562.5p
.meas tran b3_1    find v(q) at=5687.5p
.meas tran b3_2    find v(q) at=5812.5p
.meas tran b3_3    find v(q) at=5937.5p
.meas tran b3_4    find v(q) at=6062.5p
.meas tran b3_5    find v(q) at=6187.5p
.meas tran b3_6    find v(q) at=6312.5p
.meas tran b3_7    find v(q) at=6437.5p
.meas tran b4_0    find v(q) at=6562.5p
.meas tran b4_1    find v(q) at=6687.5p
.meas tran b4_2    find v(q) at=6812.5p
.meas tran b4_3    find v(q) at=6937.5p
.meas tran b4_4    find v(q) at=7062.5p
.meas tran b4_5    find v(q) at=7187.5p
.meas tran b4_6    find v(q) at=7312.5p
.meas tran b4_7    find v(q) at=7437.5p
.meas tran b5_0    find v(q) at=7562.5p
.meas tran b5_1    find v(q) at=7687.5p
.meas tran b5_2    find v(q) at=7812.5p
.meas tran b5_3    find v(q) at=7937.5p
.meas tran b5_4    find v(q) at=8062.5p
.meas tran b5_5    find v(q) at=8187.5p
.meas tran b5_6    find v(q) at=8312.5p
.meas tran b5_7    find v(q) at=8437.5p
.meas tran errors param='(b0_0 > vdd/2 ? 0 : 1) + (b0_1 > vdd/2 ? 0 : 1) + (b0_2 > vdd/2 ? 1 : 0) + (b0_3 > vdd/2 ? 1 : 0) + (b0_4 > vdd/2 ? 1 : 0) + (b0_5 > vdd/2 ? 0 : 1) + (b0_6 > vdd/2 ? 1 : 0) + (b0_7 > vdd/2 ? 1 : 0) + (b1_0 > vdd/2 ? 0 : 1) + (b1_1 > vdd/2 ? 1 : 0) + (b1_2 > vdd/2 ? 1 : 0) + (b1_3 > vdd/2 ? 0 : 1) + (b1_4 > vdd/2 ? 0 : 1) + (b1_5 > vdd/2 ? 1 : 0) + (b1_6 > vdd/2 ? 0 : 1) + (b1_7 > vdd/2 ? 0 : 1) + (b2_0 > vdd/2 ? 1 : 0) + (b2_1 > vdd/2 ? 0 : 1) + (b2_2 > vdd/2 ? 1 : 0) + (b2_3 > vdd/2 ? 0 : 1) + (b2_4 > vdd/2 ? 0 : 1) + (b2_5 > vdd/2 ? 1 : 0) + (b2_6 > vdd/2 ? 0 : 1) + (b2_7 > vdd/2 ? 0 : 1) + (b3_0 > vdd/2 ? 0 : 1) + (b3_1 > vdd/2 ? 0 : 1) + (b3_2 > vdd/2 ? 1 : 0) + (b3_3 > vdd/2 ? 0 : 1) + (b3_4 > vdd/2 ? 0 : 1) + (b3_5 > vdd/2 ? 1 : 0) + (b3_6 > vdd/2 ? 1 : 0) + (b3_7 > vdd/2 ? 1 : 0) + (b4_0 > vdd/2 ? 0 : 1) + (b4_1 > vdd/2 ? 0 : 1) + (b4_2 > vdd/2 ? 1 : 0) + (b4_3 > vdd/2 ? 0 : 1) + (b4_4 > vdd/2 ? 1 : 0) + (b4_5 > vdd/2 ? 1 : 0) + (b4_6 > vdd/2 ? 0 : 1) + (b4_7 > vdd/2 ? 1 : 0) + (b5_0 > vdd/2 ? 0 : 1) + (b5_1 > vdd/2 ? 0 : 1) + (b5_2 > vdd/2 ? 0 : 1) + (b5_3 > vdd/2 ? 1 : 0) + (b5_4 > vdd/2 ? 0 : 1) + (b5_5 > vdd/2 ? 0 : 1) + (b5_6 > vdd/2 ? 0 : 1) + (b5_7 > vdd/2 ? 1 : 0)'
.meas tran bits param='48'

* Word launch against the rising edge of ck1, and ck1 against ck
.meas tran launch_early trig v(ck1) val={vdd/2} rise=1 td=3507.5p targ v(d0) val={vdd/2} cross=1 td=3507.5p
.meas tran launch_early_ps param='launch_early*1e12'
.meas tran launch_late trig v(ck1) val={vdd/2} rise=1 td=2507.5p targ v(d1) val={vdd/2} cross=1 td=2507.5p
.meas tran launch_late_ps param='launch_late*1e12'
.meas tran ck1_delay trig v(ck) val={vdd/2} rise=1 td=2577.5p targ v(ck1) val={vdd/2} rise=1 td=2577.5p
.meas tran ck1_delay_ps param='ck1_delay*1e12'

* e against ck edges, it must change while ck is high
* o against ck edges, it must change while ck is low
.meas tran efall_a trig v(ck) val={vdd/2} rise=1 td=3577.5p targ v(e) val={vdd/2} fall=1 td=3577.5p
.meas tran efall_b trig v(e) val={vdd/2} fall=1 td=3577.5p targ v(ck) val={vdd/2} fall=1 td=3577.5p
.meas tran erise_a trig v(ck) val={vdd/2} rise=1 td=3827.5p targ v(e) val={vdd/2} rise=1 td=3827.5p
.meas tran erise_b trig v(e) val={vdd/2} rise=1 td=3827.5p targ v(ck) val={vdd/2} fall=1 td=3827.5p
.meas tran ofall_a trig v(ck) val={vdd/2} fall=1 td=3952.5p targ v(o) val={vdd/2} fall=1 td=3952.5p
.meas tran ofall_b trig v(o) val={vdd/2} fall=1 td=3952.5p targ v(ck) val={vdd/2} rise=1 td=3952.5p
.meas tran orise_a trig v(ck) val={vdd/2} fall=1 td=3702.5p targ v(o) val={vdd/2} rise=1 td=3702.5p
.meas tran orise_b trig v(o) val={vdd/2} rise=1 td=3702.5p targ v(ck) val={vdd/2} rise=1 td=3702.5p
.meas tran e_margin_ps param='min(min(efall_a, efall_b), min(erise_a, erise_b))*1e12'
.meas tran o_margin_ps param='min(min(ofall_a, ofall_b), min(orise_a, orise_b))*1e12'

* Power of the serialiser with its dividers and ck1 buffer
.meas tran iser avg i(vser) from=2607.5p to=6607.5p
.meas tran power_uw param='-iser*vdd*1e6'
.end
