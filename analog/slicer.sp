* ----------------------------------------------------------------------------
* slicer.sp   PMOS-input StrongARM latch with SR latch
* ----------------------------------------------------------------------------

* q is high when inp > inm, decided on the rising edge of ck. The integration
* nodes are brought out as tp (inp side) and tn (inm side). Current driven
* into tp speeds the inp side, as a lower inp would, and raises the threshold.
* Current into tn lowers it. Every device has a delvtrand parameter named after
* it for the mismatch bench, dvt being the one on the inp device.
.subckt slicer inp inm ck tp tn q qb vdd vss
+ dvt=0 dinm=0 dtail=0 dclockp=0 dclockn=0 dcrosspp=0 dcrosspm=0 dcrossnp=0 dcrossnm=0
+ dresettp=0 dresettn=0 dresetap=0 dresetam=0
+ dinvapp=0 dinvapn=0 dinvamp=0 dinvamn=0 dupq=0 ddownq=0 dupqb=0 ddownqb=0
+ dkeepqp=0 dkeepqn=0 dkeepbp=0 dkeepbn=0
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* ============================================================================
* Inner clock
* ============================================================================

Nclockp ckn ck vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dclockp} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: drives the 10-fin tail gate, four reset gates and 2 fF
Nclockn ckn ck vss vss nmos_lvt l=20n nfin=4 delvtrand={dclockn} asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos

* ============================================================================
* StrongARM
* ============================================================================

* Tail and input pair
Ntail    tail ckn vdd  vdd pmos_lvt l=20n nfin=10 delvtrand={dtail}   asej={ajn(10)} adej={ajn(10)} psej={pjn(10)} pdej={pjn(10)}  ; 10 fins: holds the tail near vdd while the pair integrates
Ninp     tp   inp tail vdd pmos_lvt l=20n nfin=4 delvtrand={dvt}      asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: gm against the DAC load on tp, 12.5 mV mismatch sigma
Ninm     tn   inm tail vdd pmos_lvt l=20n nfin=4 delvtrand={dinm}     asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the inp device

* Cross-coupled pairs
Ncrosspp am   ap  tp   vdd pmos_lvt l=20n nfin=3 delvtrand={dcrosspp} asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: regeneration gain against the DAC load on tp
Ncrosspm ap   am  tn   vdd pmos_lvt l=20n nfin=3 delvtrand={dcrosspm} asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the other side
Ncrossnp am   ap  vss  vss nmos_lvt l=20n nfin=2 delvtrand={dcrossnp} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: stronger a fin than the pmos pair
Ncrossnm ap   am  vss  vss nmos_lvt l=20n nfin=2 delvtrand={dcrossnm} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: matches the other side

* Reset to vss while ck is low
Nresettp tp   ckn vss  vss nmos_lvt l=20n nfin=2 delvtrand={dresettp} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: holds tp near vss against the DAC current while ck is low
Nresettn tn   ckn vss  vss nmos_lvt l=20n nfin=2 delvtrand={dresettn} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: matches tp
Nresetap ap   ckn vss  vss nmos_lvt l=20n nfin=1 delvtrand={dresetap} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: clears ap within the low half period
Nresetam am   ckn vss  vss nmos_lvt l=20n nfin=1 delvtrand={dresetam} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: matches ap

* ============================================================================
* SR latch
* ============================================================================

* ap high drives q up and qb down at once, am high the reverse, and both low
* while ck is low leave the weak keeper holding the last decision.
Ninvapp   apb  ap   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={dinvapp} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: one 4-fin gate and wire
Ninvapn   apb  ap   vss  vss nmos_lvt l=20n nfin=2 delvtrand={dinvapn} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: matches the pmos
Ninvamp   amb  am   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={dinvamp} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: same as the ap side
Ninvamn   amb  am   vss  vss nmos_lvt l=20n nfin=2 delvtrand={dinvamn} asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: same as the ap side

Nupq      q    apb  vdd  vdd pmos_lvt l=20n nfin=4 delvtrand={dupq}    asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: raises q into a latch input against the keeper
Ndownq    q    am   vss  vss nmos_lvt l=20n nfin=3 delvtrand={ddownq}  asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: lowers q straight from am
Nupqb     qb   amb  vdd  vdd pmos_lvt l=20n nfin=4 delvtrand={dupqb}   asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: same as the q side
Ndownqb   qb   ap   vss  vss nmos_lvt l=20n nfin=3 delvtrand={ddownqb} asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: same as the q side

Nkeepqp   q    qb   vdd  vdd pmos_lvt l=20n nfin=1 delvtrand={dkeepqp} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: keeper, a quarter of a driver
Nkeepqn   q    qb   vss  vss nmos_lvt l=20n nfin=1 delvtrand={dkeepqn} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: keeper
Nkeepbp   qb   q    vdd  vdd pmos_lvt l=20n nfin=1 delvtrand={dkeepbp} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: keeper
Nkeepbn   qb   q    vss  vss nmos_lvt l=20n nfin=1 delvtrand={dkeepbn} asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: keeper

* ============================================================================
* Wire loads
* ============================================================================

Cw_ck   ck   vss {2f*wire*cscale}
Cw_ckn  ckn  vss {2f*wire*cscale}
Cw_tail tail vss {0.15f*wire*cscale}
Cw_tp   tp   vss {0.15f*wire*cscale}
Cw_tn   tn   vss {0.15f*wire*cscale}
Cw_ap   ap   vss {0.15f*wire*cscale}
Cw_am   am   vss {0.15f*wire*cscale}
Cw_apb  apb  vss {0.15f*wire*cscale}
Cw_amb  amb  vss {0.15f*wire*cscale}
Cw_q    q    vss {0.15f*wire*cscale}
Cw_qb   qb   vss {0.15f*wire*cscale}

.ends slicer
