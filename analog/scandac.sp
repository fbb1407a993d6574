* ----------------------------------------------------------------------------
* scandac.sp   7-bit signed current threshold of the scan slicer
* ----------------------------------------------------------------------------

* Offset binary. Bit k sources 2^k unit currents into tp when high and into
* tn when low, so I(tp) - I(tn) is (2*code - 127) units and a higher code
* raises the slicer threshold. Code 64 sits half a unit above zero.
* Every bit has a source on each side and switches its gate between the
* bias and vdd, so tp and tn carry the same drain load at every code.
.subckt scandac code6 code5 code4 code3 code2 code1 code0 tp tn vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* ============================================================================
* Bias
* ============================================================================

* The reference is a pmos stack at full gate drive, so the unit current
* follows the strength of the slicer's pmos input pair across corners.
Nrefp1     ref1      vss       vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: 4 in series set about 9.5 uA
Nrefp2     ref2      vss       ref1      vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nrefp3     ref3      vss       ref2      vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nrefp4     reference vss       ref3      vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nref       reference reference vss       vss  nmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: diode of the reference

* Upper and lower bit biases
Nmirrorh   biashigh  reference vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: 2.4 uA for the upper bits
Nhigh      biashigh  biashigh  vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: diode, 2.4 uA a fin, 16 units
Nmirrorl   biaslow   reference vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: 2.4 uA for the lower bits
Nlow       biaslow   biaslow   vdd       vdd  pmos_lvt l=20n nfin=16 asej={ajn(16)} adej={ajn(16)} psej={pjn(16)} pdej={pjn(16)}  ; 16 fins: diode, sized on the mid-code step for one unit a fin

* ============================================================================
* Bits
* ============================================================================

* Bit 6
Ninvp6     codeb6    code6     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn6     codeb6    code6     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp6    gatep6    codeb6    biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp6     gatep6    code6     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep6  tp        gatep6    vdd       vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: 64 units
Npassn6    gaten6    code6     biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn6     gaten6    codeb6    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen6  tn        gaten6    vdd       vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: 64 units

* Bit 5
Ninvp5     codeb5    code5     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn5     codeb5    code5     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp5    gatep5    codeb5    biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp5     gatep5    code5     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep5  tp        gatep5    vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: 32 units
Npassn5    gaten5    code5     biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn5     gaten5    codeb5    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen5  tn        gaten5    vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: 32 units

* Bit 4
Ninvp4     codeb4    code4     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn4     codeb4    code4     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp4    gatep4    codeb4    biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp4     gatep4    code4     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep4  tp        gatep4    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: 16 units
Npassn4    gaten4    code4     biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn4     gaten4    codeb4    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen4  tn        gaten4    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: 16 units

* Bit 3
Ninvp3     codeb3    code3     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn3     codeb3    code3     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp3    gatep3    codeb3    biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp3     gatep3    code3     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep3  tp        gatep3    vdd       vdd  pmos_lvt l=20n nfin=8  asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: 8 units
Npassn3    gaten3    code3     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn3     gaten3    codeb3    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen3  tn        gaten3    vdd       vdd  pmos_lvt l=20n nfin=8  asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: 8 units

* Bit 2
Ninvp2     codeb2    code2     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn2     codeb2    code2     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp2    gatep2    codeb2    biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp2     gatep2    code2     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep2  tp        gatep2    vdd       vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: 4 units
Npassn2    gaten2    code2     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn2     gaten2    codeb2    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen2  tn        gaten2    vdd       vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: 4 units

* Bit 1
Ninvp1     codeb1    code1     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn1     codeb1    code1     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp1    gatep1    codeb1    biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp1     gatep1    code1     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep1  tp        gatep1    vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: 2 units
Npassn1    gaten1    code1     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn1     gaten1    codeb1    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen1  tn        gaten1    vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: 2 units

* Bit 0
Ninvp0     codeb0    code0     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn0     codeb0    code0     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp0    gatep0    codeb0    biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp0     gatep0    code0     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep0  tp        gatep0    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: 1 unit
Npassn0    gaten0    code0     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn0     gaten0    codeb0    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen0  tn        gaten0    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: 1 unit

* ============================================================================
* Wire loads
* ============================================================================

Cw_ref1      ref1      vss {0.15f*wire*cscale}
Cw_ref2      ref2      vss {0.15f*wire*cscale}
Cw_ref3      ref3      vss {0.15f*wire*cscale}
Cw_reference reference vss {0.15f*wire*cscale}
Cw_biashigh  biashigh  vss {0.15f*wire*cscale}
Cw_biaslow   biaslow   vss {0.15f*wire*cscale}
Cw_codeb6    codeb6    vss {0.15f*wire*cscale}
Cw_codeb5    codeb5    vss {0.15f*wire*cscale}
Cw_codeb4    codeb4    vss {0.15f*wire*cscale}
Cw_codeb3    codeb3    vss {0.15f*wire*cscale}
Cw_codeb2    codeb2    vss {0.15f*wire*cscale}
Cw_codeb1    codeb1    vss {0.15f*wire*cscale}
Cw_codeb0    codeb0    vss {0.15f*wire*cscale}
Cw_gatep6    gatep6    vss {0.15f*wire*cscale}
Cw_gatep5    gatep5    vss {0.15f*wire*cscale}
Cw_gatep4    gatep4    vss {0.15f*wire*cscale}
Cw_gatep3    gatep3    vss {0.15f*wire*cscale}
Cw_gatep2    gatep2    vss {0.15f*wire*cscale}
Cw_gatep1    gatep1    vss {0.15f*wire*cscale}
Cw_gatep0    gatep0    vss {0.15f*wire*cscale}
Cw_gaten6    gaten6    vss {0.15f*wire*cscale}
Cw_gaten5    gaten5    vss {0.15f*wire*cscale}
Cw_gaten4    gaten4    vss {0.15f*wire*cscale}
Cw_gaten3    gaten3    vss {0.15f*wire*cscale}
Cw_gaten2    gaten2    vss {0.15f*wire*cscale}
Cw_gaten1    gaten1    vss {0.15f*wire*cscale}
Cw_gaten0    gaten0    vss {0.15f*wire*cscale}
Cw_tp        tp        vss {0.15f*wire*cscale}
Cw_tn        tn        vss {0.15f*wire*cscale}
.ends scandac
