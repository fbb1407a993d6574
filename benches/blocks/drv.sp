drv block bench: driver from its predriver into the trace
* ----------------------------------------------------------------------------
* drv.sp   bench of the driver into the trace and termination
* ----------------------------------------------------------------------------

.include $ROOT/channel/trace3.sp
.param wire=1

* ============================================================================
* Supplies
* ============================================================================
* The source has 10 mohm in series, because a bare source on these models can
* stop a run on its branch current.

Vdrv  vdrvs 0 {vdd}
Rdrv  vdrvs vdrv 10m

* ============================================================================
* Data
* ============================================================================
* Serial bit k opens at 125 ps (k + 1) + 7.5 ps. The stream is 8 zeros,
* 16 ones, 16 zeros and 1100 eight times.

Vd ds 0 pwl(
+ 0.0p 0  1125.0p 0  1140.0p {vdd}  3125.0p {vdd}  3140.0p 0  5125.0p 0
+ 5140.0p {vdd}  5375.0p {vdd}  5390.0p 0  5625.0p 0  5640.0p {vdd}  5875.0p {vdd}
+ 5890.0p 0  6125.0p 0  6140.0p {vdd}  6375.0p {vdd}  6390.0p 0  6625.0p 0
+ 6640.0p {vdd}  6875.0p {vdd}  6890.0p 0  7125.0p 0  7140.0p {vdd}  7375.0p {vdd}
+ 7390.0p 0  7625.0p 0  7640.0p {vdd}  7875.0p {vdd}  7890.0p 0  8125.0p 0
+ 8140.0p {vdd}  8375.0p {vdd}  8390.0p 0  8625.0p 0  8640.0p {vdd}  8875.0p {vdd}
+ 8890.0p 0
+ )
Rd    ds d 100

* ============================================================================
* Predriver, driver, trace and receiver end
* ============================================================================
* The 0 V source reads the driver current. The current pulses into the line
* give the output impedance in each state.

Xpre    d up dn vdrv 0 predrv
Xdrv    up dn pad vdrv 0 drv
Xnpad   pad 0 pad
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

.tran 1p 9782.5p 0 1p

.control
run
* Levels, latency from the first rise
meas tran t_first when v(far)=0.05 rise=1
let latency = t_first - 1.1325e-09
meas tran voh avg v(far) from={2.8825e-09 + latency} to={3.1325e-09 + latency - 20e-12}
meas tran vol avg v(far) from={4.8825e-09 + latency} to={5.1325e-09 + latency - 20e-12}
let swing = voh - vol
let mid = (voh + vol) / 2

* Crossings at mid-swing, last four periods of 1100
meas tran r0 when v(far)=$&mid rise=1 td={7.1325e-09 + latency - 60e-12}
meas tran f0 when v(far)=$&mid fall=1 td={7.3825e-09 + latency - 60e-12}
meas tran r1 when v(far)=$&mid rise=1 td={7.6325e-09 + latency - 60e-12}
meas tran f1 when v(far)=$&mid fall=1 td={7.8825e-09 + latency - 60e-12}
meas tran r2 when v(far)=$&mid rise=1 td={8.1325e-09 + latency - 60e-12}
meas tran f2 when v(far)=$&mid fall=1 td={8.3825e-09 + latency - 60e-12}
meas tran r3 when v(far)=$&mid rise=1 td={8.6325e-09 + latency - 60e-12}
meas tran f3 when v(far)=$&mid fall=1 td={8.8825e-09 + latency - 60e-12}
let cross_skew = 250e-12 - ((f0 - r0) + (f1 - r1) + (f2 - r2) + (f3 - r3)) / 4

* Output impedance in each state
* A 200 uA pulse into the line, one bit long, late in the long runs of ones
* and of zeros. Pad voltage and driver current are read mid-pulse and 127.5 ps
* before and after, so that the slow settling of the line cancels.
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
let cross_diff_ps  = 1e12 * abs(cross_skew)
let cross_skew_ps  = 1e12 * cross_skew
echo "voh_mv = $&voh_mv"
echo "vol_mv = $&vol_mv"
echo "swing_mv = $&swing_mv"
echo "cross_diff_ps = $&cross_diff_ps"
echo "cross_skew_ps = $&cross_skew_ps"
echo "zout_high_ohm = $&zout_high"
echo "zout_low_ohm = $&zout_low"
.endc

.end
