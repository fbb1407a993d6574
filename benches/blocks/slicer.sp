* ----------------------------------------------------------------------------
* slicer.sp   slicer clock-to-q, power and clock load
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
* Clock load with equal inputs
* ============================================================================

* Two more slicers, inputs on vref and on vss, each on its own supply behind
* its own copy of the clock chain. Their clock delay and the chain's charge a
* period compare the load that each puts on its clock.
Vloadr vloadr 0 {vdd}
Vloads vloads 0 {vdd}
Vddr   vddr   0 {vdd}
Vddss  vddss  0 {vdd}
Rclockr clocksource clockinr {100*rscale}
Nclr1p  clockmidr clockinr  vloadr vloadr pmos_lvt l=20n nfin=4
Nclr1n  clockmidr clockinr  0      0      nmos_lvt l=20n nfin=4
Nclr2p  ckr       clockmidr vloadr vloadr pmos_lvt l=20n nfin=4
Nclr2n  ckr       clockmidr 0      0      nmos_lvt l=20n nfin=4
Cw_clockmidr clockmidr 0 {0.15f*wire*cscale}
Rclocks clocksource clockins {100*rscale}
Ncls1p  clockmids clockins  vloads vloads pmos_lvt l=20n nfin=4
Ncls1n  clockmids clockins  0      0      nmos_lvt l=20n nfin=4
Ncls2p  cks       clockmids vloads vloads pmos_lvt l=20n nfin=4
Ncls2n  cks       clockmids 0      0      nmos_lvt l=20n nfin=4
Cw_clockmids clockmids 0 {0.15f*wire*cscale}
Xslicerr inm inm ckr tpr tnr qr qbr vddr 0 slicer
Xslicers 0   0   cks tps tns qs qbs vddss 0 slicer
Xtrimr   vddr 0 0 0 0 0 tpr tnr vddr 0 trimdac
Xtrims   vddss 0 0 0 0 0 tps tns vddss 0 trimdac

* ============================================================================
* Analysis
* ============================================================================

* The DAC bias diodes start on and small pivots stand, since a first
* operating-point guess with every switch off can be singular
.options pivrel=1e-9
.nodeset v(xtrim.reference)=0.25 v(xtrim.biashigh)={vdd-0.3} v(xtrim.biaslow)={vdd-0.3}
+ v(xtrimr.reference)=0.25 v(xtrimr.biashigh)={vdd-0.3} v(xtrimr.biaslow)={vdd-0.3}
+ v(xtrims.reference)=0.25 v(xtrims.biashigh)={vdd-0.3} v(xtrims.biaslow)={vdd-0.3}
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

* Clock load, inputs on vref against inputs on vss
.meas tran source_rise  WHEN v(clocksource)='vdd/2' RISE=4
.meas tran vref_rise    WHEN v(ckr)='vdd/2' RISE=4
.meas tran vss_rise     WHEN v(cks)='vdd/2' RISE=4
.meas tran source_fall  WHEN v(clocksource)='vdd/2' FALL=4
.meas tran vref_fall    WHEN v(ckr)='vdd/2' FALL=4
.meas tran vss_fall     WHEN v(cks)='vdd/2' FALL=4
.meas tran clock_rise_vref_ps PARAM='(vref_rise-source_rise)*1e12'
.meas tran clock_rise_vss_ps  PARAM='(vss_rise-source_rise)*1e12'
.meas tran clock_fall_vref_ps PARAM='(vref_fall-source_fall)*1e12'
.meas tran clock_fall_vss_ps  PARAM='(vss_fall-source_fall)*1e12'
.meas tran chain_vref  AVG i(Vloadr) FROM=550p TO=1050p
.meas tran chain_vss   AVG i(Vloads) FROM=550p TO=1050p
.meas tran clock_charge_vref_fc PARAM='-chain_vref*period*1e15'
.meas tran clock_charge_vss_fc  PARAM='-chain_vss*period*1e15'
.meas tran slicer_vref  AVG i(Vddr) FROM=550p TO=1050p
.meas tran slicer_vss   AVG i(Vddss) FROM=550p TO=1050p
.meas tran slicer_vref_uw PARAM='-slicer_vref*vdd*1e6'
.meas tran slicer_vss_uw  PARAM='-slicer_vss*vdd*1e6'
.end
