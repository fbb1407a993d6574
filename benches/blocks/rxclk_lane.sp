* ----------------------------------------------------------------------------
* rxclk_lane.sp   clock lane phases behind its own transmitter and trace
* ----------------------------------------------------------------------------

.param wire=1
.include $ROOT/analog/txclk.sp
.include $ROOT/channel/trace3.sp
.include $ROOT/analog/rxclk.sp

* ============================================================================
* Supplies
* ============================================================================
* Each source has 10 mohm in series, because a bare source on these models
* can stop a run on its branch current.
Vdd   vdds   0     {vdd}
Rdd   vdds   vdd   10m
Vdrv  vdrvs  0     {vdd}
Rdrv  vdrvs  vdrv  10m
Vrx   vrxs   0     {vdd}
Rrx   vrxs   vrx   10m

* ============================================================================
* Transmitter and trace
* ============================================================================
* The pad sees the corner's own far-end clock, whose swing and edges the
* fixed source of the rxclk deck does not follow.
Vck     cks    0     PULSE(0 {vdd} 0 15p 15p 110p 250p)
Rck     cks    ckr   100
Xckb    ckr    ck    vdd 0  clkbuf
Ven     ens    0     {vdd}
Ren     ens    en    100
Xtx     ck     en    npad  vdd vdrv 0  txclk
Xtrace  first  npad  third  first_far  clockpad  third_far  0  trace3

* Quiet neighbours, held at 50 ohm at the near end as a driver at rest
Rfirst  first      0  50
Rthird  third      0  50
Xfpad1  first_far  0  pad
Xterm1  first_far  0  term
Xfpad3  third_far  0  pad
Xterm3  third_far  0  term

* ============================================================================
* Receiver and one bit's two interpolators
* ============================================================================
* The receiver is not named Xrx. signoff sim flattens every probed path below
* an instance name that it finds on a cell's instance line, and rxclk holds its
* clkrx as Xrx, so v(xrx.xquad.ia) would become v(xrx.xquad_ia).
Xreceiver  clockpad  i q ib qb  vrx 0  rxclk
Xpd   i q ib qb 0 vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd  ckd ckbd  vdd 0  pi
Xps   i q ib qb  vdd 0  piload copies=1

* The limiter chains idle at their trip point, where Newton finds no
* operating point, so the deck starts from zero with uic, as a supply ramp
* would, and reads the phases once the couplings have settled.
.tran 0.5p 5.25n 0 1p uic

* ============================================================================
* Figures
* ============================================================================
.control
run
let mid    = @vdd[dc]/2
let period = 250e-12

* Pad, tap limiter outputs and the splitter ahead of ia, last four periods
meas tran pad_max  max v(clockpad)               from=4.25n to=5.25n
meas tran pad_min  min v(clockpad)               from=4.25n to=5.25n
meas tran ia_max   max v(xreceiver.xquad.ia)     from=4.25n to=5.25n
meas tran ia_min   min v(xreceiver.xquad.ia)     from=4.25n to=5.25n
meas tran iba_max  max v(xreceiver.xquad.iba)    from=4.25n to=5.25n
meas tran iba_min  min v(xreceiver.xquad.iba)    from=4.25n to=5.25n
meas tran qa_max   max v(xreceiver.xquad.qa)     from=4.25n to=5.25n
meas tran qa_min   min v(xreceiver.xquad.qa)     from=4.25n to=5.25n
meas tran qba_max  max v(xreceiver.xquad.qba)    from=4.25n to=5.25n
meas tran qba_min  min v(xreceiver.xquad.qba)    from=4.25n to=5.25n
meas tran i4m_max  max v(xreceiver.xquad.i4m)    from=4.25n to=5.25n
meas tran i4m_min  min v(xreceiver.xquad.i4m)    from=4.25n to=5.25n
let pad_swing_mv = (pad_max - pad_min)*1e3
let rail         = @vdd[dc]
let ia_share     = (ia_max - ia_min)/rail
let iba_share    = (iba_max - iba_min)/rail
let qa_share     = (qa_max - qa_min)/rail
let qba_share    = (qba_max - qba_min)/rail
let i4m_share    = (i4m_max - i4m_min)/rail
echo "pad_swing_mv = $&pad_swing_mv"
echo "ia_share = $&ia_share"
echo "iba_share = $&iba_share"
echo "qa_share = $&qa_share"
echo "qba_share = $&qba_share"
echo "i4m_share = $&i4m_share"

* Phase spacing at the interpolator inputs
meas tran t_i   when v(i)=$&mid  rise=1 td=4.5n
meas tran t_q   when v(q)=$&mid  rise=1 td=4.5n
meas tran t_ib  when v(ib)=$&mid rise=1 td=4.5n
meas tran t_qb  when v(qb)=$&mid rise=1 td=4.5n
meas tran f_i   when v(i)=$&mid  fall=1 td=4.5n
meas tran f_q   when v(q)=$&mid  fall=1 td=4.5n
let spacing_i_q_ps   = ((t_q - t_i) - period*floor((t_q - t_i)/period)) * 1e12
let spacing_q_ib_ps  = ((t_ib - t_q) - period*floor((t_ib - t_q)/period)) * 1e12
let spacing_ib_qb_ps = ((t_qb - t_ib) - period*floor((t_qb - t_ib)/period)) * 1e12
let spacing_qb_i_ps  = ((t_i - t_qb) - period*floor((t_i - t_qb)/period)) * 1e12
let spacings         = vector(4)
let spacings[0]      = spacing_i_q_ps
let spacings[1]      = spacing_q_ib_ps
let spacings[2]      = spacing_ib_qb_ps
let spacings[3]      = spacing_qb_i_ps
let spacing_error_ps = vecmax(abs(spacings - 62.5))
let duty_i_ps        = ((f_i - t_i) - period*floor((f_i - t_i)/period)) * 1e12 - 125
let duty_q_ps        = ((f_q - t_q) - period*floor((f_q - t_q)/period)) * 1e12 - 125
echo "spacing_i_q_ps = $&spacing_i_q_ps"
echo "spacing_q_ib_ps = $&spacing_q_ib_ps"
echo "spacing_ib_qb_ps = $&spacing_ib_qb_ps"
echo "spacing_qb_i_ps = $&spacing_qb_i_ps"
echo "spacing_error_ps = $&spacing_error_ps"
echo "duty_i_ps = $&duty_i_ps"
echo "duty_q_ps = $&duty_q_ps"

* Receiver power, clkrx to the tree
meas tran current avg i(vrx) from=4.25n to=5.25n
let power_uw = -current * @vdd[dc] * 1e6
echo "power_uw = $&power_uw"
.endc
.end
