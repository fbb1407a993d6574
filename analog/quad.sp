* ----------------------------------------------------------------------------
* quad.sp   low-pass, RC-CR quadrature, limiters and phase averaging
* ----------------------------------------------------------------------------

.subckt quad ck i q ib qb vdd vss
.func ajn(n) {n*27n*44n}
.func pjn(n) {2*(n*27n+44n)}

* Two-pole low-pass, a passive pole and a buffered one
R1   ck   lp1  {500*rscale}     ; 500 ohm and 60 fF: first pole at 5.3 GHz
C1   lp1  vss  {60f*cscale}
Rfa  lp2  lp1  {3000*rscale}   ; 3 kohm: shunt feedback keeps the buffer linear
Nap    lp2   lp1   vdd   vdd pmos_lvt l=20n nfin=20 asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)}  ; 20 fins: linear buffer, gain near 2 at tt into the 1 kohm RC-CR
Nan    lp2   lp1   vss   vss nmos_lvt l=20n nfin=20 asej={ajn(20)} adej={ajn(20)} psej={pjn(20)} pdej={pjn(20)}  ; 20 fins: matches the pmos, trip near mid-rail
C2   lp2  vss  {20f*cscale}   ; 20 fF with the buffer output: second pole near 4 GHz

* RC-CR, 1/(2 pi R C) = 4 GHz
* Both taps carry the same limiter input, so their ratio stays j w R C and the
* quadrature is exact at any load. Only the amplitudes part with R C, by up to
* 1.44 at ss and 0.64 at ff.
Rrc  lp2  y    {1000*rscale}     ; RC tap lags, feeds q
Crc  y    vss  {39.8f*cscale}
Ccr  lp2  x    {39.8f*cscale}  ; CR tap leads, feeds i
Rcr  x    vss  {1000*rscale}

* Bias replica
* A replica sets the limiter gate bias because a self-bias resistor averages the
* clipped output, whose mean leaves the trip point and skews the duty cycle.
Nrp    vb    vb    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: same ratio as the first limiter stage, so the same trip
Nrn    vb    vb    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos, trip near mid-rail

* Limiter chain of i and ib
Cci  x  i0  {20f*cscale}   ; 20 fF: AC coupling, large against the gate
Rbi  vb  i0  {10k*rscale}  ; 10 kohm: high-pass corner near 0.8 GHz
Ni1p   i1    i0    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: first gain stage on the tap
Ni1n   i1    i0    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos, trip near mid-rail
Ni2p   i2    i1    vdd   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: second gain stage
Ni2n   i2    i1    vss   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: matches the pmos, trip near mid-rail
Ni3p   i3    i2    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: squares the edge, drives the splitter
Ni3n   i3    i2    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos, trip near mid-rail
* Splitter, pass gate against inverter
Nign   i4p   vdd   i3    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: pass gate, delay of the inverter beside it
Nigp   i4p   vss   i3    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: pass gate, pmos half
Ni4p   i4m   i3    vdd   vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: inverting half of the splitter
Ni4n   i4m   i3    vss   vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the pmos, trip near mid-rail
Ni4xp  i4m   i4p   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, pulls the split edges together
Ni4xn  i4m   i4p   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
Ni4yp  i4p   i4m   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, the other way
Ni4yn  i4p   i4m   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
* Outputs
Ni5p   ia    i4m   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: sharp edges into the averaging resistors
Ni5n   ia    i4m   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos, trip near mid-rail
Ni5bp  iba   i4p   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: same load as i
Ni5bn  iba   i4p   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos, trip near mid-rail
Ni5xp  iba   ia    vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled output pair
Ni5xn  iba   ia    vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
Ni5yp  ia    iba   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, the other way
Ni5yn  ia    iba   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper

* Limiter chain of q and qb
Ccq  y  q0  {20f*cscale}   ; 20 fF: AC coupling, large against the gate
Rbq  vb  q0  {10k*rscale}  ; 10 kohm: high-pass corner near 0.8 GHz
Nq1p   q1    q0    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: first gain stage on the tap
Nq1n   q1    q0    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos, trip near mid-rail
Nq2p   q2    q1    vdd   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: second gain stage
Nq2n   q2    q1    vss   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: matches the pmos, trip near mid-rail
Nq3p   q3    q2    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: squares the edge, drives the splitter
Nq3n   q3    q2    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos, trip near mid-rail
* Splitter, pass gate against inverter
Nqgn   q4p   vdd   q3    vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: pass gate, delay of the inverter beside it
Nqgp   q4p   vss   q3    vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: pass gate, pmos half
Nq4p   q4m   q3    vdd   vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: inverting half of the splitter
Nq4n   q4m   q3    vss   vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: matches the pmos, trip near mid-rail
Nq4xp  q4m   q4p   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, pulls the split edges together
Nq4xn  q4m   q4p   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
Nq4yp  q4p   q4m   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, the other way
Nq4yn  q4p   q4m   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
* Outputs
Nq5p   qa    q4m   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: sharp edges into the averaging resistors
Nq5n   qa    q4m   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos, trip near mid-rail
Nq5bp  qba   q4p   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: same load as q
Nq5bn  qba   q4p   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos, trip near mid-rail
Nq5xp  qba   qa    vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled output pair
Nq5xn  qba   qa    vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
Nq5yp  qa    qba   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, the other way
Nq5yn  qa    qba   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper

* ============================================================================
* Phase averaging
* ============================================================================
* The limiters turn the RC-CR's amplitude split (0.64 to 1.44 of the corners'
* R C) into delay, so i to q and q to ib alternate short and long by several
* ps. The true and complement outputs of one chain are half a period apart at
* their centres, so the mean of two neighbouring phases moves every phase by
* half of the alternating error, in opposite directions, and cancels it. Each
* mean is the low-pass sum of two rail-to-rail outputs of equal amplitude,
* sliced at its own mean by a chain as above.
Ris1  ia    is    {8k*rscale}   ; 8 kohm and 20 fF: 80 ps, a rounded wave of 0.2 V at tt
Ris2  qa    is    {8k*rscale}
Cis   is    vss   {20f*cscale}
Rqs1  qa    qs    {8k*rscale}
Rqs2  iba   qs    {8k*rscale}
Cqs   qs    vss   {20f*cscale}
* Two dummy sums give iba and qba the same two resistor loads as ia and qa.
Rds1  iba   ds    {8k*rscale}
Rds2  qba   ds    {8k*rscale}
Cds   ds    vss   {20f*cscale}
Res1  qba   es    {8k*rscale}
Res2  ia    es    {8k*rscale}
Ces   es    vss   {20f*cscale}

* Bias replica of the averaged chains
* A replica of their own keeps the other chains' ripple off their bias.
Nrvp    vbv    vbv    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: same ratio as the first stage, so the same trip
Nrvn    vbv    vbv    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos
Cvbv    vbv    vss    {40f*cscale}   ; 40 fF: holds the bias against the coupled ripple

* Averaged chain of i and ib
Civ   is    iv0   {20f*cscale}   ; 20 fF: AC coupling, large against the gate
Rivb  vbv   iv0   {5k*rscale}    ; 5 kohm: settles within the clock lane's start-up
Niv1p   iv1    iv0    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: first gain stage, as in the tap chains
Niv1n   iv1    iv0    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: matches the pmos, trip near mid-rail
Niv2p   iv2    iv1    vdd   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: second gain stage
Niv2n   iv2    iv1    vss   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Niv3p   iv3    iv2    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}  ; 4 fins: squares the edge, drives the splitter
Niv3n   iv3    iv2    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nivgn   iv4p   vdd    iv3   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}  ; 2 fins: pass gate, delay of the inverter beside it
Nivgp   iv4p   vss    iv3   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Niv4p   iv4m   iv3    vdd   vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}  ; 3 fins: inverting half of the splitter
Niv4n   iv4m   iv3    vss   vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}
Niv4xp  iv4m   iv4p   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, pulls the split edges together
Niv4xn  iv4m   iv4p   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Niv4yp  iv4p   iv4m   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Niv4yn  iv4p   iv4m   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Niv5p   i      iv4m   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: drives the clkbuf tree
Niv5n   i      iv4m   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}
Niv5bp  ib     iv4p   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: same load as the true output
Niv5bn  ib     iv4p   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}
Niv5xp  ib     i      vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled output pair
Niv5xn  ib     i      vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Niv5yp  i      ib     vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Niv5yn  i      ib     vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}

* Averaged chain of q and qb
Cqv   qs    qv0   {20f*cscale}
Rqvb  vbv   qv0   {5k*rscale}
Nqv1p   qv1    qv0    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nqv1n   qv1    qv0    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nqv2p   qv2    qv1    vdd   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nqv2n   qv2    qv1    vss   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nqv3p   qv3    qv2    vdd   vdd pmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nqv3n   qv3    qv2    vss   vss nmos_lvt l=20n nfin=4 asej={ajn(4)} adej={ajn(4)} psej={pjn(4)} pdej={pjn(4)}
Nqvgn   qv4p   vdd    qv3   vss nmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nqvgp   qv4p   vss    qv3   vdd pmos_lvt l=20n nfin=2 asej={ajn(2)} adej={ajn(2)} psej={pjn(2)} pdej={pjn(2)}
Nqv4p   qv4m   qv3    vdd   vdd pmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}
Nqv4n   qv4m   qv3    vss   vss nmos_lvt l=20n nfin=3 asej={ajn(3)} adej={ajn(3)} psej={pjn(3)} pdej={pjn(3)}
Nqv4xp  qv4m   qv4p   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nqv4xn  qv4m   qv4p   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nqv4yp  qv4p   qv4m   vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nqv4yn  qv4p   qv4m   vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nqv5p   q      qv4m   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}
Nqv5n   q      qv4m   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}
Nqv5bp  qb     qv4p   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}
Nqv5bn  qb     qv4p   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}
Nqv5xp  qb     q      vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nqv5xn  qb     q      vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nqv5yp  q      qb     vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}
Nqv5yn  q      qb     vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}

* Wire loads
Cw_lp1  lp1  vss {0.15f*wire*cscale}
Cw_lp2  lp2  vss {0.15f*wire*cscale}
Cw_x    x    vss {0.15f*wire*cscale}
Cw_y    y    vss {0.15f*wire*cscale}
Cw_vb   vb   vss {0.15f*wire*cscale}
Cw_i0   i0   vss {0.15f*wire*cscale}
Cw_i1   i1   vss {0.15f*wire*cscale}
Cw_i2   i2   vss {0.15f*wire*cscale}
Cw_i3   i3   vss {0.15f*wire*cscale}
Cw_i4p  i4p  vss {0.15f*wire*cscale}
Cw_i4m  i4m  vss {0.15f*wire*cscale}
Cw_q0   q0   vss {0.15f*wire*cscale}
Cw_q1   q1   vss {0.15f*wire*cscale}
Cw_q2   q2   vss {0.15f*wire*cscale}
Cw_q3   q3   vss {0.15f*wire*cscale}
Cw_q4p  q4p  vss {0.15f*wire*cscale}
Cw_q4m  q4m  vss {0.15f*wire*cscale}
Cw_ia   ia   vss {0.15f*wire*cscale}
Cw_iba  iba  vss {0.15f*wire*cscale}
Cw_qa   qa   vss {0.15f*wire*cscale}
Cw_qba  qba  vss {0.15f*wire*cscale}
Cw_is    is    vss {0.15f*wire*cscale}
Cw_qs    qs    vss {0.15f*wire*cscale}
Cw_ds    ds    vss {0.15f*wire*cscale}
Cw_es    es    vss {0.15f*wire*cscale}
Cw_vbv   vbv   vss {0.15f*wire*cscale}
Cw_iv0   iv0   vss {0.15f*wire*cscale}
Cw_iv1   iv1   vss {0.15f*wire*cscale}
Cw_iv2   iv2   vss {0.15f*wire*cscale}
Cw_iv3   iv3   vss {0.15f*wire*cscale}
Cw_iv4p  iv4p  vss {0.15f*wire*cscale}
Cw_iv4m  iv4m  vss {0.15f*wire*cscale}
Cw_qv0   qv0   vss {0.15f*wire*cscale}
Cw_qv1   qv1   vss {0.15f*wire*cscale}
Cw_qv2   qv2   vss {0.15f*wire*cscale}
Cw_qv3   qv3   vss {0.15f*wire*cscale}
Cw_qv4p  qv4p  vss {0.15f*wire*cscale}
Cw_qv4m  qv4m  vss {0.15f*wire*cscale}
Cw_i    i    vss {0.15f*wire*cscale}
Cw_ib   ib   vss {0.15f*wire*cscale}
Cw_q    q    vss {0.15f*wire*cscale}
Cw_qb   qb   vss {0.15f*wire*cscale}
.ends quad
