* ----------------------------------------------------------------------------
* pi.sp   CMOS phase interpolator, quadrant select and 16-step blend
* ----------------------------------------------------------------------------

.subckt pi i q ib qb sel3 sel2 sel1 sel0 wt15 wt14 wt13 wt12 wt11 wt10 wt9 wt8 wt7 wt6 wt5 wt4 wt3 wt2 wt1 wt0 ck ckb vdd vss

* Code k (0 to 63, 3.906 ps a step) has quadrant n = k div 16 and step s = k mod 16.
* sel0 and sel1 put i or ib on line a, sel2 and sel3 put q or qb on line b, and
* each pair is complementary. wt[j] high puts blend unit j on line a, low on line
* b. Unit j sits on the line that the quadrant blends towards when j >= 16 - s,
* so units 15, 14 and on move first in every quadrant.
*   n   sel3..0   line a   line b   blend      wt[j] high for
*   0   0101      i        q        i to q     j <  16 - s
*   1   0110      ib       q        q to ib    j >= 16 - s
*   2   1010      ib       qb       ib to qb   j <  16 - s
*   3   1001      i        qb       qb to i    j >= 16 - s
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* ============================================================================
* Quadrant select
* ============================================================================
* Line a and line b are slowed so far that two edges 62.5 ps apart are both
* still moving when the blend node crosses, which keeps the steps even (R14).
* Each line is slowed by gate capacitance, not by an ideal capacitor. Its value
* follows the devices' corner and not the 20 % spread of the ideal capacitors,
* so the ramp slows at ff, where the drivers are strongest, and an ideal 20 fF
* there gave 64 ps ramps, so short that the blend bent into an S (review M6).
Naip1    aip    i      vdd    vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: tristate pull-up, 8 against 6 fins sets the duty cycle
Naip2    la     sel1   aip    vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: enabled while sel1 is low
Nain2    la     sel0   ain    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: enabled while sel0 is high
Nain1    ain    i      vss    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: edge set by the line capacitor
Naibp1   aibp   ib     vdd    vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: tristate pull-up, 8 against 6 fins sets the duty cycle
Naibp2   la     sel0   aibp   vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: enabled while sel0 is low
Naibn2   la     sel1   aibn   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: enabled while sel1 is high
Naibn1   aibn   ib     vss    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: edge set by the line capacitor
Nlacn    vss    la     vss    vss nmos_lvt l=20n nfin=215 asej={ajn(215)} adej={ajn(215)} psej={pjn(215)} pdej={pjn(215)}  ; 215 fins: gate capacitor on line a, ramps of about 100 ps at tt
Nlacp    vdd    la     vdd    vdd pmos_lvt l=20n nfin=215 asej={ajn(215)} adej={ajn(215)} psej={pjn(215)} pdej={pjn(215)}  ; 215 fins: the pmos half keeps the capacitance even over the swing
Nbqp1    bqp    q      vdd    vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: tristate pull-up, 8 against 6 fins sets the duty cycle
Nbqp2    lb     sel3   bqp    vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: enabled while sel3 is low
Nbqn2    lb     sel2   bqn    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: enabled while sel2 is high
Nbqn1    bqn    q      vss    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: edge set by the line capacitor
Nbqbp1   bqbp   qb     vdd    vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: tristate pull-up, 8 against 6 fins sets the duty cycle
Nbqbp2   lb     sel2   bqbp   vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: enabled while sel2 is low
Nbqbn2   lb     sel3   bqbn   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: enabled while sel3 is high
Nbqbn1   bqbn   qb     vss    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: edge set by the line capacitor
Nlbcn    vss    lb     vss    vss nmos_lvt l=20n nfin=215 asej={ajn(215)} adej={ajn(215)} psej={pjn(215)} pdej={pjn(215)}  ; 215 fins: gate capacitor on line b, as on line a
Nlbcp    vdd    lb     vdd    vdd pmos_lvt l=20n nfin=215 asej={ajn(215)} adej={ajn(215)} psej={pjn(215)} pdej={pjn(215)}  ; 215 fins: the pmos half keeps the capacitance even over the swing

* ============================================================================
* Blend, 16 units into mix
* ============================================================================
* Unit 0
Nw0p     wb0    wt0    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static weight inverter
Nw0n     wb0    wt0    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: static weight inverter
Na0p1    ua0p   la     vdd    vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: units 0 to 2 switch last and carry the larger share
Na0p2    mix    wb0    ua0p   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Na0n2    mix    wt0    ua0n   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Na0n1    ua0n   la     vss    vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb0p1    ub0p   lb     vdd    vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb0p2    mix    wt0    ub0p   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb0n2    mix    wb0    ub0n   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb0n1    ub0n   lb     vss    vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
* Unit 1
Nw1p     wb1    wt1    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw1n     wb1    wt1    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na1p1    ua1p   la     vdd    vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Na1p2    mix    wb1    ua1p   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Na1n2    mix    wt1    ua1n   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Na1n1    ua1n   la     vss    vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb1p1    ub1p   lb     vdd    vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb1p2    mix    wt1    ub1p   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb1n2    mix    wb1    ub1n   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb1n1    ub1n   lb     vss    vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
* Unit 2
Nw2p     wb2    wt2    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw2n     wb2    wt2    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na2p1    ua2p   la     vdd    vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Na2p2    mix    wb2    ua2p   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Na2n2    mix    wt2    ua2n   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Na2n1    ua2n   la     vss    vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb2p1    ub2p   lb     vdd    vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb2p2    mix    wt2    ub2p   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb2n2    mix    wb2    ub2n   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nb2n1    ub2n   lb     vss    vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
* Unit 3
Nw3p     wb3    wt3    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw3n     wb3    wt3    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na3p1    ua3p   la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: a fourth 4-fin unit made the step into code 13 the largest at tt, ss and ff
Na3p2    mix    wb3    ua3p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na3n2    mix    wt3    ua3n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na3n1    ua3n   la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb3p1    ub3p   lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb3p2    mix    wt3    ub3p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb3n2    mix    wb3    ub3n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb3n1    ub3n   lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 4
Nw4p     wb4    wt4    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw4n     wb4    wt4    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na4p1    ua4p   la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: the first units to switch carry less, so the steps stay even
Na4p2    mix    wb4    ua4p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na4n2    mix    wt4    ua4n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na4n1    ua4n   la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb4p1    ub4p   lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb4p2    mix    wt4    ub4p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb4n2    mix    wb4    ub4n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb4n1    ub4n   lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 5
Nw5p     wb5    wt5    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw5n     wb5    wt5    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na5p1    ua5p   la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na5p2    mix    wb5    ua5p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na5n2    mix    wt5    ua5n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na5n1    ua5n   la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb5p1    ub5p   lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb5p2    mix    wt5    ub5p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb5n2    mix    wb5    ub5n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb5n1    ub5n   lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 6
Nw6p     wb6    wt6    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw6n     wb6    wt6    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na6p1    ua6p   la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na6p2    mix    wb6    ua6p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na6n2    mix    wt6    ua6n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na6n1    ua6n   la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb6p1    ub6p   lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb6p2    mix    wt6    ub6p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb6n2    mix    wb6    ub6n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb6n1    ub6n   lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 7
Nw7p     wb7    wt7    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw7n     wb7    wt7    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na7p1    ua7p   la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na7p2    mix    wb7    ua7p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na7n2    mix    wt7    ua7n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na7n1    ua7n   la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb7p1    ub7p   lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb7p2    mix    wt7    ub7p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb7n2    mix    wb7    ub7n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb7n1    ub7n   lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 8
Nw8p     wb8    wt8    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw8n     wb8    wt8    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na8p1    ua8p   la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na8p2    mix    wb8    ua8p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na8n2    mix    wt8    ua8n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na8n1    ua8n   la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb8p1    ub8p   lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb8p2    mix    wt8    ub8p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb8n2    mix    wb8    ub8n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb8n1    ub8n   lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 9
Nw9p     wb9    wt9    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw9n     wb9    wt9    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na9p1    ua9p   la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na9p2    mix    wb9    ua9p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na9n2    mix    wt9    ua9n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na9n1    ua9n   la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb9p1    ub9p   lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb9p2    mix    wt9    ub9p   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb9n2    mix    wb9    ub9n   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb9n1    ub9n   lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 10
Nw10p    wb10   wt10   vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw10n    wb10   wt10   vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na10p1   ua10p  la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na10p2   mix    wb10   ua10p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na10n2   mix    wt10   ua10n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na10n1   ua10n  la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb10p1   ub10p  lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb10p2   mix    wt10   ub10p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb10n2   mix    wb10   ub10n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb10n1   ub10n  lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 11
Nw11p    wb11   wt11   vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw11n    wb11   wt11   vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na11p1   ua11p  la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na11p2   mix    wb11   ua11p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na11n2   mix    wt11   ua11n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na11n1   ua11n  la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb11p1   ub11p  lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb11p2   mix    wt11   ub11p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb11n2   mix    wb11   ub11n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb11n1   ub11n  lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 12
Nw12p    wb12   wt12   vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw12n    wb12   wt12   vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na12p1   ua12p  la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na12p2   mix    wb12   ua12p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na12n2   mix    wt12   ua12n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na12n1   ua12n  la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb12p1   ub12p  lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb12p2   mix    wt12   ub12p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb12n2   mix    wb12   ub12n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb12n1   ub12n  lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 13
Nw13p    wb13   wt13   vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw13n    wb13   wt13   vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na13p1   ua13p  la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na13p2   mix    wb13   ua13p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na13n2   mix    wt13   ua13n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na13n1   ua13n  la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb13p1   ub13p  lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb13p2   mix    wt13   ub13p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb13n2   mix    wb13   ub13n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb13n1   ub13n  lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 14
Nw14p    wb14   wt14   vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw14n    wb14   wt14   vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na14p1   ua14p  la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na14p2   mix    wb14   ua14p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na14n2   mix    wt14   ua14n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na14n1   ua14n  la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb14p1   ub14p  lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb14p2   mix    wt14   ub14p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb14n2   mix    wb14   ub14n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb14n1   ub14n  lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
* Unit 15
Nw15p    wb15   wt15   vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nw15n    wb15   wt15   vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Na15p1   ua15p  la     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na15p2   mix    wb15   ua15p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na15n2   mix    wt15   ua15n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Na15n1   ua15n  la     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb15p1   ub15p  lb     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb15p2   mix    wt15   ub15p  vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb15n2   mix    wb15   ub15n  vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nb15n1   ub15n  lb     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Cmix mix vss {12f*cscale}   ; 12 fF: blend node slewed by the unit currents

* ============================================================================
* Output, complementary ck and ckb
* ============================================================================
* AC coupling to a replica bias
* The blend node is a triangle that does not reach the rails, and its mean
* leaves the trip point with the pull-up to pull-down ratio. Coupling it into a
* stage biased at its own trip point slices it at its mean. Its rising and
* falling ramps still differ with code and corner, so the duty loop below
* sets ck's high time.
Cco  mix  mixg  {10f*cscale}   ; 10 fF: 0.9 of the blend swing reaches the gate
Rbo  vb   mixg  {10k*rscale}   ; 10 kohm: settles within 1 ns
Nrp      vb     vb     vdd    vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: replica of the first output stage
Nrn      vb     vb     vss    vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the pmos
No1p     mixb   mixg   vdd    vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: squares the blend edge
No1n     mixb   mixg   vss    vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the pmos
* Splitter, pass gate against inverter
Nsgn     sp     vdd    mixb   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: pass gate, delay of the inverter beside it
Nsgp     sp     vss    mixb   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: pass gate, pmos half
Nsip     sm     mixb   vdd    vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: inverting half of the splitter
Nsin     sm     mixb   vss    vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the pmos
Nsxp     sm     sp     vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, pulls the split edges together
Nsxn     sm     sp     vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
Nsyp     sp     sm     vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, the other way
Nsyn     sp     sm     vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
* Loads of the splitter
* The splitter's keepers reach back into mixb through the pass gate and give
* the slice a little hysteresis, which evens the steps. Each half therefore
* keeps the 6-fin load that the drivers gave it.
Nt1p     st     sp     vdd    vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: first trim stage, the load that the driver was
Nt1n     st     sp     vss    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos
Nldp     vdd    sm     vdd    vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: dummy gate, the same load on sm
Nldn     vss    sm     vss    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: dummy gate, nmos half
* Falling-edge trim
* The duty loop's control voltage starves the pull-up of the second trim
* stage, whose rise becomes ck's fall and ckb's rise. Its input edges are
* sharp, so the control moves no trip point on the rising edge's path.
Nt2s     tm     dc     vdd    vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: starves the pull-up from the loop's control voltage
Nt2p     te     st     tm     vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: switch in series with the starving device
Nt2n     te     st     vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: slow on purpose, so the trim can move ck's fall both ways
* Second splitter, pass gate against inverter
Nugn     up     vdd    te     vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: pass gate, delay of the inverter beside it
Nugp     up     vss    te     vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: pass gate, pmos half
Nuip     um     te     vdd    vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: inverting half of the splitter
Nuin     um     te     vss    vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the pmos
Nuxp     um     up     vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, pulls the split edges together
Nuxn     um     up     vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
Nuyp     up     um     vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, the other way
Nuyn     up     um     vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
* Drivers
Nckp     ck     up     vdd    vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: slicer clock, 2 fF wire and div2 in 10 ps
Nckn     ck     up     vss    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos
Nkbp     ckb    um     vdd    vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: same drive as ck
Nkbn     ckb    um     vss    vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos
Nkxp     ckb    ck     vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled output pair
Nkxn     ckb    ck     vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
Nkyp     ck     ckb    vdd    vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, the other way
Nkyn     ck     ckb    vss    vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper

* ============================================================================
* Duty loop
* ============================================================================
* A charge pump sources into the control voltage while ck is low and sinks
* while it is high, so it rests when ck's high time is half a period. Its
* sources mirror a replica of the same stacks with the switches held on, and
* the trim's sizes put the control near the replica's voltage at every corner,
* where the two stacks' currents match.
* The loop holds the mean duty of the last periods. A code held for two
* periods leaves the edge that crossed the code change in that mean, so read
* the settled duty on codes held for eight periods.
Nc1p     ckx    ck     vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: sense buffer, loaded by the pump switches only
Nc1n     ckx    ck     vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: matches the pmos
Nc2p     cks    ckx    vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: restores ck's polarity
Nc2n     cks    ckx    vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: matches the pmos
* Replica
Nrsp     r1     vss    vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: up switch, held on
Nrap     r2     vr     r1     vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: up source, two in series as in the pump
Nrbp     vr     vr     r2     vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: second of the series pair
Nrbn     vr     vr     r3     vss nmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: down source, two in series as in the pump
Nran     r3     vr     r4     vss nmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: second of the series pair
Nrsn     r4     vdd    vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: down switch, held on
Cvr  vr   vss  {20f*cscale}   ; 20 fF: holds the replica against the pump's coupling
* Pump
Nqwp     q1     cks    vdd    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: up switch at the rail, on while ck is low
Nqap     q2     vr     q1     vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: series pair, high output resistance
Nqbp     dc     vr     q2     vdd pmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: second of the series pair
Nqbn     dc     vr     q3     vss nmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: series pair, high output resistance
Nqan     q3     vr     q4     vss nmos_lvt l=20n nfin=8 asej={ajn(8)} adej={ajn(8)} psej={pjn(8)} pdej={pjn(8)}  ; 8 fins: second of the series pair
Nqwn     q4     cks    vss    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: down switch at the rail, on while ck is high
Cint dc   vss  {15f*cscale}   ; 15 fF: settles in a few periods at tt and ff, 5 fF rang at ff every other period
Rlk  dc   vr   {1Meg*rscale}  ; 1 Mohm: starts the control at the replica's voltage

* Wire loads
Cw_aip   aip   vss {0.15f*wire*cscale}
Cw_ain   ain   vss {0.15f*wire*cscale}
Cw_aibp  aibp  vss {0.15f*wire*cscale}
Cw_aibn  aibn  vss {0.15f*wire*cscale}
Cw_bqp   bqp   vss {0.15f*wire*cscale}
Cw_bqn   bqn   vss {0.15f*wire*cscale}
Cw_bqbp  bqbp  vss {0.15f*wire*cscale}
Cw_bqbn  bqbn  vss {0.15f*wire*cscale}
Cw_la    la    vss {0.15f*wire*cscale}
Cw_lb    lb    vss {0.15f*wire*cscale}
Cw_wb0   wb0   vss {0.15f*wire*cscale}
Cw_ua0p  ua0p  vss {0.15f*wire*cscale}
Cw_ua0n  ua0n  vss {0.15f*wire*cscale}
Cw_ub0p  ub0p  vss {0.15f*wire*cscale}
Cw_ub0n  ub0n  vss {0.15f*wire*cscale}
Cw_wb1   wb1   vss {0.15f*wire*cscale}
Cw_ua1p  ua1p  vss {0.15f*wire*cscale}
Cw_ua1n  ua1n  vss {0.15f*wire*cscale}
Cw_ub1p  ub1p  vss {0.15f*wire*cscale}
Cw_ub1n  ub1n  vss {0.15f*wire*cscale}
Cw_wb2   wb2   vss {0.15f*wire*cscale}
Cw_ua2p  ua2p  vss {0.15f*wire*cscale}
Cw_ua2n  ua2n  vss {0.15f*wire*cscale}
Cw_ub2p  ub2p  vss {0.15f*wire*cscale}
Cw_ub2n  ub2n  vss {0.15f*wire*cscale}
Cw_wb3   wb3   vss {0.15f*wire*cscale}
Cw_ua3p  ua3p  vss {0.15f*wire*cscale}
Cw_ua3n  ua3n  vss {0.15f*wire*cscale}
Cw_ub3p  ub3p  vss {0.15f*wire*cscale}
Cw_ub3n  ub3n  vss {0.15f*wire*cscale}
Cw_wb4   wb4   vss {0.15f*wire*cscale}
Cw_ua4p  ua4p  vss {0.15f*wire*cscale}
Cw_ua4n  ua4n  vss {0.15f*wire*cscale}
Cw_ub4p  ub4p  vss {0.15f*wire*cscale}
Cw_ub4n  ub4n  vss {0.15f*wire*cscale}
Cw_wb5   wb5   vss {0.15f*wire*cscale}
Cw_ua5p  ua5p  vss {0.15f*wire*cscale}
Cw_ua5n  ua5n  vss {0.15f*wire*cscale}
Cw_ub5p  ub5p  vss {0.15f*wire*cscale}
Cw_ub5n  ub5n  vss {0.15f*wire*cscale}
Cw_wb6   wb6   vss {0.15f*wire*cscale}
Cw_ua6p  ua6p  vss {0.15f*wire*cscale}
Cw_ua6n  ua6n  vss {0.15f*wire*cscale}
Cw_ub6p  ub6p  vss {0.15f*wire*cscale}
Cw_ub6n  ub6n  vss {0.15f*wire*cscale}
Cw_wb7   wb7   vss {0.15f*wire*cscale}
Cw_ua7p  ua7p  vss {0.15f*wire*cscale}
Cw_ua7n  ua7n  vss {0.15f*wire*cscale}
Cw_ub7p  ub7p  vss {0.15f*wire*cscale}
Cw_ub7n  ub7n  vss {0.15f*wire*cscale}
Cw_wb8   wb8   vss {0.15f*wire*cscale}
Cw_ua8p  ua8p  vss {0.15f*wire*cscale}
Cw_ua8n  ua8n  vss {0.15f*wire*cscale}
Cw_ub8p  ub8p  vss {0.15f*wire*cscale}
Cw_ub8n  ub8n  vss {0.15f*wire*cscale}
Cw_wb9   wb9   vss {0.15f*wire*cscale}
Cw_ua9p  ua9p  vss {0.15f*wire*cscale}
Cw_ua9n  ua9n  vss {0.15f*wire*cscale}
Cw_ub9p  ub9p  vss {0.15f*wire*cscale}
Cw_ub9n  ub9n  vss {0.15f*wire*cscale}
Cw_wb10  wb10  vss {0.15f*wire*cscale}
Cw_ua10p ua10p vss {0.15f*wire*cscale}
Cw_ua10n ua10n vss {0.15f*wire*cscale}
Cw_ub10p ub10p vss {0.15f*wire*cscale}
Cw_ub10n ub10n vss {0.15f*wire*cscale}
Cw_wb11  wb11  vss {0.15f*wire*cscale}
Cw_ua11p ua11p vss {0.15f*wire*cscale}
Cw_ua11n ua11n vss {0.15f*wire*cscale}
Cw_ub11p ub11p vss {0.15f*wire*cscale}
Cw_ub11n ub11n vss {0.15f*wire*cscale}
Cw_wb12  wb12  vss {0.15f*wire*cscale}
Cw_ua12p ua12p vss {0.15f*wire*cscale}
Cw_ua12n ua12n vss {0.15f*wire*cscale}
Cw_ub12p ub12p vss {0.15f*wire*cscale}
Cw_ub12n ub12n vss {0.15f*wire*cscale}
Cw_wb13  wb13  vss {0.15f*wire*cscale}
Cw_ua13p ua13p vss {0.15f*wire*cscale}
Cw_ua13n ua13n vss {0.15f*wire*cscale}
Cw_ub13p ub13p vss {0.15f*wire*cscale}
Cw_ub13n ub13n vss {0.15f*wire*cscale}
Cw_wb14  wb14  vss {0.15f*wire*cscale}
Cw_ua14p ua14p vss {0.15f*wire*cscale}
Cw_ua14n ua14n vss {0.15f*wire*cscale}
Cw_ub14p ub14p vss {0.15f*wire*cscale}
Cw_ub14n ub14n vss {0.15f*wire*cscale}
Cw_wb15  wb15  vss {0.15f*wire*cscale}
Cw_ua15p ua15p vss {0.15f*wire*cscale}
Cw_ua15n ua15n vss {0.15f*wire*cscale}
Cw_ub15p ub15p vss {0.15f*wire*cscale}
Cw_ub15n ub15n vss {0.15f*wire*cscale}
Cw_mix   mix   vss {0.15f*wire*cscale}
Cw_mixg  mixg  vss {0.15f*wire*cscale}
Cw_vb    vb    vss {0.15f*wire*cscale}
Cw_mixb  mixb  vss {0.15f*wire*cscale}
Cw_sp    sp    vss {0.15f*wire*cscale}
Cw_sm    sm    vss {0.15f*wire*cscale}
Cw_ck    ck    vss {0.15f*wire*cscale}
Cw_ckb   ckb   vss {0.15f*wire*cscale}
Cw_st   st     vss {0.15f*wire*cscale}
Cw_tm   tm     vss {0.15f*wire*cscale}
Cw_te   te     vss {0.15f*wire*cscale}
Cw_up   up     vss {0.15f*wire*cscale}
Cw_um   um     vss {0.15f*wire*cscale}
Cw_dc   dc     vss {0.15f*wire*cscale}
Cw_ckx  ckx    vss {0.15f*wire*cscale}
Cw_cks  cks    vss {0.15f*wire*cscale}
Cw_vr   vr     vss {0.15f*wire*cscale}
Cw_r1   r1     vss {0.15f*wire*cscale}
Cw_r2   r2     vss {0.15f*wire*cscale}
Cw_r3   r3     vss {0.15f*wire*cscale}
Cw_r4   r4     vss {0.15f*wire*cscale}
Cw_q1   q1     vss {0.15f*wire*cscale}
Cw_q2   q2     vss {0.15f*wire*cscale}
Cw_q3   q3     vss {0.15f*wire*cscale}
Cw_q4   q4     vss {0.15f*wire*cscale}
.ends pi
