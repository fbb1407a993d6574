* ----------------------------------------------------------------------------
* slicer.sp   slicer clock-to-q and power on alternating data
* ----------------------------------------------------------------------------

.param wire=1 vref=0.12 swing=0.03
.param period=250p edge=15p

* ============================================================================
* Supplies and clock
* ============================================================================

Vdd   vdd   0 {vdd}
Vdds  vdds  0 {vdd}

* 4 GHz source behind 100 ohm, then two inverters as the interpolator output
Vclock clocksource 0 PULSE(0 {vdd} {50p-edge/2} {edge} {edge} {period/2-edge} {period})
Rclock clocksource clockin {100*rscale}
Nclk1p clockmid clockin vdd vdd pmos_lvt l=20n nfin=4
Nclk1n clockmid clockin 0   0   nmos_lvt l=20n nfin=4
Nclk2p ck       clockmid vdd vdd pmos_lvt l=20n nfin=4
Nclk2n ck       clockmid 0   0   nmos_lvt l=20n nfin=4
Cw_clockmid clockmid 0 {0.15f*wire*cscale}

* ============================================================================
* Data and reference
* ============================================================================

* Data alternates every period, changing between clock edges
Vpad padsource 0 PULSE({vref-swing} {vref+swing} {175p-edge/2} {edge} {edge} {period-edge} {2*period})
Rpad padsource inp {25*rscale}
Vref refsource 0 {vref}
Rref refsource inm {25*rscale}

* ============================================================================
* Slicer, trim DAC at mid code and next-stage load
* ============================================================================

Xslicer inp inm ck tp tn q qb vdds 0 slicer
Xtrim   vdds 0 0 0 0 0 tp tn vdds 0 trimdac
Nloadqp  loadq  q  vdd vdd pmos_lvt l=20n nfin=2
Nloadqn  loadq  q  0   0   nmos_lvt l=20n nfin=2
Nloadbp  loadqb qb vdd vdd pmos_lvt l=20n nfin=2
Nloadbn  loadqb qb 0   0   nmos_lvt l=20n nfin=2

* ============================================================================
* Analysis
* ============================================================================

* The DAC bias diodes start on and small pivots stand, since a first
* operating-point guess with every switch off can be singular
.options pivrel=1e-9
.nodeset v(xtrim.reference)=0.25 v(xtrim.biashigh)={vdd-0.3} v(xtrim.biaslow)={vdd-0.3}
.tran 1p 1.3n 0 1p

* Decisions on source edges 3 (high data) and 4 (low data)
.meas tran edge_high   WHEN v(ck)='vdd/2' RISE=4
.meas tran edge_low    WHEN v(ck)='vdd/2' RISE=5
.meas tran q_rise      WHEN v(q)='vdd/2'  RISE=1 FROM=800p
.meas tran qb_rise     WHEN v(qb)='vdd/2' RISE=1 FROM=1050p
.meas tran clk_to_q_high_ps PARAM='(q_rise-edge_high)*1e12'
.meas tran clk_to_q_low_ps  PARAM='(qb_rise-edge_low)*1e12'
.meas tran supply      AVG i(Vdds) FROM=550p TO=1050p
.meas tran slicer_power_uw  PARAM='-supply*vdd*1e6'
.meas tran q_final     FIND v(q) AT=1.29n
.end
