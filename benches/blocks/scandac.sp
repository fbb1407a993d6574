* ----------------------------------------------------------------------------
* scandac.sp   scan DAC output currents at the ends and middle code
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
Vtp63 tp63 0 {node}
Vtn63 tn63 0 {node}
Vtp64 tp64 0 {node}
Vtn64 tn64 0 {node}
Vtp127 tp127 0 {node}
Vtn127 tn127 0 {node}

* ============================================================================
* DACs at codes 0, 63, 64 and 127
* ============================================================================

Xcode0  0   0   0   0   0   0   0   tp0  tn0  vdd 0 scandac
Xcode63 0   vdd vdd vdd vdd vdd vdd tp63 tn63 vdd 0 scandac
Xcode64 vdd 0   0   0   0   0   0   tp64 tn64 vdd 0 scandac
Xcode127 vdd vdd vdd vdd vdd vdd vdd tp127 tn127 vdd 0 scandac

* ============================================================================
* Analysis
* ============================================================================

* The DAC bias diodes start on and small pivots stand, since a first
* operating-point guess with every switch off can be singular
.options pivrel=1e-9
.nodeset v(xcode0.reference)=0.25 v(xcode0.biashigh)={vdd-0.3} v(xcode0.biaslow)={vdd-0.3} v(xcode63.reference)=0.25 v(xcode63.biashigh)={vdd-0.3} v(xcode63.biaslow)={vdd-0.3} v(xcode64.reference)=0.25 v(xcode64.biashigh)={vdd-0.3} v(xcode64.biaslow)={vdd-0.3} v(xcode127.reference)=0.25 v(xcode127.biashigh)={vdd-0.3} v(xcode127.biaslow)={vdd-0.3}
.tran 1p 50p 0 1p

* Current into tp and tn of each DAC, then their difference in uA
.meas tran itp0    FIND i(Vtp0) AT=40p
.meas tran itn0    FIND i(Vtn0) AT=40p
.meas tran itp63   FIND i(Vtp63) AT=40p
.meas tran itn63   FIND i(Vtn63) AT=40p
.meas tran itp64   FIND i(Vtp64) AT=40p
.meas tran itn64   FIND i(Vtn64) AT=40p
.meas tran itp127  FIND i(Vtp127) AT=40p
.meas tran itn127  FIND i(Vtn127) AT=40p
.meas tran difference0_ua PARAM='(itp0-itn0)*1e6'
.meas tran difference63_ua PARAM='(itp63-itn63)*1e6'
.meas tran difference64_ua PARAM='(itp64-itn64)*1e6'
.meas tran difference127_ua PARAM='(itp127-itn127)*1e6'
.meas tran total_ua PARAM='(itp64+itn64)*1e6'
.meas tran supply FIND i(Vdd) AT=40p
.meas tran unit_ua         PARAM='(difference127_ua-difference0_ua)/254'
.meas tran supply_ua PARAM='-supply*1e6/4'
.end
