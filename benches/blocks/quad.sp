* ----------------------------------------------------------------------------
* quad.sp   quad low-pass harmonics, phase spacing and duty cycle
* ----------------------------------------------------------------------------

.param wire=1

* ============================================================================
* Source, receiver and loads
* ============================================================================
Vdd   vdd   0    {vdd}
Vq    vq    0    {vdd}
Vline line  0    PULSE(0 0.48 0 15p 15p 110p 250p)
Rline line  pad  50
Xterm pad   0    term
Xpad  pad   0    pad
Xrx   pad   ck   vdd 0  clkrx

Xquad ck    i  q  ib  qb  vq 0  quad

* Next stage, the first buffer of the tree
Xbi   i   bi   vdd 0  clkbuf
Xbq   q   bq   vdd 0  clkbuf
Xbib  ib  bib  vdd 0  clkbuf
Xbqb  qb  bqb  vdd 0  clkbuf

* The averaged chains' couplings settle last, near 4 ns at ss.
.tran 0.5p 5n 0 1p

* ============================================================================
* Figures
* ============================================================================
.control
run
let mid = @vdd[dc]/2
meas tran t_i   when v(i)=$&mid  rise=1 td=4.25n
meas tran t_q   when v(q)=$&mid  rise=1 td=4.25n
meas tran t_ib  when v(ib)=$&mid rise=1 td=4.25n
meas tran t_qb  when v(qb)=$&mid rise=1 td=4.25n
meas tran f_i   when v(i)=$&mid  fall=1 td=4.25n
meas tran current avg i(vq) from=4n to=5n
let period = 250e-12
let spacing_i_q_ps   = ((t_q - t_i) - period*floor((t_q - t_i)/period)) * 1e12
let spacing_q_ib_ps  = ((t_ib - t_q) - period*floor((t_ib - t_q)/period)) * 1e12
let spacing_ib_qb_ps = ((t_qb - t_ib) - period*floor((t_qb - t_ib)/period)) * 1e12
let spacing_qb_i_ps  = ((t_i - t_qb) - period*floor((t_i - t_qb)/period)) * 1e12
let duty_i_ps        = ((f_i - t_i) - period*floor((f_i - t_i)/period)) * 1e12 - 125
let power_uw         = -current * @vdd[dc] * 1e6
echo "spacing_i_q_ps = $&spacing_i_q_ps"
echo "spacing_q_ib_ps = $&spacing_q_ib_ps"
echo "spacing_ib_qb_ps = $&spacing_ib_qb_ps"
echo "spacing_qb_i_ps = $&spacing_qb_i_ps"
echo "duty_i_ps = $&duty_i_ps"
echo "power_uw = $&power_uw"

* Third harmonic against the fundamental at the low-pass output, over four periods
linearize v(xquad.lp2)
let omega  = 2*pi*4e9
let window = (time ge 4e-9) * (time lt 5e-9)
let share  = mean(window)
let signal = v(xquad.lp2) * window
let c1 = mean(signal*cos(omega*time)) / share
let s1 = mean(signal*sin(omega*time)) / share
let c3 = mean(signal*cos(3*omega*time)) / share
let s3 = mean(signal*sin(3*omega*time)) / share
let h3_db = db(sqrt((c3^2 + s3^2) / (c1^2 + s1^2)))
echo "h3_db = $&h3_db"
.endc
.end
