.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of the plan and their coverage
.. ----------------------------------------------------------------------------

Design review
=============

1 Scope
-------

The plan of the data slice was reviewed twice before design work. The
first review found R1 to R17, the second the cases S1 to S3. The first lane
was reviewed after it landed and gave L1 to L19. This table keeps
each failing case, its severity, the fix, the test or run that covers it and
its state in the current tree. A state of *open* names the entry in
``signoff/pending`` that keeps it visible.

2 Findings
----------

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 25 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - A clock squared before the RC-CR gives quadrants of about 37 and
       88 ps and an INL of 12 to 19 ps.
     - serious
     - Linear AC-coupled ``clkrx``, two-pole low-pass, limiters after the
       RC-CR, four phase paths of equal depth.
     - ``pi`` bench through the whole clock lane, ``pi_inl`` at every corner.
     - Built: linear clkrx, buffered two-pole low-pass, RC-CR, limiter chains of five stages for every phase. ``pi`` bench through the whole clock lane: INL 5.00, 8.57 and 9.67 ps at tt, ss and ff, monotonic at tt and ff. One step of -0.17 ps at ss is open in ``signoff/pending``.
   * - R2
     - The scan slicer fed the 500 MHz logic directly and centred an eye
       29 ps off.
     - serious
     - Third ``demux4`` behind the scan slicer on its own divider chain,
       dummy slicer and dummy divider for equal interpolator load.
     - ``lane`` prints the scan slicer's disagreements with the data slicer.
       The cocotb framing of scan words belongs to the logic.
     - Built: scan demux4 on its own divider chain, dummy slicer on the scan ckb, dummy divider on the scan chain. ``lane`` reports 0 disagreements of 76 at tt and ss between the scan and the even data slicer. The logic bench frames scan words as ``demux4`` does, with a random divider start state a bit (``cosim``).
   * - R3
     - The centring budget summed to 15 to 18 ps against 12 ps.
     - serious
     - INL target 2.5 ps, quarter-code edges, one rounding, 1.5 x INL.
     - ``deskew`` row of the ``model`` bench, skews in quarter-code steps.
     - Built: quarter-code edges and one rounding in the RTL's deskew, equal to the model's training in the unit test. ``deskew`` row of the ``model`` bench: 11.19, 13.20 and 20.24 ps for the worst of 16 bits at tt, ss and ff (first attempt), and 12.97, 15.16 and 21.68 ps for the model's own training at 129 skews, open in ``signoff/pending``.
   * - R4
     - The forwarded clock's duty error lands on the odd slicer.
     - serious
     - Deskew measures the even and the odd eye and centres their mean.
     - Model training (unit tests with a duty error split between the eyes);
       ``deskew`` row.
     - Built: the RTL measures the even eye and the odd eye and centres their mean, and the model places the odd slicer at each code's own falling edge. ``deskew`` row open (see R3).
   * - R5
     - Neighbours half a UI off close the eye to 25 to 45 mV.
     - serious
     - Neighbours clocked from the victim's TX clock, aligned at the far end;
       worst phase printed by peak-distortion analysis.
     - ``lane`` drives all four neighbours from the victim's TX clock;
       ``make pda``.
     - Built: the lane drives both data neighbours and both clock neighbours from the victim's TX clock. ``eye_height`` is 128.1 mV at ss on transistors. ``make pda`` open.
   * - R6
     - Crosstalk moves edges by 14 ps, and the clock lane's edges too.
     - moderate
     - 14 ps booked in timing, the clock lane's neighbours driven.
     - ``eye_width``, ``timing_margin``.
     - Built: clock lane neighbours driven in the lane, and the model bench prints the clock lane's crosstalk (``clock_crosstalk_ps``), the largest move of a 1010 clock's crossings by two PRBS7 neighbours over every alignment, after the clock receiver's two-pole low-pass, on the corner's own step responses (model). It comes off the trained margin on each side (``trained_margin_ui``) and stays out of the bathtub opening of ``timing_margin``. On the tt model bench of 187d688 it is 10.49 ps and the trained margin 0.145 UI.
   * - R7
     - ss and ff lanes would run on codes found at tt.
     - serious
     - Training at each corner against that corner's model.
     - ``lane`` finds its codes on the model of its own corner.
     - Built: the ``model`` and ``lane`` benches run the RTL's training under cocotb in Icarus on the model of their own corner, and the lane runs on the trim, data and scan codes that the RTL found. ``prbs7_errors``: 0 errors in 136 bits at tt and ss, the ff lane not yet run to its end on this tree.
   * - R8
     - Deskew on the 64-code circle can centre on the crossing.
     - serious
     - Lock, step outward at most 31 codes, circular midpoint.
     - Model training unit tests with eyes at codes 62, 63, 0 and 1.
     - Built: the RTL's deskew locks, steps out at most 31 codes and takes the circular midpoint. Its unit test matches the model's training for eyes centred at 62, 63, 0 and 1, and the logic bench's deskew case with those eyes and skews of exactly +-0.5 UI passes. The logic fault drops the wrap and the logic bench catches it.
   * - R9
     - Independent even and odd dividers give 16 start states.
     - serious
     - One divider chain per interpolator, alignment over every start state.
     - ``demux4`` block bench over two start states; ``lane`` word framing
       search.
     - Built: one divider chain per interpolator. ``align`` searches all 16 bit offsets of the alignment word, and the logic bench's alignment case covers every divider start state, both FIFO halves and both eye parities, with received words equal to the words sent.
   * - R10
     - Summing every supply counts the neighbours and the whole clock lane.
     - moderate
     - Own supplies for the bit, the clock lane and the neighbours.
     - ``energy`` row from the ``lane`` bench.
     - Built: supplies vddbit, vddclk and vddnbr in ``lane.sp``, energy as (E_bit + E_clock/16) over the compared bits: 0.322 pJ/bit at tt on transistors.
   * - R11
     - Signed or wrapped figures pass a lone bound.
     - moderate
     - Magnitudes, wrapped steps, a missing test counted as failed.
     - Unit tests of the measurement code.
     - Built: magnitudes, wrapped steps and failing inputs in the unit tests of measure/ (eye, bits, energy, pi, slicer, channel) and of the ngspice runner.
   * - R12
     - A voltage scan DAC clips below ground at ss.
     - moderate
     - The scan threshold is a signed current into the scan slicer.
     - ``make scan-span CORNER=..`` prints the scan span at a corner.
     - Built: ``scandac`` sources a signed current into the scan slicer's tp and tn. The ``slicer`` bench printed scan_span_mv of 125.6, 144.4 and 137.3 mV at tt, ss and ff in the clean-clone run of 8bb91d0, with the scan DAC whose segments run at equal current density. No row or model reads the span, so for the run's CPU budget the sign-off run leaves it out and ``make scan-span`` runs the same searches.
   * - R13
     - Slow devices with a 40 ohm termination give an eye of about 58 mV.
     - moderate
     - Driver sized for slow devices with 40 ohm.
     - ``make lane CORNER=ss RSCALE=0.8``, recorded in the datasheet.
     - Open: the driver gives 174 mV at ss with 40 ohm on the txdata block bench. ``make lane CORNER=ss RSCALE=0.8`` not run (pending ``lane-ss-40ohm``).
   * - R14
     - The interpolator blends sharp edges and bows each quadrant.
     - moderate
     - Blend node slow enough at ff.
     - ``pi_inl`` at ff.
     - Built: select lines loaded for about 60 ps edges at ff and weighted blend units. ``pi_inl`` at ff open.
   * - R15
     - 1 GHz paths into the logic are not timed.
     - moderate
     - FIFO written on its own divided clock, 1 GHz clocks in the flow.
     - ``flow_*`` rows.
     - Partly built: every ``demux4`` output enters the logic through an ``rxfifo`` written on its own 1 GHz clock and read at 500 MHz. The flow and its 1 GHz clocks are open (``flow`` in ``signoff/pending``).
   * - R16
     - The run time of a whole sign-off was undercounted.
     - moderate
     - Benches and corners side by side, no circuit fault on the lane.
     - CI time of each landing.
     - Fixed: the whole ``.ci/run`` took 101 minutes on 8 cores and 494 CPU minutes in the run first recorded in this row. On a clean clone of c47e8a2 it took 39 minutes and 158 CPU minutes, inside the 200 that it must fit, with benches and corners side by side under machine-wide core slots and no circuit fault on the lane (review row L17).
   * - R17
     - The timing margin was undefined.
     - moderate
     - Bathtub opening at 1e-12 at the effective threshold.
     - ``timing_margin`` (stretch) and the model's bathtub unit test.
     - Built: ``timing_margin`` from the ``model`` bench, 0.574, 0.631 and 0.550 UI at tt, ss and ff (stretch, estimate), with the margin about the trained point printed beside it.
   * - S1
     - Offset calibration shorts both slicer inputs to Vref, but no block
       held a switch, so the built slice could not calibrate.
     - serious
     - New leaf block ``calsw``: series switches on both slicer inputs and a
       shunt to Vref, in ``rxbit`` before each slicer.
     - ``slicer`` bench calibrates through ``calsw``; ``lane`` measures the
       eye after the switch.
     - Fixed: ``calsw`` in ``rxfront`` before each slicer. The ``slicer`` bench calibrates through it, the lane measures its eye at ``inpe`` after the switch.
   * - S2
     - A scan phase step from 63 to 0 costs the scan divider one cycle, so
       its words slip against the data words and the map reads closed.
     - serious
     - After every scan-phase step, recentre the scan FIFO and choose the
       frame offset with the fewest disagreements at mid-eye threshold.
       The model's dividers keep state through code steps and wraps.
     - Margin-scan engine and its cocotb case.
     - Built: after every scan-phase step the margin-scan engine recentres the scan FIFO and chooses among 64 frame offsets the one with the fewest disagreements at the mid threshold. The logic bench's margin-scan case sweeps across the wrap from 63 to 0 on the tt model case and opens 28 codes against the model eye's 27.2. The emulation's interpolators keep their turns through code steps and wraps.
   * - S3
     - No transmit crossing from the 500 MHz words to ser8's 1 Gb/s inputs,
       so bits of adjacent words can mix at some start-ups.
     - serious
     - ``ser8`` brings its 1 GHz clock out. A transmit FIFO with 16:8
       conversion launches on the edge opposite ser8's capture, constrained
       against that clock in the flow.
     - ``ser8`` block bench with inputs launched from ``ck1``; the transmit
       FIFO and its flow constraint.
     - Partly built: ``ser8`` brings ck1 out, and ``txfifo`` turns 500 MHz words into ser8 words launched on the rising edge of ck1. The logic bench's transmit case passes at 8 ser8 start phases. The flow constraint against ck1 is open (``tx-fifo-constraint``).
   * - L1
     - The channel rows were judged by a stand-in test, since the deck never reads {vdd}.
     - serious
     - Channel as a command bench through the corner's header.
     - ``channel_loss`` and ``channel_fext`` in ``signoff run`` at every corner.
     - Fixed: ``benches/channel.py`` runs the trace's .ac through the runner at tt, ss and ff, 4.00 dB of loss and -25.01 dB of coupling from each neighbour at every corner. The stand-in test and both ``tool:`` rows are gone.
   * - L2
     - Vref was taken from the corner's name, 24 mV below the lane's common mode at ss.
     - serious
     - Vref from a DC run of driver, trace, pad and termination in each bench.
     - ``slicer_offset`` at the lane's own common mode.
     - Fixed: every bench takes Vref from an operating point of txdata, trace, pads and terminations at its corner, 120.4, 109.4 and 130.2 mV at tt, ss and ff. ``slicer_offset``: at most 2.69 mV over both signs at tt, ss and ff, and 3.06 mV over the 10 mismatch seeds at tt.
   * - L3
     - Agreement compared model and transistor eyes on different bits.
     - serious
     - The model eye on exactly the transistor eye's bits and history.
     - ``height_agreement``, ``width_agreement``.
     - Fixed: the model's eye takes the transistor eye's bit slots and preceding bits. Height agreement 1.9, 3.7 and 7.5 %, width agreement 0.7, 23.1 and 5.8 % at tt, ss and ff in the clean-clone run of bf2b9d2, where the odd slicer's clock at ss carries the duty loop's jitter, which the model does not (``width_agreement`` open).
   * - L4
     - The odd eye was probed at the even slicer's input.
     - moderate
     - Each phase judged at its own slicer input, the worse reported.
     - ``eye_height``, ``eye_width``.
     - Fixed: the lane records ``inpo``, judges dck samples on ``inpe`` and dckb samples on ``inpo`` and reports the worse. 137.9 mV and 0.821 UI at tt, 134.7 mV and 0.665 UI at ss, 109.0 mV and 0.756 UI at ff, the worse slicer, in the clean-clone run of bf2b9d2.
   * - L5
     - The interpolator rows ran at a 2 ps step with one crossing a code.
     - moderate
     - 1 ps or finer, or several crossings averaged a code.
     - ``pi_monotonic``, ``pi_inl``, both steps in a failure note.
     - Fixed: the pi bench runs the interpolator curve at a 1 ps step. The curve replays the settled clock lane's phases into four runs of 16 codes, which settle ten periods first. At 1 and 2 ps the INL is 5.08 and 5.18 ps at tt, 8.51 and 8.49 ps at ss, 9.72 and 9.75 ps at ff, with no non-monotonic step (failure note on the interpolator's time step). The model and lane benches read the pi bench's 1 ps curve from the shared runs.
   * - L6
     - The lane's measurement code had no test and took the eye's shift from the highest eye.
     - moderate
     - Functions in measure/, the eye's shift from the comparison's latency.
     - Unit tests of known answer, both orders and garbled input.
     - Fixed: ``measure/lane.py`` with ``tests/test_lane_measure.py``. The eye's bits come from the latency of the bit comparison.
   * - L7
     - The whole run cost 57 minutes on 8 cores, with block runs that nothing read and a load of 24 to 29.
     - serious
     - No block run that nothing reads, one ngspice process a core overall.
     - CI wall and CPU time of each landing.
     - Fixed: the slicer bench keeps calibration and offset, the block decks left the sign-off run for a design configuration, and every ngspice run takes a machine-wide core slot. The runner's control section quits, which had doubled every analysis, the interpolator curve replays the settled clock lane's phases, and the slicer searches run at a 2 ps step. Runs are now shared between benches under a key of their deck and the subcircuits it reaches, so the model bench reads the lane bench's block runs and both read the pi bench's curve, and the lane runs at a 4 ps step. The scan DAC's span, which no row or model reads, left the sign-off run for ``make scan-span``. A clean-clone ``.ci/run`` of c47e8a2 took 39 minutes on 8 cores and 158 CPU minutes, inside its budget of 200 (R16).
   * - L8
     - The receive clock path drifts after training, unmeasured.
     - serious
     - Path delay printed, drift from 0 to 110 C stated, re-centring in traffic as the first mode beyond the specification.
     - ``pi`` bench figure, datasheet.
     - Fixed: the ``pi`` bench prints the receive clock path delay, pad to ck at code 0, in six parts. ``make drift`` on bf2b9d2, with the phase-averaged quadrature and the duty loop, gives 354.92 to 368.64 ps at tt, 493.84 to 498.42 ps at ss and 242.63 to 259.67 ps at ff from 0 to 110 C, a drift of +13.72, +4.58 and +17.03 ps (transistors). The datasheet of the clock path retrains after 20 C and names background re-centring with the scan slicer as the first mode beyond the specification, not built.
   * - L9
     - The interpolator's duty error, up to 26 ps at ss, lands on the odd slicer.
     - serious
     - Duty correction at the quadrature outputs, the interpolator's own part in the model.
     - ``pi`` duty figure at every corner, ``deskew``.
     - Partly fixed (``duty-correction``). A duty loop moves ck's falling edge through a starved trim stage, and the quadrature generator averages its two limiter chains' neighbouring outputs, which took the spacing error to 1.49, 6.51 and 0.75 ps at tt, ss and ff. With each code held eight periods the settled duty error is 0.70, 2.10 and -1.80 ps (``make duty-held`` on dcedcbc, transistors). The pi bench holds each code two periods and prints 3.95, 4.37 and 10.05 ps, which the model takes as read, and ``deskew`` is met at every corner. The trim stage adds jitter to the odd slicer's clock, so ``width_agreement`` at ss is missed (failure notes on the duty loop's code steps and jitter).
   * - L10
     - The scan slicer, loaded by both DACs, samples about 2 ps after the data slicers.
     - moderate
     - Equal DAC loading, or the scan slicer's own instant in the model.
     - Slicer aperture figure, ``deskew``.
     - Fixed in the model: the scan slicer's sampling instant is measured with the scan DAC attached (20.93 against 19.77 ps at tt, 30.38 against 29.17 ps at ss, 14.34 against 12.39 ps at ff) and the model and the logic bench's emulation use it.
   * - L11
     - The divide-by-4 stages in rxbit were never reset.
     - serious
     - Divide-by-4 reset released after the divide-by-2 is running.
     - ``rxbit`` block deck from both power-up states.
     - Fixed: four latches on the interpolator clock release each divide-by-4 on a falling edge between c2's first and second rising edges. ``blk_rxbit`` from all dividers at 0 and at 1 gives the same wd, ws and kx phases within 0.2 ps at tt and ff and 10.6 ps at ss (a first edge slowed by a release 44 ps before it), where a wrong state shows as 500 ps.
   * - L12
     - The clkrx coupling of 40 fF is a high-pass near 4 GHz.
     - moderate
     - Coupling capacitor near 150 fF.
     - ``pi_inl`` at ff, clock amplitude at the quadrature.
     - Open after three attempts (``clkrx-coupling``): 150 fF raised the receiver's gain and the third harmonic's rejection at ff from 10.8 to 14.2 dB, but moved the quad block deck's spacing at ff to 48 and 76 ps. With the averaged quadrature it gave spacing errors of 3.29, 4.77 and 4.51 ps against 1.49, 6.51 and 0.75 ps without it, so it is not taken. A third attempt with 100 fF gave INL of 3.75, 5.02 and 8.26 ps and spacing errors of 3.21, 5.24 and 4.94 ps, and is not taken either. The ff INL with 40 fF is 6.49 ps (failure note on the clock receiver coupling).
   * - L13
     - The trim DAC's segments ran at 11:1 current density, with 8-code boundaries monotonic by 0.27 LSB.
     - moderate
     - Equal current density in the two segment devices.
     - Trim transfer at 8-code boundaries at ss and ff.
     - Fixed: the lower segment runs on stacks of eight at the upper diode's current density. ``blk_trimdac`` sweeps all 64 codes: smallest step 0.991, 0.976 and 0.981 of the mean at tt, ss and ff, 8-code boundary steps 1.045, 1.188 and 1.151.
   * - L14
     - The clock tree's stand-in loads enable i and q only, and the dummy slicer sits on Vref.
     - moderate
     - Stand-in loads that follow the code's quadrant with line capacitors; dummy slicer inputs at vss.
     - ``pi`` duty figure, lane during a scan sweep.
     - Fixed: the dummy slicer's inputs are on vss, with the same clock charge on sckb (2.4682 fC a period at tt on ``blk_slicer``). The stand-in loads on the clock tree split their copies over the four quadrants and load i, q, ib and qb with the blend inputs and line capacitors. Their effect alone was not measured; without the averaged quadrature the spacings matched the old ones within 0.01 ps.
   * - L15
     - Word alignment on PRBS7 locks at the first state tried, five bits off.
     - serious
     - Alignment word whose 16 rotations differ, all 16 bit offsets searched.
     - cocotb case over divider state, FIFO half and eye parity.
     - Fixed: the alignment word 0x0F35, whose 16 rotations differ and which overlaps no shifted copy of itself. The logic bench's alignment case passes over all 16 offsets with received words equal to the words sent.
   * - L16
     - The reset test cannot see unknowns behind stopped divided clocks.
     - serious
     - The bench stops ck1, wd and ws during divider reset; every register checked; divided-clock domains reset asynchronously.
     - Icarus reset test.
     - Fixed: every divided-clock domain of the RTL takes the divider reset asynchronously, the emulation stops wd, ws and ck1 while their reset is high and restarts them a few 4 GHz periods after it falls, and the reset case walks every signal and memory word of the design. ``logic_reset_unknowns``: 0 output bits, with every signal and memory word of the design known after release.
   * - L17
     - The whole run does not fit 120 minutes on 2 cores.
     - serious
     - CPU minutes of every bench printed, a cheap interpolator curve, the model-row fault where its rerun is short.
     - ``.ci/run`` prints wall and CPU time.
     - Fixed: ``.ci/run`` prints its wall and CPU time, every bench prints its CPU minutes, and the README records them. The interpolator curve at 1 ps costs about 7 to 9 CPU minutes a corner with the duty loop and is made once for the pi, model and lane benches. The model-row fault slips the scan DAC's reference, so its rerun is the scan slicer's runs and the model, 17.2 CPU minutes at three corners, against 33.7 for the earlier fault in the duty loop's replica, whose rerun held the interpolator's code runs. The logic bench polls the training for 30 us of simulation, about three times what it takes. A clean-clone ``.ci/run`` of c47e8a2 took 39 minutes on 8 cores and 158 CPU minutes, so a 2-core machine would take about 80 minutes.
   * - L18
     - Deskew does not split the interpolator's own duty error.
     - moderate
     - The model places the odd slicer at each code's measured falling edge.
     - ``deskew`` with the per-code falling edges.
     - Fixed in the model and the logic bench's emulation. ``deskew`` is met at tt, ss and ff with the duty loop and the averaged quadrature (7.28, 11.22 and 10.68 ps on the model benches of 96e07ea).
   * - L19
     - A wall-clock limit in the runner failed the lane on a loaded machine.
     - serious
     - No timeout in seconds in the project's runs, never more ngspice processes than cores.
     - ``.ci/run`` on a clean clone on a loaded machine.
     - Fixed: the runner has no time limit and every ngspice run waits for one of as many machine-wide slots as there are cores, trying every slot again while all are busy. signoff's bench ``minutes`` is the only time-out. A clean-clone ``.ci/run`` beside other work on the same machine passed in 47 minutes.
