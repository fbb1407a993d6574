txdata block bench: PRBS7 through mux, predriver, driver and trace
* ----------------------------------------------------------------------------
* txdata.sp   bench of the data lane transmitter into the trace
* ----------------------------------------------------------------------------

.include $ROOT/analog/txdata.sp
.include $ROOT/channel/trace3.sp
.param wire=1

* ============================================================================
* Supplies
* ============================================================================
* The predriver and driver sit on vdrv alone, so its current gives their power
* with the termination current. Each source has 10 mohm in series, because
* a bare source on these models can stop a run on its branch current.

Vdd   vdds  0 {vdd}
Rdd   vdds  vdd  10m
Vdrv  vdrvs 0 {vdd}
Rdrv  vdrvs vdrv 10m

* ============================================================================
* TX clock
* ============================================================================

Vck   cks 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
Rck   cks ckr 100
Xckb  ckr ck vdd 0 clkbuf

* ============================================================================
* Data
* ============================================================================
* Serial bit k opens on the source clock edge at 125 ps (k + 1) + 7.5 ps, even
* bits on falling edges (e, ck low) and odd bits on rising edges (o, ck high).
* Each stream changes 30 ps after the opposite clock edge, so it is steady for
* the whole half period in which the mux passes it. The stream is 8 zeros,
* 16 ones, 16 zeros, 1100 eight times on even bits, one zero, 1100 eight times
* on odd bits, then PRBS7 (x^7 + x^6 + 1, seed all ones) from bit 105.

Ve es 0 pwl(
+ 0.0p 0  1037.5p 0  1052.5p {vdd}  3037.5p {vdd}  3052.5p 0  5037.5p 0
+ 5052.5p {vdd}  5287.5p {vdd}  5302.5p 0  5537.5p 0  5552.5p {vdd}  5787.5p {vdd}
+ 5802.5p 0  6037.5p 0  6052.5p {vdd}  6287.5p {vdd}  6302.5p 0  6537.5p 0
+ 6552.5p {vdd}  6787.5p {vdd}  6802.5p 0  7037.5p 0  7052.5p {vdd}  7287.5p {vdd}
+ 7302.5p 0  7537.5p 0  7552.5p {vdd}  7787.5p {vdd}  7802.5p 0  8037.5p 0
+ 8052.5p {vdd}  8287.5p {vdd}  8302.5p 0  8537.5p 0  8552.5p {vdd}  8787.5p {vdd}
+ 8802.5p 0  9287.5p 0  9302.5p {vdd}  9537.5p {vdd}  9552.5p 0  9787.5p 0
+ 9802.5p {vdd}  10037.5p {vdd}  10052.5p 0  10287.5p 0  10302.5p {vdd}  10537.5p {vdd}
+ 10552.5p 0  10787.5p 0  10802.5p {vdd}  11037.5p {vdd}  11052.5p 0  11287.5p 0
+ 11302.5p {vdd}  11537.5p {vdd}  11552.5p 0  11787.5p 0  11802.5p {vdd}  12037.5p {vdd}
+ 12052.5p 0  12287.5p 0  12302.5p {vdd}  12537.5p {vdd}  12552.5p 0  12787.5p 0
+ 12802.5p {vdd}  13037.5p {vdd}  13052.5p 0  13287.5p 0  13302.5p {vdd}  14037.5p {vdd}
+ 14052.5p 0  14787.5p 0  14802.5p {vdd}  15037.5p {vdd}  15052.5p 0  15537.5p 0
+ 15552.5p {vdd}  15787.5p {vdd}  15802.5p 0  16287.5p 0  16302.5p {vdd}  16787.5p {vdd}
+ 16802.5p 0  17037.5p 0  17052.5p {vdd}  17537.5p {vdd}  17552.5p 0  17787.5p 0
+ 17802.5p {vdd}  18037.5p {vdd}  18052.5p 0  18287.5p 0  18302.5p {vdd}  18787.5p {vdd}
+ 18802.5p 0  19037.5p 0  19052.5p {vdd}  20037.5p {vdd}  20052.5p 0  20287.5p 0
+ 20302.5p {vdd}  20787.5p {vdd}  20802.5p 0  21537.5p 0  21552.5p {vdd}  22037.5p {vdd}
+ 22052.5p 0  22287.5p 0  22302.5p {vdd}  22537.5p {vdd}  22552.5p 0  23037.5p 0
+ 23052.5p {vdd}  23287.5p {vdd}  23302.5p 0  23537.5p 0  23552.5p {vdd}  24287.5p {vdd}
+ 24302.5p 0  24537.5p 0  24552.5p {vdd}  25287.5p {vdd}  25302.5p 0  25787.5p 0
+ 25802.5p {vdd}  26287.5p {vdd}  26302.5p 0  26787.5p 0  26802.5p {vdd}  27037.5p {vdd}
+ 27052.5p 0  27287.5p 0  27302.5p {vdd}  27537.5p {vdd}  27552.5p 0  27787.5p 0
+ 27802.5p {vdd}  28037.5p {vdd}  28052.5p 0  28287.5p 0  28302.5p {vdd}
+ )
Re    es e 100
Vo os 0 pwl(
+ 0.0p 0  1162.5p 0  1177.5p {vdd}  3162.5p {vdd}  3177.5p 0  5162.5p 0
+ 5177.5p {vdd}  5412.5p {vdd}  5427.5p 0  5662.5p 0  5677.5p {vdd}  5912.5p {vdd}
+ 5927.5p 0  6162.5p 0  6177.5p {vdd}  6412.5p {vdd}  6427.5p 0  6662.5p 0
+ 6677.5p {vdd}  6912.5p {vdd}  6927.5p 0  7162.5p 0  7177.5p {vdd}  7412.5p {vdd}
+ 7427.5p 0  7662.5p 0  7677.5p {vdd}  7912.5p {vdd}  7927.5p 0  8162.5p 0
+ 8177.5p {vdd}  8412.5p {vdd}  8427.5p 0  8662.5p 0  8677.5p {vdd}  8912.5p {vdd}
+ 8927.5p 0  9162.5p 0  9177.5p {vdd}  9412.5p {vdd}  9427.5p 0  9662.5p 0
+ 9677.5p {vdd}  9912.5p {vdd}  9927.5p 0  10162.5p 0  10177.5p {vdd}  10412.5p {vdd}
+ 10427.5p 0  10662.5p 0  10677.5p {vdd}  10912.5p {vdd}  10927.5p 0  11162.5p 0
+ 11177.5p {vdd}  11412.5p {vdd}  11427.5p 0  11662.5p 0  11677.5p {vdd}  11912.5p {vdd}
+ 11927.5p 0  12162.5p 0  12177.5p {vdd}  12412.5p {vdd}  12427.5p 0  12662.5p 0
+ 12677.5p {vdd}  12912.5p {vdd}  12927.5p 0  13162.5p 0  13177.5p {vdd}  14162.5p {vdd}
+ 14177.5p 0  15662.5p 0  15677.5p {vdd}  15912.5p {vdd}  15927.5p 0  17162.5p 0
+ 17177.5p {vdd}  17662.5p {vdd}  17677.5p 0  18662.5p 0  18677.5p {vdd}  18912.5p {vdd}
+ 18927.5p 0  19162.5p 0  19177.5p {vdd}  19412.5p {vdd}  19427.5p 0  20162.5p 0
+ 20177.5p {vdd}  21162.5p {vdd}  21177.5p 0  21662.5p 0  21677.5p {vdd}  21912.5p {vdd}
+ 21927.5p 0  22662.5p 0  22677.5p {vdd}  22912.5p {vdd}  22927.5p 0  23162.5p 0
+ 23177.5p {vdd}  23662.5p {vdd}  23677.5p 0  24162.5p 0  24177.5p {vdd}  24912.5p {vdd}
+ 24927.5p 0  25162.5p 0  25177.5p {vdd}  25412.5p {vdd}  25427.5p 0  25662.5p 0
+ 25677.5p {vdd}  25912.5p {vdd}  25927.5p 0  26412.5p 0  26427.5p {vdd}  27662.5p {vdd}
+ 27677.5p 0  27912.5p 0  27927.5p {vdd}  28162.5p {vdd}  28177.5p 0  29162.5p 0
+ 29177.5p {vdd}  29912.5p {vdd}  29927.5p 0
+ )
Ro    os o 100

* ============================================================================
* Transmitter, trace and receiver end
* ============================================================================

* The 0 V source reads the driver current. The current pulses into the line
* give the output impedance in each state.

Xtx     e o ck pad vdd vdrv 0 txdata
Vnear   pad line 0
Iprobe  0 line pwl(2257.5p 0u 2267.5p 200u 2382.5p 200u 2392.5p 0u 4257.5p 0u 4267.5p 200u 4382.5p 200u 4392.5p 0u)
Xtrace  first line third first_far far third_far 0 trace3
Xfpad   far 0 pad
Xterm   far 0 term

* Quiet neighbours, held at 50 ohm at the near end as a driver at rest
Rfirst  first 0 50
Rthird  third 0 50
Xfpad1  first_far 0 pad
Xterm1  first_far 0 term
Xfpad3  third_far 0 pad
Xterm3  third_far 0 term

.tran 1p 30282.5p 0 1p
.meas tran term_ohm param='50*rscale'

.control
run
* Levels, latency from the first rise
meas tran t_first when v(far)=0.05 rise=1
let latency = t_first - 1.1325e-09
meas tran voh avg v(far) from={2.8825e-09 + latency} to={3.1325e-09 + latency - 20e-12}
meas tran vol avg v(far) from={4.8825e-09 + latency} to={5.1325e-09 + latency - 20e-12}
let swing = voh - vol
let mid = (voh + vol) / 2
let v20 = vol + 0.2 * swing
let v80 = vol + 0.8 * swing

* Edges, 20 to 80 percent
meas tran tr20 when v(far)=$&v20 rise=1 td={1.1325e-09 + latency - 60e-12}
meas tran tr80 when v(far)=$&v80 rise=1 td={1.1325e-09 + latency - 60e-12}
meas tran tf80 when v(far)=$&v80 fall=1 td={3.1325e-09 + latency - 60e-12}
meas tran tf20 when v(far)=$&v20 fall=1 td={3.1325e-09 + latency - 60e-12}

* Crossings at mid-swing, 1100 on even and on odd bits
meas tran re0 when v(far)=$&mid rise=1 td={7.1325e-09 + latency - 60e-12}
meas tran fe0 when v(far)=$&mid fall=1 td={7.3825e-09 + latency - 60e-12}
meas tran re1 when v(far)=$&mid rise=1 td={7.6325e-09 + latency - 60e-12}
meas tran fe1 when v(far)=$&mid fall=1 td={7.8825e-09 + latency - 60e-12}
meas tran re2 when v(far)=$&mid rise=1 td={8.1325e-09 + latency - 60e-12}
meas tran fe2 when v(far)=$&mid fall=1 td={8.3825e-09 + latency - 60e-12}
meas tran re3 when v(far)=$&mid rise=1 td={8.6325e-09 + latency - 60e-12}
meas tran fe3 when v(far)=$&mid fall=1 td={8.8825e-09 + latency - 60e-12}
let skew_e = 250e-12 - ((fe0 - re0) + (fe1 - re1) + (fe2 - re2) + (fe3 - re3)) / 4
meas tran ro0 when v(far)=$&mid rise=1 td={1.1258e-08 + latency - 60e-12}
meas tran fo0 when v(far)=$&mid fall=1 td={1.1508e-08 + latency - 60e-12}
meas tran ro1 when v(far)=$&mid rise=1 td={1.1758e-08 + latency - 60e-12}
meas tran fo1 when v(far)=$&mid fall=1 td={1.2008e-08 + latency - 60e-12}
meas tran ro2 when v(far)=$&mid rise=1 td={1.2258e-08 + latency - 60e-12}
meas tran fo2 when v(far)=$&mid fall=1 td={1.2508e-08 + latency - 60e-12}
meas tran ro3 when v(far)=$&mid rise=1 td={1.2758e-08 + latency - 60e-12}
meas tran fo3 when v(far)=$&mid fall=1 td={1.3008e-08 + latency - 60e-12}
let skew_o = 250e-12 - ((fo0 - ro0) + (fo1 - ro1) + (fo2 - ro2) + (fo3 - ro3)) / 4
let cross_skew = skew_e
if abs(skew_o) > abs(skew_e)
  let cross_skew = skew_o
end

* Power over one PRBS7 period
let pdrv = -i(vdrv) * v(vdrv)
meas tran power avg pdrv from=1.3308e-08 to=2.9183e-08

* Output impedance in each state
* A 200 uA pulse into the line, one bit long, late in the long runs of ones
* and of zeros. Pad voltage and driver current are read mid-pulse and 127.5 ps
* before and after, so that the slow settling of the line cancels. A DC sweep
* is not used, because it lands on a false operating point with the trace.
meas tran v_high_a find v(pad) at=2.1975e-09
meas tran v_high_b find v(pad) at=2.3250e-09
meas tran v_high_c find v(pad) at=2.4525e-09
meas tran i_high_a find i(vnear) at=2.1975e-09
meas tran i_high_b find i(vnear) at=2.3250e-09
meas tran i_high_c find i(vnear) at=2.4525e-09
let zout_high = -(v_high_b - (v_high_a + v_high_c) / 2) / (i_high_b - (i_high_a + i_high_c) / 2)
meas tran v_low_a find v(pad) at=4.1975e-09
meas tran v_low_b find v(pad) at=4.3250e-09
meas tran v_low_c find v(pad) at=4.4525e-09
meas tran i_low_a find i(vnear) at=4.1975e-09
meas tran i_low_b find i(vnear) at=4.3250e-09
meas tran i_low_c find i(vnear) at=4.4525e-09
let zout_low = -(v_low_b - (v_low_a + v_low_c) / 2) / (i_low_b - (i_low_a + i_low_c) / 2)
* Results
let voh_mv         = 1000 * voh
let vol_mv         = 1000 * vol
let swing_mv       = 1000 * swing
let rise_ps        = 1e12 * (tr80 - tr20)
let fall_ps        = 1e12 * (tf20 - tf80)
let cross_diff_ps  = 1e12 * abs(cross_skew)
let cross_skew_ps  = 1e12 * cross_skew
let latency_ps     = 1e12 * latency
let power_mw       = 1000 * power
echo "voh_mv = $&voh_mv"
echo "vol_mv = $&vol_mv"
echo "swing_mv = $&swing_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "cross_diff_ps = $&cross_diff_ps"
echo "cross_skew_ps = $&cross_skew_ps"
echo "latency_ps = $&latency_ps"
echo "power_mw = $&power_mw"
echo "zout_high_ohm = $&zout_high"
echo "zout_low_ohm = $&zout_low"
.endc

.end
