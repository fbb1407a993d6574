* ----------------------------------------------------------------------------
* calsw.sp   calibration switch delay, resistance, kickback and short
* ----------------------------------------------------------------------------

.param wire=1 vref=0.12 swing=0.03 high=0.3
.param period=250p edge=15p

* ============================================================================
* Supplies and clock
* ============================================================================

Vdd vdd 0 {vdd}

* 4 GHz source behind 100 ohm, then two inverters as the interpolator output
Vclock clocksource 0 PULSE(0 {vdd} {50p-edge/2} {edge} {edge} {period/2-edge} {period})
Rclock clocksource clockin {100*rscale}
Nclk1p clockmid clockin  vdd vdd pmos_lvt l=20n nfin=4
Nclk1n clockmid clockin  0   0   nmos_lvt l=20n nfin=4
Nclk2p ck       clockmid vdd vdd pmos_lvt l=20n nfin=8
Nclk2n ck       clockmid 0   0   nmos_lvt l=20n nfin=8
Cw_clockmid clockmid 0 {0.15f*wire*cscale}

* ============================================================================
* Normal mode, slicer behind the switch
* ============================================================================

* The pad holds still through the clock edges at 300 and 550 ps, then steps at 700 ps
Vpad  padsource 0 PWL(0 {vref-swing} {700p-edge/2} {vref-swing} {700p+edge/2} {vref+swing})
Rpad  padsource pad {25*rscale}
Vref  refsource 0 {vref}
Rref  refsource ref {25*rscale}
Xnormal pad ref 0 inp inm vdd 0 calsw
Xslicer inp inm ck tp tn q qb vdd 0 slicer
Xtrim   vdd 0 0 0 0 0 tp tn vdd 0 trimdac
Nloadqp loadq  q  vdd vdd pmos_lvt l=20n nfin=2
Nloadqn loadq  q  0   0   nmos_lvt l=20n nfin=2
Nloadbp loadqb qb vdd vdd pmos_lvt l=20n nfin=2
Nloadbn loadqb qb 0   0   nmos_lvt l=20n nfin=2

* ============================================================================
* Calibration mode, pad swinging over its full range
* ============================================================================

Vcpad  cpadsource 0 PULSE(0 {high} 100p {edge} {edge} {period/2-edge} {period})
Rcpad  cpadsource cpad {25*rscale}
Vcref  crefsource 0 {vref}
Rcref  crefsource cref {25*rscale}
Xcal   cpad cref vdd cinp cinm vdd 0 calsw
Xcslicer cinp cinm ck ctp ctn cq cqb vdd 0 slicer
Xctrim   vdd 0 0 0 0 0 ctp ctn vdd 0 trimdac
Ncloadqp cloadq  cq  vdd vdd pmos_lvt l=20n nfin=2
Ncloadqn cloadq  cq  0   0   nmos_lvt l=20n nfin=2
Ncloadbp cloadqb cqb vdd vdd pmos_lvt l=20n nfin=2
Ncloadbn cloadqb cqb 0   0   nmos_lvt l=20n nfin=2

* ============================================================================
* On-resistance at the highest pad level, 10 mV across the switch
* ============================================================================

Vrpad  rpad  0 {high}
Vrinp  rinp  0 {high-0.01}
Vrref  rref  0 {vref}
Xres   rpad rref 0 rinp rinm vdd 0 calsw

* ============================================================================
* Analysis
* ============================================================================

* The DAC bias diodes start on and small pivots stand, since a first
* operating-point guess with every switch off can be singular
.options pivrel=1e-9
.nodeset v(xtrim.reference)=0.25 v(xtrim.biashigh)={vdd-0.3} v(xtrim.biaslow)={vdd-0.3} v(xctrim.reference)=0.25 v(xctrim.biashigh)={vdd-0.3} v(xctrim.biaslow)={vdd-0.3}
.tran 1p 1n 0 1p

.meas tran pad_step    WHEN v(pad)='vref' RISE=1 FROM=650p
.meas tran inp_step    WHEN v(inp)='vref' RISE=1 FROM=650p
.meas tran pad_to_inp_ps PARAM='(inp_step-pad_step)*1e12'
.meas tran pad_top     MAX v(pad) FROM=250p TO=650p
.meas tran pad_bottom  MIN v(pad) FROM=250p TO=650p
.meas tran kick_pad_mv PARAM='(pad_top-pad_bottom)*1e3'
.meas tran inp_top     MAX v(inp) FROM=250p TO=650p
.meas tran inp_bottom  MIN v(inp) FROM=250p TO=650p
.meas tran kick_inp_mv PARAM='(inp_top-inp_bottom)*1e3'
.meas tran short_top    MAX v(cinp) FROM=250p TO=1n
.meas tran short_bottom MIN v(cinp) FROM=250p TO=1n
.meas tran short_error_mv PARAM='max(abs(short_top-vref),abs(short_bottom-vref))*1e3'
.meas tran on_current  FIND i(Vrinp) AT=500p
.meas tran ron_ohm     PARAM='0.01/on_current'
.end
