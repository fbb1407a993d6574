mux2 block bench
* ----------------------------------------------------------------------------
* mux2.sp   final mux bench, delays, errors and power at 8 Gb/s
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
* Even and odd streams
* ============================================================================
* Stream e changes in the middle of ck high and is sent while ck is low, stream
* o changes in the middle of ck low and is sent while ck is high.
Ve     es     0  PWL(
+ 0.0p 0  162.5p 0  177.5p {vdd}  662.5p {vdd}  677.5p 0  912.5p 0  927.5p {vdd}  1912.5p {vdd}
+ 1927.5p 0  2162.5p 0  2177.5p {vdd}  2662.5p {vdd}  2677.5p 0  3412.5p 0  3427.5p {vdd}  3912.5p {vdd}
+ 3927.5p 0  4162.5p 0  4177.5p {vdd}  4412.5p {vdd}  4427.5p 0  4912.5p 0  4927.5p {vdd}  5162.5p {vdd}
+ 5177.5p 0  5412.5p 0  5427.5p {vdd}  6162.5p {vdd}  6177.5p 0  6412.5p 0  6427.5p {vdd}  7162.5p {vdd}
+ 7177.5p 0  7662.5p 0  7677.5p {vdd}  8162.5p {vdd}  8177.5p 0  8662.5p 0  8677.5p {vdd}  8912.5p {vdd}
+ 8927.5p 0  9162.5p 0  9177.5p {vdd}  9412.5p {vdd}  9427.5p 0  9662.5p 0  9677.5p {vdd}  9912.5p {vdd}
+ 9927.5p 0)
Re     es     e    200
Vo     os     0  PWL(
+ 0.0p 0  287.5p 0  302.5p {vdd}  537.5p {vdd}  552.5p 0  787.5p 0  802.5p {vdd}  1037.5p {vdd}
+ 1052.5p 0  1287.5p 0  1302.5p {vdd}  1537.5p {vdd}  1552.5p 0  2037.5p 0  2052.5p {vdd}  3287.5p {vdd}
+ 3302.5p 0  3537.5p 0  3552.5p {vdd}  3787.5p {vdd}  3802.5p 0  4787.5p 0  4802.5p {vdd}  5537.5p {vdd}
+ 5552.5p 0  6287.5p 0  6302.5p {vdd}  6537.5p {vdd}  6552.5p 0  7037.5p 0  7052.5p {vdd}  7287.5p {vdd}
+ 7302.5p 0  7787.5p 0  7802.5p {vdd}  8287.5p {vdd}  8302.5p 0  8537.5p 0  8552.5p {vdd}  9037.5p {vdd}
+ 9052.5p 0  9287.5p 0  9302.5p {vdd}  9537.5p {vdd}  9552.5p 0  9787.5p 0  9802.5p {vdd})
Ro     os     o    200

* ============================================================================
* Mux under test and predriver input
* ============================================================================
X1     e  o  ck  q  vdut 0  mux2
* Predriver as the load, its outputs open
Xpre   q  up  dn  vdd 0  predrv

.param wire=1
.tran 0.5p 10.250n

* ============================================================================
* Figures
* ============================================================================
* Serial bits sampled 80 ps after the source edge that selects them
.meas tran se2   find v(q) at=812.5p
.meas tran so2   find v(q) at=937.5p
.meas tran se3   find v(q) at=1062.5p
.meas tran so3   find v(q) at=1187.5p
.meas tran se4   find v(q) at=1312.5p
.meas tran so4   find v(q) at=1437.5p
.meas tran se5   find v(q) at=1562.5p
.meas tran so5   find v(q) at=1687.5p
.meas tran se6   find v(q) at=1812.5p
.meas tran so6   find v(q) at=1937.5p
.meas tran se7   find v(q) at=2062.5p
.meas tran so7   find v(q) at=2187.5p
.meas tran se8   find v(q) at=2312.5p
.meas tran so8   find v(q) at=2437.5p
.meas tran se9   find v(q) at=2562.5p
.meas tran so9   find v(q) at=2687.5p
.meas tran se10  find v(q) at=2812.5p
.meas tran so10  find v(q) at=2937.5p
.meas tran se11  find v(q) at=3062.5p
.meas tran so11  find v(q) at=3187.5p
.meas tran se12  find v(q) at=3312.5p
.meas tran so12  find v(q) at=3437.5p
.meas tran se13  find v(q) at=3562.5p
.meas tran so13  find v(q) at=3687.5p
.meas tran se14  find v(q) at=3812.5p
.meas tran so14  find v(q) at=3937.5p
.meas tran se15  find v(q) at=4062.5p
.meas tran so15  find v(q) at=4187.5p
.meas tran se16  find v(q) at=4312.5p
.meas tran so16  find v(q) at=4437.5p
.meas tran se17  find v(q) at=4562.5p
.meas tran so17  find v(q) at=4687.5p
.meas tran se18  find v(q) at=4812.5p
.meas tran so18  find v(q) at=4937.5p
.meas tran se19  find v(q) at=5062.5p
.meas tran so19  find v(q) at=5187.5p
.meas tran se20  find v(q) at=5312.5p
.meas tran so20  find v(q) at=5437.5p
.meas tran se21  find v(q) at=5562.5p
.meas tran so21  find v(q) at=5687.5p
.meas tran se22  find v(q) at=5812.5p
.meas tran so22  find v(q) at=5937.5p
.meas tran se23  find v(q) at=6062.5p
.meas tran so23  find v(q) at=6187.5p
.meas tran se24  find v(q) at=6312.5p
.meas tran so24  find v(q) at=6437.5p
.meas tran se25  find v(q) at=6562.5p
.meas tran so25  find v(q) at=6687.5p
.meas tran se26  find v(q) at=6812.5p
.meas tran so26  find v(q) at=6937.5p
.meas tran se27  find v(q) at=7062.5p
.meas tran so27  find v(q) at=7187.5p
.meas tran se28  find v(q) at=7312.5p
.meas tran so28  find v(q) at=7437.5p
.meas tran se29  find v(q) at=7562.5p
.meas tran so29  find v(q) at=7687.5p
.meas tran se30  find v(q) at=7812.5p
.meas tran so30  find v(q) at=7937.5p
.meas tran se31  find v(q) at=8062.5p
.meas tran so31  find v(q) at=8187.5p
.meas tran se32  find v(q) at=8312.5p
.meas tran so32  find v(q) at=8437.5p
.meas tran se33  find v(q) at=8562.5p
.meas tran so33  find v(q) at=8687.5p
.meas tran se34  find v(q) at=8812.5p
.meas tran so34  find v(q) at=8937.5p
.meas tran se35  find v(q) at=9062.5p
.meas tran so35  find v(q) at=9187.5p
.meas tran se36  find v(q) at=9312.5p
.meas tran so36  find v(q) at=9437.5p
.meas tran se37  find v(q) at=9562.5p
.meas tran so37  find v(q) at=9687.5p
.meas tran se38  find v(q) at=9812.5p
.meas tran so38  find v(q) at=9937.5p
.meas tran errors param='(se2 > vdd/2 ? 1 : 0) + (so2 > vdd/2 ? 0 : 1) + (se3 > vdd/2 ? 0 : 1) + (so3 > vdd/2 ? 1 : 0) + (se4 > vdd/2 ? 0 : 1) + (so4 > vdd/2 ? 0 : 1) + (se5 > vdd/2 ? 0 : 1) + (so5 > vdd/2 ? 1 : 0) + (se6 > vdd/2 ? 0 : 1) + (so6 > vdd/2 ? 1 : 0) + (se7 > vdd/2 ? 1 : 0) + (so7 > vdd/2 ? 0 : 1) + (se8 > vdd/2 ? 0 : 1) + (so8 > vdd/2 ? 0 : 1) + (se9 > vdd/2 ? 0 : 1) + (so9 > vdd/2 ? 0 : 1) + (se10 > vdd/2 ? 1 : 0) + (so10 > vdd/2 ? 0 : 1) + (se11 > vdd/2 ? 1 : 0) + (so11 > vdd/2 ? 0 : 1) + (se12 > vdd/2 ? 1 : 0) + (so12 > vdd/2 ? 1 : 0) + (se13 > vdd/2 ? 0 : 1) + (so13 > vdd/2 ? 0 : 1) + (se14 > vdd/2 ? 0 : 1) + (so14 > vdd/2 ? 1 : 0) + (se15 > vdd/2 ? 1 : 0) + (so15 > vdd/2 ? 1 : 0) + (se16 > vdd/2 ? 0 : 1) + (so16 > vdd/2 ? 1 : 0) + (se17 > vdd/2 ? 1 : 0) + (so17 > vdd/2 ? 1 : 0) + (se18 > vdd/2 ? 1 : 0) + (so18 > vdd/2 ? 0 : 1) + (se19 > vdd/2 ? 0 : 1) + (so19 > vdd/2 ? 0 : 1) + (se20 > vdd/2 ? 1 : 0) + (so20 > vdd/2 ? 0 : 1) + (se21 > vdd/2 ? 0 : 1) + (so21 > vdd/2 ? 1 : 0) + (se22 > vdd/2 ? 0 : 1) + (so22 > vdd/2 ? 1 : 0) + (se23 > vdd/2 ? 0 : 1) + (so23 > vdd/2 ? 1 : 0) + (se24 > vdd/2 ? 1 : 0) + (so24 > vdd/2 ? 0 : 1) + (se25 > vdd/2 ? 0 : 1) + (so25 > vdd/2 ? 1 : 0) + (se26 > vdd/2 ? 0 : 1) + (so26 > vdd/2 ? 1 : 0) + (se27 > vdd/2 ? 0 : 1) + (so27 > vdd/2 ? 0 : 1) + (se28 > vdd/2 ? 1 : 0) + (so28 > vdd/2 ? 1 : 0) + (se29 > vdd/2 ? 1 : 0) + (so29 > vdd/2 ? 1 : 0) + (se30 > vdd/2 ? 0 : 1) + (so30 > vdd/2 ? 0 : 1) + (se31 > vdd/2 ? 0 : 1) + (so31 > vdd/2 ? 0 : 1) + (se32 > vdd/2 ? 1 : 0) + (so32 > vdd/2 ? 1 : 0) + (se33 > vdd/2 ? 1 : 0) + (so33 > vdd/2 ? 0 : 1) + (se34 > vdd/2 ? 0 : 1) + (so34 > vdd/2 ? 0 : 1) + (se35 > vdd/2 ? 1 : 0) + (so35 > vdd/2 ? 1 : 0) + (se36 > vdd/2 ? 0 : 1) + (so36 > vdd/2 ? 0 : 1) + (se37 > vdd/2 ? 1 : 0) + (so37 > vdd/2 ? 1 : 0) + (se38 > vdd/2 ? 0 : 1) + (so38 > vdd/2 ? 0 : 1)'
.meas tran bits param='74'

* ck to q on each clock edge and output direction
.meas tran ckfall_qfall     trig v(ck) val={vdd/2} fall=1 td=2712.5p targ v(q) val={vdd/2} fall=1 td=2712.5p
.meas tran ckfall_qrise     trig v(ck) val={vdd/2} fall=1 td=1212.5p targ v(q) val={vdd/2} rise=1 td=1212.5p
.meas tran ckrise_qfall     trig v(ck) val={vdd/2} rise=1 td=1087.5p targ v(q) val={vdd/2} fall=1 td=1087.5p
.meas tran ckrise_qrise     trig v(ck) val={vdd/2} rise=1 td=837.5p targ v(q) val={vdd/2} rise=1 td=837.5p
.meas tran ckfall_qfall_ps     param='ckfall_qfall*1e12'
.meas tran ckfall_qrise_ps     param='ckfall_qrise*1e12'
.meas tran ckrise_qfall_ps     param='ckrise_qfall*1e12'
.meas tran ckrise_qrise_ps     param='ckrise_qrise*1e12'
.meas tran spread_ps           param='(max(max(max(ckfall_qfall, ckfall_qrise), ckrise_qfall), ckrise_qrise) - min(min(min(ckfall_qfall, ckfall_qrise), ckrise_qfall), ckrise_qrise))*1e12'

* Power of the mux at 8 Gb/s
.meas tran idut avg i(vdut) from=607.5p to=9607.5p
.meas tran power_uw param='-idut*vdd*1e6'
.end
