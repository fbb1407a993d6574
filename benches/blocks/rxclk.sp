* ----------------------------------------------------------------------------
* rxclk.sp   clock lane receiver phases, duty cycle and power
* ----------------------------------------------------------------------------

.param wire=1
.include $ROOT/analog/rxclk.sp

* ============================================================================
* Source and receiver
* ============================================================================
* The far end of the clock line is a 50 ohm Thevenin source of 0 to 480 mV
* with 15 ps edges, so the terminated pad swings 0 to 240 mV as at tt.
Vdd        vdd        0          {vdd}
Vrx        vrx        0          {vdd}
Vline      line       0          PULSE(0 0.48 0 15p 15p 110p 250p)
Rline      line       clock_pad  50

* The receiver and its input keep clear of the names pad and Xrx. signoff sim
* takes an X line that holds a listed cell's name for an instance of that cell
* and rewrites the nodes below it (xrx.xquad.i1 to xrx.xquad_i1) in the deck,
* and rxclk's own clkrx instance is an Xrx on a node pad.
Xreceiver  clock_pad  i q ib qb  vrx 0  rxclk

* ============================================================================
* One bit's two interpolators
* ============================================================================
* The data interpolator is the real cell at code 0 and the scan interpolator
* stands as its input devices.
Xpd   i q ib qb 0 vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd  ck ckb  vdd 0  pi
Xps   i q ib qb  vdd 0  piload copies=1

* The limiter chains idle at their trip point, where Newton finds no
* operating point, so the deck starts from zero with uic, as a supply ramp
* would, and reads the phases once the couplings have settled.
.tran 0.5p 5n 0 1p uic

* ============================================================================
* Figures
* ============================================================================
.control
run
let mid    = @vdd[dc]/2
let period = 250e-12
meas tran t_i   when v(i)=$&mid  rise=1 td=4.25n
meas tran t_q   when v(q)=$&mid  rise=1 td=4.25n
meas tran t_ib  when v(ib)=$&mid rise=1 td=4.25n
meas tran t_qb  when v(qb)=$&mid rise=1 td=4.25n
meas tran f_i   when v(i)=$&mid  fall=1 td=4.25n
meas tran f_q   when v(q)=$&mid  fall=1 td=4.25n
meas tran current avg i(vrx) from=4n to=5n
let spacing_i_q_ps   = ((t_q - t_i) - period*floor((t_q - t_i)/period)) * 1e12
let spacing_q_ib_ps  = ((t_ib - t_q) - period*floor((t_ib - t_q)/period)) * 1e12
let spacing_ib_qb_ps = ((t_qb - t_ib) - period*floor((t_qb - t_ib)/period)) * 1e12
let spacing_qb_i_ps  = ((t_i - t_qb) - period*floor((t_i - t_qb)/period)) * 1e12
let duty_i_ps        = ((f_i - t_i) - period*floor((f_i - t_i)/period)) * 1e12 - 125
let duty_q_ps        = ((f_q - t_q) - period*floor((f_q - t_q)/period)) * 1e12 - 125
let power_uw         = -current * @vrx[dc] * 1e6
echo "spacing_i_q_ps = $&spacing_i_q_ps"
echo "spacing_q_ib_ps = $&spacing_q_ib_ps"
echo "spacing_ib_qb_ps = $&spacing_ib_qb_ps"
echo "spacing_qb_i_ps = $&spacing_qb_i_ps"
echo "duty_i_ps = $&duty_i_ps"
echo "duty_q_ps = $&duty_q_ps"
echo "power_uw = $&power_uw"
.endc
.end
