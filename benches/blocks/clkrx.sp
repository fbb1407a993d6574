* ----------------------------------------------------------------------------
* clkrx.sp   clkrx gain, linearity and supply current
* ----------------------------------------------------------------------------

.param wire=1

* ============================================================================
* Source, pad and load
* ============================================================================
* The far end of the clock line is a 50 ohm Thevenin source of 0 to 480 mV
* with 15 ps edges, so the terminated pad swings 0 to 240 mV as at tt.
Vdd   vdd   0    {vdd}
Vrx   vrx   0    {vdd}
Vline line  0    PULSE(0 0.48 0 15p 15p 110p 250p)
Rline line  pad  50
Xterm pad   0    term
Xpad  pad   0    pad

Xrx   pad   ck   vrx 0  clkrx
Xquad ck    i  q  ib  qb  vdd 0  quad

.tran 0.5p 2.5n 0 1p

* ============================================================================
* Figures
* ============================================================================
.control
run
meas tran pad_pp    pp  v(pad)  from=1.5n to=2.5n
meas tran ck_pp     pp  v(ck)   from=1.5n to=2.5n
meas tran ck_mean   avg v(ck)   from=1.5n to=2.5n
meas tran current   avg i(vrx)  from=1.5n to=2.5n
let gain     = ck_pp / pad_pp
let power_uw = -current * @vdd[dc] * 1e6
echo "gain = $&gain"
echo "power_uw = $&power_uw"

* Third harmonic against the fundamental, over four periods
linearize v(pad) v(ck)
let omega  = 2*pi*4e9
let window = (time ge 1.5e-9) * (time lt 2.5e-9)
let share  = mean(window)
let signal = v(ck) * window
let c1 = mean(signal*cos(omega*time)) / share
let s1 = mean(signal*sin(omega*time)) / share
let c3 = mean(signal*cos(3*omega*time)) / share
let s3 = mean(signal*sin(3*omega*time)) / share
let ck_h3_db = db(sqrt((c3^2 + s3^2) / (c1^2 + s1^2)))
let signal = v(pad) * window
let c1 = mean(signal*cos(omega*time)) / share
let s1 = mean(signal*sin(omega*time)) / share
let c3 = mean(signal*cos(3*omega*time)) / share
let s3 = mean(signal*sin(3*omega*time)) / share
let pad_h3_db = db(sqrt((c3^2 + s3^2) / (c1^2 + s1^2)))
echo "ck_h3_db = $&ck_h3_db"
echo "pad_h3_db = $&pad_h3_db"
.endc
.end
