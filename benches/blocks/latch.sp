latch block bench
* ----------------------------------------------------------------------------
* latch.sp   latch bench, delays, setup and power at 4 GHz
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and clock
* ============================================================================
Vdd    vdd    0    {vdd}
Vdut   vdut   0    {vdd}
Vck    cks    0    PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Rck    cks    cka  100
Xck    cka    ck   vdd 0  clkbuf

* ============================================================================
* Clock to q, data changes while ck is low
* ============================================================================
Vd1    d1s    0    PWL(0.0p 0 535.0p {0} 550.0p {vdd} 1035.0p {vdd} 1050.0p {0} 1285.0p {0} 1300.0p {vdd} 1535.0p {vdd} 1550.0p {0} 2035.0p {0} 2050.0p {vdd} 2535.0p {vdd} 2550.0p {0})
Rd1    d1s    d1   200
X1     d1  ck  q1  vdut 0  latch
XL1    q1  ck  l1  vdd  0  latch

* ============================================================================
* Data to q, data changes while ck is high
* ============================================================================
Vd2    d2s    0    PWL(0.0p 0 415.0p {0} 430.0p {vdd} 915.0p {vdd} 930.0p {0} 1165.0p {0} 1180.0p {vdd} 1415.0p {vdd} 1430.0p {0} 1915.0p {0} 1930.0p {vdd} 2415.0p {vdd} 2430.0p {0})
Rd2    d2s    d2   200
X2     d2  ck  q2  vdd  0  latch
XL2    q2  ck  l2  vdd  0  latch

* ============================================================================
* Setup sweep
* ============================================================================
* Latch k sees d rise before the fall at 1.25 ns and fall before the fall at
* 1.5 ns, each by its own offset from the clock source in steps of 3 ps.
Vs0    ss0   0    PWL(0.0p 0 1249.0p 0 1264.0p {vdd} 1499.0p {vdd} 1514.0p 0)
Rs0    ss0   s0   200
XS0    s0   ck  qs0   vdd 0  latch
Vs1    ss1   0    PWL(0.0p 0 1246.0p 0 1261.0p {vdd} 1496.0p {vdd} 1511.0p 0)
Rs1    ss1   s1   200
XS1    s1   ck  qs1   vdd 0  latch
Vs2    ss2   0    PWL(0.0p 0 1243.0p 0 1258.0p {vdd} 1493.0p {vdd} 1508.0p 0)
Rs2    ss2   s2   200
XS2    s2   ck  qs2   vdd 0  latch
Vs3    ss3   0    PWL(0.0p 0 1240.0p 0 1255.0p {vdd} 1490.0p {vdd} 1505.0p 0)
Rs3    ss3   s3   200
XS3    s3   ck  qs3   vdd 0  latch
Vs4    ss4   0    PWL(0.0p 0 1237.0p 0 1252.0p {vdd} 1487.0p {vdd} 1502.0p 0)
Rs4    ss4   s4   200
XS4    s4   ck  qs4   vdd 0  latch
Vs5    ss5   0    PWL(0.0p 0 1234.0p 0 1249.0p {vdd} 1484.0p {vdd} 1499.0p 0)
Rs5    ss5   s5   200
XS5    s5   ck  qs5   vdd 0  latch
Vs6    ss6   0    PWL(0.0p 0 1231.0p 0 1246.0p {vdd} 1481.0p {vdd} 1496.0p 0)
Rs6    ss6   s6   200
XS6    s6   ck  qs6   vdd 0  latch
Vs7    ss7   0    PWL(0.0p 0 1228.0p 0 1243.0p {vdd} 1478.0p {vdd} 1493.0p 0)
Rs7    ss7   s7   200
XS7    s7   ck  qs7   vdd 0  latch
Vs8    ss8   0    PWL(0.0p 0 1225.0p 0 1240.0p {vdd} 1475.0p {vdd} 1490.0p 0)
Rs8    ss8   s8   200
XS8    s8   ck  qs8   vdd 0  latch
Vs9    ss9   0    PWL(0.0p 0 1222.0p 0 1237.0p {vdd} 1472.0p {vdd} 1487.0p 0)
Rs9    ss9   s9   200
XS9    s9   ck  qs9   vdd 0  latch
Vs10   ss10  0    PWL(0.0p 0 1219.0p 0 1234.0p {vdd} 1469.0p {vdd} 1484.0p 0)
Rs10   ss10  s10  200
XS10   s10  ck  qs10  vdd 0  latch
Vs11   ss11  0    PWL(0.0p 0 1216.0p 0 1231.0p {vdd} 1466.0p {vdd} 1481.0p 0)
Rs11   ss11  s11  200
XS11   s11  ck  qs11  vdd 0  latch
Vs12   ss12  0    PWL(0.0p 0 1213.0p 0 1228.0p {vdd} 1463.0p {vdd} 1478.0p 0)
Rs12   ss12  s12  200
XS12   s12  ck  qs12  vdd 0  latch
Vs13   ss13  0    PWL(0.0p 0 1210.0p 0 1225.0p {vdd} 1460.0p {vdd} 1475.0p 0)
Rs13   ss13  s13  200
XS13   s13  ck  qs13  vdd 0  latch
Vs14   ss14  0    PWL(0.0p 0 1207.0p 0 1222.0p {vdd} 1457.0p {vdd} 1472.0p 0)
Rs14   ss14  s14  200
XS14   s14  ck  qs14  vdd 0  latch
Vs15   ss15  0    PWL(0.0p 0 1204.0p 0 1219.0p {vdd} 1454.0p {vdd} 1469.0p 0)
Rs15   ss15  s15  200
XS15   s15  ck  qs15  vdd 0  latch
Vs16   ss16  0    PWL(0.0p 0 1201.0p 0 1216.0p {vdd} 1451.0p {vdd} 1466.0p 0)
Rs16   ss16  s16  200
XS16   s16  ck  qs16  vdd 0  latch
Vs17   ss17  0    PWL(0.0p 0 1198.0p 0 1213.0p {vdd} 1448.0p {vdd} 1463.0p 0)
Rs17   ss17  s17  200
XS17   s17  ck  qs17  vdd 0  latch
Vs18   ss18  0    PWL(0.0p 0 1195.0p 0 1210.0p {vdd} 1445.0p {vdd} 1460.0p 0)
Rs18   ss18  s18  200
XS18   s18  ck  qs18  vdd 0  latch

.param wire=1
.tran 0.5p 2.8n

* ============================================================================
* Figures
* ============================================================================
* ck to q and data to q, each on a rising and a falling bit after start-up
.meas tran ckq_rise   trig v(ck) val={vdd/2} rise=6 targ v(q1) val={vdd/2} rise=2
.meas tran ckq_fall   trig v(ck) val={vdd/2} rise=5 targ v(q1) val={vdd/2} fall=1 td=1.1n
.meas tran dq_rise    trig v(d2) val={vdd/2} rise=2 targ v(q2) val={vdd/2} rise=2
.meas tran dq_fall    trig v(d2) val={vdd/2} fall=1 targ v(q2) val={vdd/2} fall=1 td=0.9n
.meas tran ckq_rise_ps  param='ckq_rise*1e12'
.meas tran ckq_fall_ps  param='ckq_fall*1e12'
.meas tran dq_rise_ps   param='dq_rise*1e12'
.meas tran dq_fall_ps   param='dq_fall*1e12'

* Setup, data crossing to ck falling crossing of the latest captured edge
.meas tran tfall_a    when v(ck)={vdd/2} fall=5
.meas tran tfall_b    when v(ck)={vdd/2} fall=6
.meas tran tr0       when v(s0)={vdd/2} rise=1
.meas tran tf0       when v(s0)={vdd/2} fall=1
.meas tran hr0       find v(qs0) at=1.32n
.meas tran hf0       find v(qs0) at=1.57n
.meas tran tr1       when v(s1)={vdd/2} rise=1
.meas tran tf1       when v(s1)={vdd/2} fall=1
.meas tran hr1       find v(qs1) at=1.32n
.meas tran hf1       find v(qs1) at=1.57n
.meas tran tr2       when v(s2)={vdd/2} rise=1
.meas tran tf2       when v(s2)={vdd/2} fall=1
.meas tran hr2       find v(qs2) at=1.32n
.meas tran hf2       find v(qs2) at=1.57n
.meas tran tr3       when v(s3)={vdd/2} rise=1
.meas tran tf3       when v(s3)={vdd/2} fall=1
.meas tran hr3       find v(qs3) at=1.32n
.meas tran hf3       find v(qs3) at=1.57n
.meas tran tr4       when v(s4)={vdd/2} rise=1
.meas tran tf4       when v(s4)={vdd/2} fall=1
.meas tran hr4       find v(qs4) at=1.32n
.meas tran hf4       find v(qs4) at=1.57n
.meas tran tr5       when v(s5)={vdd/2} rise=1
.meas tran tf5       when v(s5)={vdd/2} fall=1
.meas tran hr5       find v(qs5) at=1.32n
.meas tran hf5       find v(qs5) at=1.57n
.meas tran tr6       when v(s6)={vdd/2} rise=1
.meas tran tf6       when v(s6)={vdd/2} fall=1
.meas tran hr6       find v(qs6) at=1.32n
.meas tran hf6       find v(qs6) at=1.57n
.meas tran tr7       when v(s7)={vdd/2} rise=1
.meas tran tf7       when v(s7)={vdd/2} fall=1
.meas tran hr7       find v(qs7) at=1.32n
.meas tran hf7       find v(qs7) at=1.57n
.meas tran tr8       when v(s8)={vdd/2} rise=1
.meas tran tf8       when v(s8)={vdd/2} fall=1
.meas tran hr8       find v(qs8) at=1.32n
.meas tran hf8       find v(qs8) at=1.57n
.meas tran tr9       when v(s9)={vdd/2} rise=1
.meas tran tf9       when v(s9)={vdd/2} fall=1
.meas tran hr9       find v(qs9) at=1.32n
.meas tran hf9       find v(qs9) at=1.57n
.meas tran tr10      when v(s10)={vdd/2} rise=1
.meas tran tf10      when v(s10)={vdd/2} fall=1
.meas tran hr10      find v(qs10) at=1.32n
.meas tran hf10      find v(qs10) at=1.57n
.meas tran tr11      when v(s11)={vdd/2} rise=1
.meas tran tf11      when v(s11)={vdd/2} fall=1
.meas tran hr11      find v(qs11) at=1.32n
.meas tran hf11      find v(qs11) at=1.57n
.meas tran tr12      when v(s12)={vdd/2} rise=1
.meas tran tf12      when v(s12)={vdd/2} fall=1
.meas tran hr12      find v(qs12) at=1.32n
.meas tran hf12      find v(qs12) at=1.57n
.meas tran tr13      when v(s13)={vdd/2} rise=1
.meas tran tf13      when v(s13)={vdd/2} fall=1
.meas tran hr13      find v(qs13) at=1.32n
.meas tran hf13      find v(qs13) at=1.57n
.meas tran tr14      when v(s14)={vdd/2} rise=1
.meas tran tf14      when v(s14)={vdd/2} fall=1
.meas tran hr14      find v(qs14) at=1.32n
.meas tran hf14      find v(qs14) at=1.57n
.meas tran tr15      when v(s15)={vdd/2} rise=1
.meas tran tf15      when v(s15)={vdd/2} fall=1
.meas tran hr15      find v(qs15) at=1.32n
.meas tran hf15      find v(qs15) at=1.57n
.meas tran tr16      when v(s16)={vdd/2} rise=1
.meas tran tf16      when v(s16)={vdd/2} fall=1
.meas tran hr16      find v(qs16) at=1.32n
.meas tran hf16      find v(qs16) at=1.57n
.meas tran tr17      when v(s17)={vdd/2} rise=1
.meas tran tf17      when v(s17)={vdd/2} fall=1
.meas tran hr17      find v(qs17) at=1.32n
.meas tran hf17      find v(qs17) at=1.57n
.meas tran tr18      when v(s18)={vdd/2} rise=1
.meas tran tf18      when v(s18)={vdd/2} fall=1
.meas tran hr18      find v(qs18) at=1.32n
.meas tran hf18      find v(qs18) at=1.57n
.meas tran ur0       param='hr0 > vdd/2 ? (tfall_a-tr0)*1e12 : 1000'
.meas tran uf0       param='hf0 < vdd/2 ? (tfall_b-tf0)*1e12 : 1000'
.meas tran ur1       param='hr1 > vdd/2 ? (tfall_a-tr1)*1e12 : 1000'
.meas tran uf1       param='hf1 < vdd/2 ? (tfall_b-tf1)*1e12 : 1000'
.meas tran ur2       param='hr2 > vdd/2 ? (tfall_a-tr2)*1e12 : 1000'
.meas tran uf2       param='hf2 < vdd/2 ? (tfall_b-tf2)*1e12 : 1000'
.meas tran ur3       param='hr3 > vdd/2 ? (tfall_a-tr3)*1e12 : 1000'
.meas tran uf3       param='hf3 < vdd/2 ? (tfall_b-tf3)*1e12 : 1000'
.meas tran ur4       param='hr4 > vdd/2 ? (tfall_a-tr4)*1e12 : 1000'
.meas tran uf4       param='hf4 < vdd/2 ? (tfall_b-tf4)*1e12 : 1000'
.meas tran ur5       param='hr5 > vdd/2 ? (tfall_a-tr5)*1e12 : 1000'
.meas tran uf5       param='hf5 < vdd/2 ? (tfall_b-tf5)*1e12 : 1000'
.meas tran ur6       param='hr6 > vdd/2 ? (tfall_a-tr6)*1e12 : 1000'
.meas tran uf6       param='hf6 < vdd/2 ? (tfall_b-tf6)*1e12 : 1000'
.meas tran ur7       param='hr7 > vdd/2 ? (tfall_a-tr7)*1e12 : 1000'
.meas tran uf7       param='hf7 < vdd/2 ? (tfall_b-tf7)*1e12 : 1000'
.meas tran ur8       param='hr8 > vdd/2 ? (tfall_a-tr8)*1e12 : 1000'
.meas tran uf8       param='hf8 < vdd/2 ? (tfall_b-tf8)*1e12 : 1000'
.meas tran ur9       param='hr9 > vdd/2 ? (tfall_a-tr9)*1e12 : 1000'
.meas tran uf9       param='hf9 < vdd/2 ? (tfall_b-tf9)*1e12 : 1000'
.meas tran ur10      param='hr10 > vdd/2 ? (tfall_a-tr10)*1e12 : 1000'
.meas tran uf10      param='hf10 < vdd/2 ? (tfall_b-tf10)*1e12 : 1000'
.meas tran ur11      param='hr11 > vdd/2 ? (tfall_a-tr11)*1e12 : 1000'
.meas tran uf11      param='hf11 < vdd/2 ? (tfall_b-tf11)*1e12 : 1000'
.meas tran ur12      param='hr12 > vdd/2 ? (tfall_a-tr12)*1e12 : 1000'
.meas tran uf12      param='hf12 < vdd/2 ? (tfall_b-tf12)*1e12 : 1000'
.meas tran ur13      param='hr13 > vdd/2 ? (tfall_a-tr13)*1e12 : 1000'
.meas tran uf13      param='hf13 < vdd/2 ? (tfall_b-tf13)*1e12 : 1000'
.meas tran ur14      param='hr14 > vdd/2 ? (tfall_a-tr14)*1e12 : 1000'
.meas tran uf14      param='hf14 < vdd/2 ? (tfall_b-tf14)*1e12 : 1000'
.meas tran ur15      param='hr15 > vdd/2 ? (tfall_a-tr15)*1e12 : 1000'
.meas tran uf15      param='hf15 < vdd/2 ? (tfall_b-tf15)*1e12 : 1000'
.meas tran ur16      param='hr16 > vdd/2 ? (tfall_a-tr16)*1e12 : 1000'
.meas tran uf16      param='hf16 < vdd/2 ? (tfall_b-tf16)*1e12 : 1000'
.meas tran ur17      param='hr17 > vdd/2 ? (tfall_a-tr17)*1e12 : 1000'
.meas tran uf17      param='hf17 < vdd/2 ? (tfall_b-tf17)*1e12 : 1000'
.meas tran ur18      param='hr18 > vdd/2 ? (tfall_a-tr18)*1e12 : 1000'
.meas tran uf18      param='hf18 < vdd/2 ? (tfall_b-tf18)*1e12 : 1000'
.meas tran setup_rise_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(ur0, ur1), ur2), ur3), ur4), ur5), ur6), ur7), ur8), ur9), ur10), ur11), ur12), ur13), ur14), ur15), ur16), ur17), ur18)'
.meas tran setup_fall_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(uf0, uf1), uf2), uf3), uf4), uf5), uf6), uf7), uf8), uf9), uf10), uf11), uf12), uf13), uf14), uf15), uf16), uf17), uf18)'

* Power of the latch under test, one random bit a period
.meas tran idut       avg i(vdut) from=0.75n to=2.75n
.meas tran power_uw   param='-idut*vdd*1e6'
.end
