* ----------------------------------------------------------------------------
* quad.sp   low-pass, RC-CR quadrature and four limiter chains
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
Ni5p   i     i4m   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: drives the clkbuf tree
Ni5n   i     i4m   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos, trip near mid-rail
Ni5bp  ib    i4p   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: same load as i
Ni5bn  ib    i4p   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos, trip near mid-rail
Ni5xp  ib    i     vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled output pair
Ni5xn  ib    i     vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
Ni5yp  i     ib    vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, the other way
Ni5yn  i     ib    vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper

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
Nq5p   q     q4m   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: drives the clkbuf tree
Nq5n   q     q4m   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos, trip near mid-rail
Nq5bp  qb    q4p   vdd   vdd pmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: same load as q
Nq5bn  qb    q4p   vss   vss nmos_lvt l=20n nfin=6 asej={ajn(6)} adej={ajn(6)} psej={pjn(6)} pdej={pjn(6)}  ; 6 fins: matches the pmos, trip near mid-rail
Nq5xp  qb    q     vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled output pair
Nq5xn  qb    q     vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper
Nq5yp  q     qb    vdd   vdd pmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: cross-coupled, the other way
Nq5yn  q     qb    vss   vss nmos_lvt l=20n nfin=1 asej={ajn(1)} adej={ajn(1)} psej={pjn(1)} pdej={pjn(1)}  ; 1 fin: weak keeper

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
Cw_i    i    vss {0.15f*wire*cscale}
Cw_ib   ib   vss {0.15f*wire*cscale}
Cw_q    q    vss {0.15f*wire*cscale}
Cw_qb   qb   vss {0.15f*wire*cscale}
.ends quad
