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
* Bits 6 to 3 run on the upper diode at 8 units a fin, bits 2 to 0 on the
* lower diode at one unit a fin. The lower diode and sources are stacks of
* eight, so that both diodes run at nearly the same current a fin of channel
* length and the 8:1 segment ratio holds across corners. The lower diode has
* 15 fins, not 16, because a stack of eight passes more than an eighth of
* one device's current. Each lower bit has one stack that both sides share,
* and a bottom device on each side steers its current to tp or tn. A stack
* then always carries its current, since a stack for each side left seven
* nodes without current on the unused side, and the operating point failed
* at ss and 0 C. Stack nodes are shared diffusion and carry no wire load.
Nmirrorh   biashigh  reference vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: about 2.6 uA for the upper bits
Nhigh      biashigh  biashigh  vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: diode, 1.3 uA a fin, 8 units
Nmirrorl   biaslow   reference vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: about 2.6 uA for the lower bits
Nlowa      lowa      biaslow   vdd       vdd  pmos_lvt l=20n nfin=15 asej={ajn(15)} adej={ajn(15)} psej={pjn(15)} pdej={pjn(15)}  ; 15 fins: diode, one unit a source fin, 1.3 uA a fin at 8 lengths
Nlowb      lowb      biaslow   lowa      vdd  pmos_lvt l=20n nfin=15 asej={ajn(15)} adej={ajn(15)} psej={pjn(15)} pdej={pjn(15)}  ; 15 fins: stack member
Nlowc      lowc      biaslow   lowb      vdd  pmos_lvt l=20n nfin=15 asej={ajn(15)} adej={ajn(15)} psej={pjn(15)} pdej={pjn(15)}  ; 15 fins: stack member
Nlowd      lowd      biaslow   lowc      vdd  pmos_lvt l=20n nfin=15 asej={ajn(15)} adej={ajn(15)} psej={pjn(15)} pdej={pjn(15)}  ; 15 fins: stack member
Nlowe      lowe      biaslow   lowd      vdd  pmos_lvt l=20n nfin=15 asej={ajn(15)} adej={ajn(15)} psej={pjn(15)} pdej={pjn(15)}  ; 15 fins: stack member
Nlowf      lowf      biaslow   lowe      vdd  pmos_lvt l=20n nfin=15 asej={ajn(15)} adej={ajn(15)} psej={pjn(15)} pdej={pjn(15)}  ; 15 fins: stack member
Nlowg      lowg      biaslow   lowf      vdd  pmos_lvt l=20n nfin=15 asej={ajn(15)} adej={ajn(15)} psej={pjn(15)} pdej={pjn(15)}  ; 15 fins: stack member
Nlowh      biaslow   biaslow   lowg      vdd  pmos_lvt l=20n nfin=15 asej={ajn(15)} adej={ajn(15)} psej={pjn(15)} pdej={pjn(15)}  ; 15 fins: stack member, drain and gates on biaslow

* ============================================================================
* Bits
* ============================================================================

* Bit 6
Ninvp6     codeb6    code6     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn6     codeb6    code6     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp6    gatep6    codeb6    biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp6     gatep6    code6     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcep6  tp        gatep6    vdd       vdd  pmos_lvt l=20n nfin=8  asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: 64 units
Npassn6    gaten6    code6     biashigh  vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn6     gaten6    codeb6    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen6  tn        gaten6    vdd       vdd  pmos_lvt l=20n nfin=8  asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: 64 units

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
Nsource2a  stack2a   biaslow   vdd       vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack of 8 on the bias, shared by both sides
Nsource2b  stack2b   biaslow   stack2a   vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsource2c  stack2c   biaslow   stack2b   vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsource2d  stack2d   biaslow   stack2c   vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsource2e  stack2e   biaslow   stack2d   vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsource2f  stack2f   biaslow   stack2e   vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsource2g  stack2g   biaslow   stack2f   vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: stack member
Nsourcep2h tp        gatep2    stack2g   vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: steers the stack to tp, 4 units
Npassn2    gaten2    code2     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn2     gaten2    codeb2    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen2h tn        gaten2    stack2g   vdd  pmos_lvt l=20n nfin=4  asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: steers the stack to tn, 4 units

* Bit 1
Ninvp1     codeb1    code1     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn1     codeb1    code1     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp1    gatep1    codeb1    biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp1     gatep1    code1     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsource1a  stack1a   biaslow   vdd       vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack of 8 on the bias, shared by both sides
Nsource1b  stack1b   biaslow   stack1a   vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsource1c  stack1c   biaslow   stack1b   vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsource1d  stack1d   biaslow   stack1c   vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsource1e  stack1e   biaslow   stack1d   vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsource1f  stack1f   biaslow   stack1e   vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsource1g  stack1g   biaslow   stack1f   vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stack member
Nsourcep1h tp        gatep1    stack1g   vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: steers the stack to tp, 2 units
Npassn1    gaten1    code1     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn1     gaten1    codeb1    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen1h tn        gaten1    stack1g   vdd  pmos_lvt l=20n nfin=2  asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: steers the stack to tn, 2 units

* Bit 0
Ninvp0     codeb0    code0     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Ninvn0     codeb0    code0     vss       vss  nmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static code
Npassp0    gatep0    codeb0    biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tp source
Noffp0     gatep0    code0     vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsource0a  stack0a   biaslow   vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack of 8 on the bias, shared by both sides
Nsource0b  stack0b   biaslow   stack0a   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsource0c  stack0c   biaslow   stack0b   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsource0d  stack0d   biaslow   stack0c   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsource0e  stack0e   biaslow   stack0d   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsource0f  stack0f   biaslow   stack0e   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsource0g  stack0g   biaslow   stack0f   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: stack member
Nsourcep0h tp        gatep0    stack0g   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: steers the stack to tp, 1 unit
Npassn0    gaten0    code0     biaslow   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: passes the bias to the tn source
Noffn0     gaten0    codeb0    vdd       vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: holds the unused source off
Nsourcen0h tn        gaten0    stack0g   vdd  pmos_lvt l=20n nfin=1  asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: steers the stack to tn, 1 unit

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
