* ----------------------------------------------------------------------------
* trimdac.sp   trim DAC output currents at the ends and middle code
* ----------------------------------------------------------------------------

.param wire=1 node=0.3

* ============================================================================
* Supplies
* ============================================================================

Vdd vdd 0 {vdd}

* The outputs are held at 0.3 V, where the slicer's tp and tn sit while the
* decision forms, and each current is read in its own source.
Vtp0  tp0  0 {node}
Vtn0  tn0  0 {node}
Vtp31 tp31 0 {node}
Vtn31 tn31 0 {node}
Vtp32 tp32 0 {node}
Vtn32 tn32 0 {node}
Vtp63 tp63 0 {node}
Vtn63 tn63 0 {node}

* ============================================================================
* DACs at codes 0, 31, 32 and 63
* ============================================================================

Xcode0  0   0   0   0   0   0   tp0  tn0  vdd 0 trimdac
Xcode31 0   vdd vdd vdd vdd vdd tp31 tn31 vdd 0 trimdac
Xcode32 vdd 0   0   0   0   0   tp32 tn32 vdd 0 trimdac
Xcode63 vdd vdd vdd vdd vdd vdd tp63 tn63 vdd 0 trimdac

* ============================================================================
* Analysis
* ============================================================================

* The DAC bias diodes start on and small pivots stand, since a first
* operating-point guess with every switch off can be singular
.options pivrel=1e-9
.nodeset v(xcode0.reference)=0.25 v(xcode0.biashigh)={vdd-0.3} v(xcode0.biaslow)={vdd-0.3} v(xcode31.reference)=0.25 v(xcode31.biashigh)={vdd-0.3} v(xcode31.biaslow)={vdd-0.3} v(xcode32.reference)=0.25 v(xcode32.biashigh)={vdd-0.3} v(xcode32.biaslow)={vdd-0.3} v(xcode63.reference)=0.25 v(xcode63.biashigh)={vdd-0.3} v(xcode63.biaslow)={vdd-0.3}
.tran 1p 50p 0 1p

* Current into tp and tn of each DAC, then their difference in uA
.meas tran itp0    FIND i(Vtp0) AT=40p
.meas tran itn0    FIND i(Vtn0) AT=40p
.meas tran itp31   FIND i(Vtp31) AT=40p
.meas tran itn31   FIND i(Vtn31) AT=40p
.meas tran itp32   FIND i(Vtp32) AT=40p
.meas tran itn32   FIND i(Vtn32) AT=40p
.meas tran itp63   FIND i(Vtp63) AT=40p
.meas tran itn63   FIND i(Vtn63) AT=40p
.meas tran difference0_ua PARAM='(itp0-itn0)*1e6'
.meas tran difference31_ua PARAM='(itp31-itn31)*1e6'
.meas tran difference32_ua PARAM='(itp32-itn32)*1e6'
.meas tran difference63_ua PARAM='(itp63-itn63)*1e6'
.meas tran total_ua PARAM='(itp32+itn32)*1e6'
.meas tran supply FIND i(Vdd) AT=40p
.meas tran unit_ua         PARAM='(difference63_ua-difference0_ua)/126'
.meas tran supply_ua PARAM='-supply*1e6/4'
.end
