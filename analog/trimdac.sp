* ----------------------------------------------------------------------------
* trimdac.sp   6-bit signed current trim of slicer offset
* ----------------------------------------------------------------------------

* Offset binary. Bit k sources 2^k unit currents into tp when high and into
* tn when low, so I(tp) - I(tn) is (2*code - 63) units and a higher code
* raises the slicer threshold. Code 32 sits half a unit above zero.
* Every bit has a source on each side and switches its gate between the
* bias and vdd, so tp and tn carry the same drain load at every code.
.subckt trimdac code5 code4 code3 code2 code1 code0 tp tn vdd vss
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
* The lower bits' diode and sources are stacks of eight, so that both diodes
* run at nearly the same current density and the 8:1 segment ratio holds
* across corners. The lower diode has 19 fins, not 20, because a stack of
* eight passes more than an eighth of one device's current. The lower
* sources stay on and are steered, since a stack switched off at its gates
* leaves seven floating nodes that stall the operating point. Stack nodes
* are shared diffusion and carry no wire load.
Nmirrorh   biashigh  reference vss       vss  nmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: 9.5 uA for the upper bits
Nhigh      biashigh  biashigh  vdd       vdd  pmos_lvt l=20n nfin=5  asej={ajn(5)} adej={ajn(5)} psej={pjn(5)} pdej={pjn(5)}  ; 5 fins: diode, 1.9 uA a fin, 8 units
Nmirrorl   biaslow   reference vss       vss  nmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: 4.75 uA for the lower bits
Nlowa      lowa      biaslow   vdd       vdd  pmos_lvt l=20n nfin=19 asej={ajn(19)} adej={ajn(19)} psej={pjn(19)} pdej={pjn(19)}  ; 19 fins: diode, one unit a source fin, 2.0 uA a fin at 8 lengths
Nlowb      lowb      biaslow   lowa      vdd  pmos_lvt l=20n nfin=19 asej={ajn(19)} adej={ajn(19)} psej={pjn(19)} pdej={pjn(19)}  ; 19 fins: stack member
Nlowc      lowc      biaslow   lowb      vdd  pmos_lvt l=20n nfin=19 asej={ajn(19)} adej={ajn(19)} psej={pjn(19)} pdej={pjn(19)}  ; 19 fins: stack member
Nlowd      lowd      biaslow   lowc      vdd  pmos_lvt l=20n nfin=19 asej={ajn(19)} adej={ajn(19)} psej={pjn(19)} pdej={pjn(19)}  ; 19 fins: stack member
Nlowe      lowe      biaslow   lowd      vdd  pmos_lvt l=20n nfin=19 asej={ajn(19)} adej={ajn(19)} psej={pjn(19)} pdej={pjn(19)}  ; 19 fins: stack member
Nlowf      lowf      biaslow   lowe      vdd  pmos_lvt l=20n nfin=19 asej={ajn(19)} adej={ajn(19)} psej={pjn(19)} pdej={pjn(19)}  ; 19 fins: stack member
Nlowg      lowg      biaslow   lowf      vdd  pmos_lvt l=20n nfin=19 asej={ajn(19)} adej={ajn(19)} psej={pjn(19)} pdej={pjn(19)}  ; 19 fins: stack member
Nlowh      biaslow   biaslow   lowg      vdd  pmos_lvt l=20n nfin=19 asej={ajn(19)} adej={ajn(19)} psej={pjn(19)} pdej={pjn(19)}  ; 19 fins: stack member, drain and gates on biaslow

* ============================================================================
* Bits
* ============================================================================

* Bit 5
Ninvp5     codeb5    code5     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn5     codeb5    code5     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp5    gatep5    codeb5    biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp5     gatep5    code5     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep5  tp        gatep5    vdd       vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: 32 units
Npassn5    gaten5    code5     biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn5     gaten5    codeb5    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen5  tn        gaten5    vdd       vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: 32 units

* Bit 4
Ninvp4     codeb4    code4     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn4     codeb4    code4     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp4    gatep4    codeb4    biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp4     gatep4    code4     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep4  tp        gatep4    vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: 16 units
Npassn4    gaten4    code4     biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn4     gaten4    codeb4    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen4  tn        gaten4    vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: 16 units

* Bit 3
Ninvp3     codeb3    code3     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn3     codeb3    code3     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp3    gatep3    codeb3    biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp3     gatep3    code3     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep3  tp        gatep3    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: 8 units
Npassn3    gaten3    code3     biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn3     gaten3    codeb3    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen3  tn        gaten3    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: 8 units

* Bit 2
Ninvp2     codeb2    code2     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn2     codeb2    code2     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp2    gatep2    codeb2    biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp2     gatep2    code2     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep2a stackp2a  biaslow   vdd       vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack of 8 on the bias
Nsourcep2b stackp2b  biaslow   stackp2a  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcep2c stackp2c  biaslow   stackp2b  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcep2d stackp2d  biaslow   stackp2c  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcep2e stackp2e  biaslow   stackp2d  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcep2f stackp2f  biaslow   stackp2e  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcep2g stackp2g  biaslow   stackp2f  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcep2h tp        gatep2    stackp2g  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: switched bottom of the stack, 4 units
Npassn2    gaten2    code2     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn2     gaten2    codeb2    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen2a stackn2a  biaslow   vdd       vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack of 8 on the bias
Nsourcen2b stackn2b  biaslow   stackn2a  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcen2c stackn2c  biaslow   stackn2b  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcen2d stackn2d  biaslow   stackn2c  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcen2e stackn2e  biaslow   stackn2d  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcen2f stackn2f  biaslow   stackn2e  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcen2g stackn2g  biaslow   stackn2f  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcen2h tn        gaten2    stackn2g  vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: switched bottom of the stack, 4 units

* Bit 1
Ninvp1     codeb1    code1     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn1     codeb1    code1     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp1    gatep1    codeb1    biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp1     gatep1    code1     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep1a stackp1a  biaslow   vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack of 8 on the bias
Nsourcep1b stackp1b  biaslow   stackp1a  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcep1c stackp1c  biaslow   stackp1b  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcep1d stackp1d  biaslow   stackp1c  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcep1e stackp1e  biaslow   stackp1d  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcep1f stackp1f  biaslow   stackp1e  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcep1g stackp1g  biaslow   stackp1f  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcep1h tp        gatep1    stackp1g  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: switched bottom of the stack, 2 units
Npassn1    gaten1    code1     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn1     gaten1    codeb1    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen1a stackn1a  biaslow   vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack of 8 on the bias
Nsourcen1b stackn1b  biaslow   stackn1a  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcen1c stackn1c  biaslow   stackn1b  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcen1d stackn1d  biaslow   stackn1c  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcen1e stackn1e  biaslow   stackn1d  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcen1f stackn1f  biaslow   stackn1e  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcen1g stackn1g  biaslow   stackn1f  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcen1h tn        gaten1    stackn1g  vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: switched bottom of the stack, 2 units

* Bit 0
Ninvp0     codeb0    code0     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn0     codeb0    code0     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp0    gatep0    codeb0    biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp0     gatep0    code0     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep0a stackp0a  biaslow   vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack of 8 on the bias
Nsourcep0b stackp0b  biaslow   stackp0a  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcep0c stackp0c  biaslow   stackp0b  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcep0d stackp0d  biaslow   stackp0c  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcep0e stackp0e  biaslow   stackp0d  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcep0f stackp0f  biaslow   stackp0e  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcep0g stackp0g  biaslow   stackp0f  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcep0h tp        gatep0    stackp0g  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: switched bottom of the stack, 1 unit
Npassn0    gaten0    code0     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn0     gaten0    codeb0    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen0a stackn0a  biaslow   vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack of 8 on the bias
Nsourcen0b stackn0b  biaslow   stackn0a  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcen0c stackn0c  biaslow   stackn0b  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcen0d stackn0d  biaslow   stackn0c  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcen0e stackn0e  biaslow   stackn0d  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcen0f stackn0f  biaslow   stackn0e  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcen0g stackn0g  biaslow   stackn0f  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcen0h tn        gaten0    stackn0g  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: switched bottom of the stack, 1 unit

* ============================================================================
* Wire loads
* ============================================================================

Cw_ref1      ref1      vss {0.15f*wire*cscale}
Cw_ref2      ref2      vss {0.15f*wire*cscale}
Cw_ref3      ref3      vss {0.15f*wire*cscale}
Cw_reference reference vss {0.15f*wire*cscale}
Cw_biashigh  biashigh  vss {0.15f*wire*cscale}
Cw_biaslow   biaslow   vss {0.15f*wire*cscale}
Cw_codeb5    codeb5    vss {0.15f*wire*cscale}
Cw_codeb4    codeb4    vss {0.15f*wire*cscale}
Cw_codeb3    codeb3    vss {0.15f*wire*cscale}
Cw_codeb2    codeb2    vss {0.15f*wire*cscale}
Cw_codeb1    codeb1    vss {0.15f*wire*cscale}
Cw_codeb0    codeb0    vss {0.15f*wire*cscale}
Cw_gatep5    gatep5    vss {0.15f*wire*cscale}
Cw_gatep4    gatep4    vss {0.15f*wire*cscale}
Cw_gatep3    gatep3    vss {0.15f*wire*cscale}
Cw_gatep2    gatep2    vss {0.15f*wire*cscale}
Cw_gatep1    gatep1    vss {0.15f*wire*cscale}
Cw_gatep0    gatep0    vss {0.15f*wire*cscale}
Cw_gaten5    gaten5    vss {0.15f*wire*cscale}
Cw_gaten4    gaten4    vss {0.15f*wire*cscale}
Cw_gaten3    gaten3    vss {0.15f*wire*cscale}
Cw_gaten2    gaten2    vss {0.15f*wire*cscale}
Cw_gaten1    gaten1    vss {0.15f*wire*cscale}
Cw_gaten0    gaten0    vss {0.15f*wire*cscale}
Cw_tp        tp        vss {0.15f*wire*cscale}
Cw_tn        tn        vss {0.15f*wire*cscale}
.ends trimdac
