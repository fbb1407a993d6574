.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of the plan and their coverage
.. ----------------------------------------------------------------------------

Design review
=============

1 Scope
-------

The plan of the data slice was reviewed twice before design work. The
first review found R1 to R17, the second the cases S1 to S3. The first lane
was reviewed after it landed and gave L1 to L19. The tree that closed the
logic, the model bench and the three corners was reviewed next and gave M1
to M15, and the plan's change after it P1 to P5. The logic's change for two
ends and its size was reviewed by reading before it was built and gave Q1 to
Q7. This table keeps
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
     - Built: linear clkrx, buffered two-pole low-pass, RC-CR, limiter chains of five stages for every phase, phase-averaged quadrature. The ``model`` bench measures the curve behind the real clock receiver, quadrature and tree: INL 2.43, 5.26 and 4.53 ps at tt, ss and ff, no non-monotonic step, in the clean-clone run of e64d5e0 (transistors).
   * - R2
     - The scan slicer fed the 500 MHz logic directly and centred an eye
       29 ps off.
     - serious
     - Third ``demux4`` behind the scan slicer on its own divider chain,
       dummy slicer and dummy divider for equal interpolator load.
     - ``lane`` prints the scan slicer's disagreements with the data slicer.
       The cocotb framing of scan words belongs to the logic.
     - Built: scan demux4 on its own divider chain, dummy slicer on the scan ckb, dummy divider on the scan chain. ``lane`` reports 0 disagreements of 76, 72 and 72 at tt, ss and ff between the scan and the even data slicer in the clean-clone run of e64d5e0. The logic bench frames scan words as ``demux4`` does, with a random divider start state a bit (``cosim``).
   * - R3
     - The centring budget summed to 15 to 18 ps against 12 ps.
     - serious
     - INL target 2.5 ps, quarter-code edges, one rounding, 1.5 x INL.
     - ``deskew`` row of the ``model`` bench, skews in quarter-code steps.
     - Built, INL target open (``pi-inl-target``). Quarter-code edges and one rounding in the RTL's deskew, equal to the model's training in the unit tests. In the clean-clone run of e64d5e0 the ``deskew`` row read 8.07, 6.91 and 9.73 ps at tt, ss and ff, the worst of the RTL's 16 grid bits and the model's own training at 129 grid and 128 off-grid skews, and met 12 ps at every corner. In the clean-clone run of 91da359 it had read 38.61 ps at ff, where one RTL bit was centred at code 7 after one noise error next to a lock at the eye's edge. That cause is fixed in the RTL and the model alike in 987157b (failure note on one bit of the RTL's deskew at ff). The INL reads 2.43, 5.26 and 4.53 ps in the same run, against the target of 2.5 ps.
   * - R4
     - The forwarded clock's duty error lands on the odd slicer.
     - serious
     - Deskew measures the even and the odd eye and centres their mean.
     - Model training (unit tests with a duty error split between the eyes);
       ``deskew`` row.
     - Built: the RTL measures the even eye and the odd eye and centres their mean, and the model places the odd slicer on ckb's rise read in each curve run with the first code held and the duty loop settled, as the lane holds its code (52dac9f). The ``deskew`` row met 12 ps at tt, ss and ff in the clean-clone run of e64d5e0 (see R3).
   * - R5
     - Neighbours half a UI off close the eye to 25 to 45 mV.
     - serious
     - Neighbours clocked from the victim's TX clock, aligned at the far end;
       worst phase printed by peak-distortion analysis.
     - ``lane`` drives all four neighbours from the victim's TX clock;
       ``make pda``.
     - Built: the lane drives both data neighbours and both clock neighbours from the victim's TX clock. ``eye_height`` is 120.1 mV at ss on transistors in the clean-clone run of e64d5e0. ``make pda`` open.
   * - R6
     - Crosstalk moves edges by 14 ps, and the clock lane's edges too.
     - moderate
     - 14 ps booked in timing, the clock lane's neighbours driven.
     - ``eye_width``, ``timing_margin``.
     - Built: clock lane neighbours driven in the lane, and the model bench prints the clock lane's crosstalk (``clock_crosstalk_ps``), the largest move of a 1010 clock's crossings by two PRBS7 neighbours over every alignment, after the clock receiver's two-pole low-pass, on the corner's own step responses (model). It comes off the trained margin on each side (``trained_margin_ui``) and stays out of the bathtub opening of ``timing_margin``. In the clean-clone run of e64d5e0 it is 8.56, 9.33 and 9.19 ps at tt, ss and ff and the trained margin 0.212, 0.205 and 0.179 UI. The model adds only each neighbour's transitions since 4584439, and the crosstalk is read through the same sum.
   * - R7
     - ss and ff lanes would run on codes found at tt.
     - serious
     - Training at each corner against that corner's model.
     - ``lane`` finds its codes on the model of its own corner.
     - Built: the ``model`` and ``lane`` benches run the RTL's training under cocotb in Icarus on the model of their own corner, and the lane runs on the trim, data and scan codes that the RTL found. ``prbs7_errors``: 0 errors in 136 bits at tt, ss and ff in the clean-clone run of e64d5e0.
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
     - Built: supplies vddbit, vddclk and vddnbr in ``lane.sp``, energy as (E_bit + E_clock/16) over the compared bits: 0.340 pJ/bit at tt on transistors in the clean-clone run of e64d5e0.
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
     - Built, target at ff open (``pi-inl-target``): since dccbec1 each select line carries 215 fins of gate capacitance in place of an ideal 20 fF, so that its ramp follows the devices' corner, and blend units 0 to 2 are the only 4-fin units. ``pi_inl`` at ff read 4.53 ps in the clean-clone run of e64d5e0, within its 10 ps row and 0.53 ps above the 4 ps of review M6 (failure note on the interpolator blend bent into an S at ff).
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
     - Open (``run-cost``). The whole ``.ci/run`` took 101 minutes on 8 cores and 494 CPU minutes in the run first recorded in this row, and 39 minutes and 158 CPU minutes on c47e8a2, when benches read each other's runs. With every bench making its own runs, the clean-clone run of 91da359 took 75 minutes and 325 CPU minutes, over the 180 of architecture section 6. The clean-clone run of e64d5e0 took 32 minutes and 157 CPU minutes on CI's stock ngspice build, within the 160 that leave room for the flow, while the model bench exceeds its share at every corner. Clean-clone runs of ab0d434, 9316629, 8749f11 and 93a7469 took 179, 157, 111 and 113 CPU minutes, and that of 97628bc, with the circuits, benches and logic of 647df0e, 284 in 53 minutes (M2).
   * - R17
     - The timing margin was undefined.
     - moderate
     - Bathtub opening at 1e-12 at the effective threshold.
     - ``timing_margin`` (stretch) and the model's bathtub unit test.
     - Built: ``timing_margin`` from the ``model`` bench, 0.654, 0.655 and 0.624 UI at tt, ss and ff (stretch, estimate) in the clean-clone run of e64d5e0, with the margin about the trained point printed beside it.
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
     - Fixed: every bench takes Vref from an operating point of txdata, trace, pads and terminations at its corner, 120.4, 109.4 and 130.2 mV at tt, ss and ff. ``slicer_offset``: at most 2.525 mV over both signs at tt, ss and ff, and 3.025 mV over the 10 mismatch seeds at tt, in the clean-clone run of e64d5e0.
   * - L3
     - Agreement compared model and transistor eyes on different bits.
     - serious
     - The model eye on exactly the transistor eye's bits and history.
     - ``height_agreement``, ``width_agreement``.
     - Fixed: the model's eye takes the transistor eye's bit slots and preceding bits, and each phase is compared with the same phase (M8). In the clean-clone run of e64d5e0 height agreement read 8.48, 15.28 and 18.45 % and met 20 % at every corner, and width agreement read 1.52, 20.49 and 10.04 % at tt, ss and ff, the odd phase the worse at ss (``width_agreement`` at ss open). The clean-clone run of 91da359 had read 26.93 % for the height at ff, before the model placed the odd slicer on ckb's settled rise (52dac9f).
   * - L4
     - The odd eye was probed at the even slicer's input.
     - moderate
     - Each phase judged at its own slicer input, the worse reported.
     - ``eye_height``, ``eye_width``.
     - Fixed: the lane records ``inpo``, judges dck samples on ``inpe`` and dckb samples on ``inpo`` and reports the worse. 125.1 mV and 0.822 UI at tt, 120.1 mV and 0.685 UI at ss, 99.4 mV and 0.740 UI at ff, the worse slicer, in the clean-clone run of e64d5e0.
   * - L5
     - The interpolator rows ran at a 2 ps step with one crossing a code.
     - moderate
     - 1 ps or finer, or several crossings averaged a code.
     - ``pi_monotonic``, ``pi_inl``, both steps in a failure note.
     - Fixed: the curve runs at a 1 ps largest step with one crossing a code, behind the real tree. A 2 ps step and averaged crossings were measured at tt, ss and ff with the pi command bench on 663f570, 0d071be and 08f0a6f and not taken (failure note on the real-tree curve, section 4). The 2 ps step moved each code's delay by up to 0.03, 0.03 and 0.07 ps at tt, ss and ff and the receive clock path by 0.4 to 0.5 ps, with one read or two. A code's rise in the first period after its change differs from the read rise by a median of 1.51, 3.37 and 0.62 ps, so only the second and third periods could be averaged, and the third period moved the duty error at ff from 9.52 to -3.63 ps.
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
     - Fixed, then reopened as M2: the slicer bench keeps calibration and offset, the block decks left the sign-off run for a design configuration, every ngspice run takes a machine-wide core slot, and the runner's control section quits. Runs are no longer shared between benches (M1), so the sign-off run pays for every block run of every bench (``run-cost``).
   * - L8
     - The receive clock path drifts after training, unmeasured.
     - serious
     - Path delay printed, drift from 0 to 110 C stated, re-centring in traffic as the first mode beyond the specification.
     - ``pi`` bench figure, datasheet.
     - Fixed: the ``model`` bench prints the receive clock path delay, pad to ck at code 0, in six parts, 359.7, 491.7 and 254.3 ps at tt, ss and ff in the clean-clone run of e64d5e0. ``make drift`` runs the pi command bench of the block configuration, whose curve runs behind the real tree. Its figures of bf2b9d2 are 354.92 to 368.64 ps at tt, 493.84 to 498.42 ps at ss and 242.63 to 259.67 ps at ff from 0 to 110 C. At tt the same bench at 0 and 110 C read 355.8 to 370.3 ps on 48ce3f1, whose interpolator dccbec1 takes, a drift of 14.5 ps against 13.4 ps on ebf972b (failure note on the interpolator blend bent into an S at ff, section 4). Neither ss nor ff has run on that interpolator. The datasheet of the clock path retrains after 20 C and after a supply move, and names background re-centring with the scan slicer as the first mode beyond the specification, not built.
   * - L9
     - The interpolator's duty error, up to 26 ps at ss, lands on the odd slicer.
     - serious
     - Duty correction at the quadrature outputs, the interpolator's own part in the model.
     - ``pi`` duty figure at every corner, ``deskew``.
     - Partly fixed (``duty-correction``). A duty loop moves ck's falling edge through a starved trim stage, and the quadrature generator averages its two limiter chains' neighbouring outputs. In the clean-clone run of e64d5e0 the spacing error read 1.08, 6.36 and 0.95 ps and the duty error with codes held two periods 1.99, 4.11 and 8.58 ps at tt, ss and ff. The model no longer takes that duty error for the odd slicer, which it places on ckb's rise read with the first code held and the loop settled (52dac9f), -1.68, -0.94 and -2.40 ps from half a period after ck's rise in the same run. With each code held eight periods the settled duty error was 0.70, 2.10 and -1.80 ps (``make duty-held`` on dcedcbc, transistors, the interpolator before dccbec1).
   * - L10
     - The scan slicer, loaded by both DACs, samples about 2 ps after the data slicers.
     - moderate
     - Equal DAC loading, or the scan slicer's own instant in the model.
     - Slicer aperture figure, ``deskew``.
     - Fixed in the model: the scan slicer's sampling instant is measured with the scan DAC attached (20.83 against 19.76 ps at tt, 30.18 against 29.14 ps at ss, 14.48 against 12.53 ps at ff in the clean-clone run of e64d5e0) and the model and the logic bench's emulation use it.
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
     - Open (``run-cost``): ``.ci/run`` prints its wall and CPU time, and every bench prints its CPU minutes, the model and lane benches by kind of run. The curve behind the real tree costs 8.8 to 9.8 CPU minutes a corner in the clean-clone run of e64d5e0 and is made by the model and lane benches and the model-row fault's rerun. The model-row fault is aimed at ``deskew_tt``, so its rerun is one model bench at tt. The clean-clone run of e64d5e0 took 32 minutes and 157 CPU minutes on 8 cores.
   * - L18
     - Deskew does not split the interpolator's own duty error.
     - moderate
     - The model places the odd slicer at each code's measured falling edge.
     - ``deskew`` with the per-code falling edges.
     - Fixed in the model and the logic bench's emulation: the odd slicer sits on ckb's rise read in each curve run with the first code held and the duty loop settled (52dac9f), where the lane's ckb rose within 0.23 ps of it at every corner on the lane runs of 1655cee and 6c00725 (failure note on the odd eye's height below the model's once phases are paired). ``deskew`` met 12 ps at tt, ss and ff in the clean-clone run of e64d5e0 (R3).
   * - L19
     - A wall-clock limit in the runner failed the lane on a loaded machine.
     - serious
     - No timeout in seconds in the project's runs, never more ngspice processes than cores.
     - ``.ci/run`` on a clean clone on a loaded machine.
     - Fixed: the runner has no time limit and every ngspice run waits for one of as many machine-wide slots as there are cores, trying every slot again while all are busy. signoff's bench ``minutes`` is the only time-out. A clean-clone ``.ci/run`` beside other work on the same machine passed in 47 minutes.
   * - M1
     - Runs passed between benches through a store of runs, and a run that failed was kept and read again.
     - serious
     - No shared runs and no cache. Every bench makes its own runs in its run folder.
     - Runner unit tests (every call runs ngspice, a failed run is never read again, no store in the runner); the ``model`` bench prints the interpolator rows from its own curve.
     - Fixed: ``spice/ngspice.py`` keeps no store and removes a folder's earlier outputs before each run. In the clean-clone run of e64d5e0 the model bench's runs at tt cost 12.6 CPU minutes and the lane bench's 23.3, each its own.
   * - M2
     - The sign-off run was affordable only through the shared runs.
     - serious
     - Parts measured, then cut. Model-row fault on ``deskew_tt``. Whole run at most 180 CPU minutes.
     - ``.ci/run`` on a clean clone prints its CPU minutes, and each bench its split by kind of run.
     - Open (``run-cost``). The runner records each ngspice run's own CPU time and the model and lane benches print it by kind of run. In the clean-clone run of e64d5e0 the model bench took 12.2 to 13.7 CPU minutes a corner against 10, over it at every corner, its curve 8.9 to 9.8, the lane transient 8.9 to 10.9 against 12, and the whole run 157 CPU minutes, within the 160 that leave room for the flow. The curve cost 6.4 to 7.3 a corner in the run of 93a7469 with the same decks. Clean-clone runs of ab0d434, 9316629, 8749f11 and 93a7469 took 179, 157, 111 and 113 CPU minutes with the same verdict, and the model bench met its share at every corner in none of the five runs. A run's CPU time thus moves with the machine's state by more than any cut made since. The lane transient paid 18 to 21 ms a Newton iteration in the run of e64d5e0, about 15 ms in that of 93a7469, 23 to 25 ms in that of ab0d434 and about 39 ms in that of 91da359. The slicer searches read a threshold or a sampling instant from one transient, 5.0 against 12.6 CPU minutes at tt as bisections (failure note on the slicer searches). Nodesets on the slicers, the clock chain and the transmitter stages end the operating points' gmin stepping in the slicer, step and Vref runs, with the same figures, and are taken (734e381, failure notes on the slicer searches and on the step responses' cost). The lane deck's start-up holds the dividers in reset for 4 TX clock cycles with the neighbours' streams led by 8 bits, and it keeps only the vectors that it writes. Both are taken (ecde0b7, 1cf8541), and they save 3.8 % of the lane transient's iterations at tt and its memory from 579 to 98 MB, with the eyes within 0.014 mV and 0.03 ps (failure note on the lane transient's cost). Each pair of identical line halves in rxclk's stand-in load is one line half with m=2, the same circuit, and the curve costs 9 % less side by side on CI's stock build (82f0076, failure note on the lane transient's cost, section 12). Each read level of the threshold searches follows a 50 mV preset since d282df2, which took the trim DAC and offset searches at tt from 0.79 to 1.24 CPU minutes side by side on CI's stock build (failure note on the offset search at C4). The curve's levers, a 2 ps step, averaged crossings, one or four interpolators a run, a shorter start and a start near the settled bias, were measured at tt, ss and ff and none is taken (failure note on the real-tree curve, section 4). None both keeps the figures and saves more than the load's swing, except the 2 ps step, which review L5 keeps out.
   * - M3
     - The interpolator curve was driven by zero-impedance behavioural sources.
     - serious
     - Curve behind the real clock receiver, quadrature and tree, fed at the pad through 50 ohm.
     - Interpolator rows at tt, ss and ff; failure note comparing both curves; the runner refuses a deck with a B, E, F, G, H or A element or a code model, and a unit test reads the decks of a channel bench run, every block deck and every cell.
     - Fixed: a bench source through 50 ohm drives rxclk's pad with the corner's far-end clock from the link's own step responses, and two runs of two interpolators with rxbit's loads hang on the tree's near ports. Against the replayed curve the INL moved by less than 0.6 ps at every corner (failure note on the real-tree curve). In the clean-clone run of e64d5e0: 64 codes, no non-monotonic step and INL 2.43, 5.26 and 4.53 ps at tt, ss and ff.
   * - M4
     - The duty loop passes the clock lane's crosstalk onto dckb.
     - serious
     - Loop bandwidth well below the period rate, cause restated.
     - ``eye_width`` at ss on the odd slicer, ``width_agreement``; pi jitter block deck with and without the slower loop.
     - Open (``width_agreement``, fourth attempt not taken). A 60 fF loop split between the rails ran on the lane at tt, ss and ff (3faafd3). At ff it halved ckb's spread and lowered the height agreement from 21.12 to 13.86 %, but at ss it narrowed the odd eye from 0.668 to 0.645 UI, below the 0.65 UI limit, raised the width agreement from 22.45 to 26.76 %, and its curve runs at ss read ckb's rise before the loop had settled, so b0d9dee restores the 15 fF loop. The cause at ss was measured on those lanes. With jitter-free instants the odd eye at ss would be 0.847 UI, within 0.02 UI of the even eye's 0.865 UI. ck's rise spreads 4.65 ps rms, which no loop acts on, and costs the odd eye 0.085 UI. The spacing from ck's rise to ckb's rise spreads 6.23 ps rms with the 15 fF loop and 7.02 ps with the 60 fF loop and costs 0.094 and 0.120 UI. Most of it comes from the falling edge's trim stage, not the loop, so a loop bandwidth alone does not bring the odd eye within 0.05 UI of the even eye (failure note on the duty loop's bandwidth, section 8). In the clean-clone run of e64d5e0 the odd eye at ss read 0.685 UI and the width agreement 20.49 %.
   * - M5
     - Each end trains only if the far end copies its own sequencer.
     - serious
     - Transmit schedule of fixed windows on each end's timer, guarded receive steps, a start stops the forwarded clock.
     - cocotb case of two slices wired crosswise, started apart in both orders.
     - Built: each transmitter follows a schedule of fixed windows on its own timer, each receive step runs inside its window with a guard at both ends, and a start stops the forwarded clock (P1, P2). The logic bench's crosswise bench holds two ``link_logic`` ends, each receiving the other's transmitter through its own lane emulation. On 06eac41 with the benches' windows, started 9.65 and 10.35 cycles apart in both orders, both ends reached mission mode with words received equal to words sent and every bit within 4.60 ps of its eye centre. The model and lane benches train one end whose far end is its own transmitter, which keeps the same schedule with no start skew.
   * - M6
     - Deskew passed on the bench's grid and failed between its points.
     - serious
     - Interpolator INL toward 2.5 ps at ff, skews off the grid through the model's own training.
     - ``deskew`` at tt, ss and ff on the RTL's 16 grid skews, the model's 129 grid skews and 128 skews drawn off the grid with a fixed seed; unit test of the RTL's deskew engine on the model's counts at six off-grid skews.
     - Open (``pi-inl-target``), deskew met. In the clean-clone run of e64d5e0 deskew read 8.07, 6.91 and 9.73 ps at tt, ss and ff, within 12 ps at every corner. In the run of 91da359 it read 38.61 ps at ff, where one of the RTL's bits was centred at code 7 after one noise error next to a lock at the eye's edge, fixed in 987157b (failure note on one bit of the RTL's deskew at ff), and the model's own training read 13.15 ps off the grid. The model's odd slicer on ckb's settled rise (52dac9f) brought that to 11.31 ps on 78e47e5. Attempt 8 of eight on the interpolator's lines and blend units, 215-fin gate capacitors on the lines and units 0 to 2 the only 4-fin units, is taken in dccbec1. It reads an INL of 2.43, 5.26 and 4.53 ps at tt, ss and ff in the run of e64d5e0, 0.53 ps above the 4 ps asked at ff, where at ss the quadrature spacing error of 6.36 ps sets most of it (failure note on the blend bent into an S at ff, section 6).
   * - M7
     - The logic is too large for two flow runs in a sign-off run.
     - serious
     - Logic held to about 15,000 cells, engines shared where it pays.
     - Flow bench prints cells and CPU minutes.
     - Open (``logic-size``): one offset calibration, one alignment search and one PRBS checker for all bits, deskew in lock step and a smaller scan engine take the logic from 78,137 to 43,379 cells and from 10,495 to 6,382 flip-flops (``make cells`` on 9ef1757 and the logic bench on 7d15b4f), 2.9 times the 15,000 of architecture section 4. The flow, which would give its CPU minutes, is later work.
   * - M8
     - Agreement compared each side's worse phase, not phase with phase.
     - moderate
     - Agreement for each phase, the worse reported.
     - ``height_agreement``, ``width_agreement``; unit test with unequal phases in both orders.
     - Fixed: ``measure/lane.py`` compares even with even and odd with odd and reports the worse, and the lane prints both. The review's case reads 28.6 %. In the clean-clone run of 91da359 this showed the odd phase's height at ff 26.93 % off, where the comparison of the worse phases had read 7.5 %. With the model's odd slicer on ckb's settled rise (52dac9f) and the interpolator's gate-capacitor lines (dccbec1), the clean-clone run of e64d5e0 read 8.48, 15.28 and 18.45 % at tt, ss and ff, and ``height_agreement`` is met at every corner.
   * - M9
     - Two of the three tool rows were the project's own use of the tool.
     - moderate
     - ``schematic`` key in the block configurations, rows narrowed to what the tool does wrong.
     - ``make crossed`` with a corner list; pending read line by line.
     - Fixed: both block configurations name their schematics, ``signoff sim`` then takes a corner list and ``--at vdd``, and ``make crossed`` runs the four crossings in one list. ``tool-sim-at-vdd`` is narrowed to the refusal of rscale and cscale, and ``tool-ic-rename`` names its trigger, an instance inside rxclk named like the deck's own (the node rename alone did not keep the .ic).
   * - M10
     - The margin scan takes same-cycle words at frame 48, not 32.
     - moderate
     - Scan word one register earlier, or the datasheet states the range.
     - Scan framing case with the scan word early and late.
     - Fixed: the scan engine holds the data words of the two cycles before and the scan words of this cycle and the three before, so that offset 32 pairs the words of one cycle and the offsets cover a scan word from 32 bits late to 31 bits early. Taking the scan word one register earlier would have put same-cycle words at offset 64. The logic bench's ``margin_scan_frame`` chose frames 32, 48 and 16 with the scan word on time, a word early and a word late, and fails on the old engine (failure note on the scan frame).
   * - M11
     - The logic bench cannot tell the odd slicer's flag from the scan slicer's, nor see code 63.
     - moderate
     - Untrimmable offsets of both signs on odd and scan slicers of other bits.
     - Offset cases checking each flag bit.
     - Fixed: ``offset_beyond_range`` plants offsets of +120 mV and -120 mV on an even, an odd and a scan slicer of six bits and checks FLAG_EVEN, FLAG_ODD and FLAG_SCAN and codes 0 and 63. With FLAG_ODD and FLAG_SCAN swapped in ``link_logic`` it fails.
   * - M12
     - The curve and blk_pi loaded ck and ckb with fewer latches than rxbit.
     - moderate
     - The five latch loads on both.
     - Interpolator rows, ``deskew``.
     - Fixed: each measured interpolator of the curve and of ``blk_pi`` carries the even slicer, the divide-by-2 and two latches on ck and the odd slicer and three latches on ckb, as in rxbit.
   * - M13
     - The quadrature taps do not reach the rails at ss.
     - moderate
     - Gain in each tap chain, so that the phase average sees equal rail-to-rail inputs.
     - Quadrature spacing error at ss and C4, model bench at C4.
     - Open after four attempts (``quad-tap-gain``). The splitters ahead of the tap outputs swing rail to rail at every corner, and the outputs stop at 80.5 to 81.7 % of the rail at ss under the averaging resistors. Two more gain stages, 12-fin outputs, 16 kohm averaging and two of these together gave spacing errors of 6.65, 7.24, 8.27 and 6.89 ps at ss against 7.00 ps on the rxclk lane block deck, none better at every corner (failure note on the quadrature taps' gain). The model bench at C4 ran on ebf972b and on 48ce3f1, whose interpolator dccbec1 takes, and stopped both times in the scan slicer's offset search, which read a 0.2 mV inversion against its 0.1 mV tolerance, so it printed no figure there (crossed corners datasheet, section 4.5). Both runs came before the slicer decks' nodesets of 734e381. On 9316629, with them, the model bench at C4 stopped in the same search between -1.4 and -1.2 mV. A level read right after a near decision read its threshold 0.20 to 0.25 mV higher than after a firm one, a trace held by the trim DAC's stacks, so since d282df2 each read level follows a 50 mV preset as a lane bit follows a data bit, with the tolerance unchanged (failure note on the offset search at C4). On d282df2 the model bench at C4 printed a deskew error of 8.255 ps, a timing margin of 0.6299 UI, an INL of 6.127 ps with a spacing error of 6.945 ps and a model eye of 97.91 mV and 0.779 UI.
   * - M14
     - The logic bench's committed tt case came from an earlier circuit.
     - moderate
     - Case regenerated from the current tree by its generator.
     - Logic bench on the regenerated case; unit test that fails on a case lacking a field that the generator writes.
     - Fixed: ``tests/cases/model_tt.json`` written again from the model bench of 78e47e5, with ckb's settled rise (1e99772), and the logic bench passes 22 of 22 cases on it in the clean-clone run of e64d5e0. ``tests/test_model_case.py`` takes the field list from the generator and holds planted and committed cases to it.
   * - M15
     - The review table's states were stale.
     - moderate
     - States from the latest clean-clone run.
     - This table read against the README.
     - Fixed: the states of this table are those of the clean-clone run of e64d5e0 where that run measured them, and name the run or commit that made any other figure.
   * - P1
     - Receive windows guarded only at their start. With S = 2,048 cycles, a guard of 2,064 and a deskew window of 14,064, a slowest bit of 12,000 cycles ends at the window's end and its last 2,048 cycles see the far end's alignment word, so a data code lands 4.5 codes off.
     - serious
     - A step ends G before its window closes, a window holds at least 2G plus the worst step, and the step times out at the window's end less G.
     - Crosswise case at the shortest windows, skew S in both orders, a lock near an eye's left edge, every bit's centring held to 12 ps.
     - Built: each receive step starts GUARD cycles after its window opens on its own end's timer and times out GUARD cycles before it closes (logic datasheet sections 3.8 and 3.10). The logic bench's crosswise bench holds two ``link_logic`` ends, each receiving the other's transmitter through its own lane emulation. On 06eac41 with the benches' windows, started 9.65 and 10.35 cycles apart in both orders, both ends reached mission mode with words received equal to words sent and every bit within 4.60 ps of its eye centre. A skew of 97 cycles, beyond GUARD, timed out in alignment on end B and was flagged, and end A reached mission mode with B's words correct.
   * - P2
     - A start on one end cannot succeed while the other is in mission mode, since the other end keeps sending core words.
     - serious
     - A start stops the starting end's forwarded clock for a stated time, and an end whose forwarded clock stops restarts its own schedule when it returns.
     - Cases of one end restarted in mission mode and retried after a time-out.
     - Built: a start holds ``clock_enable`` low for STOP cycles, which stops the clock lane's mux (``txclk``'s new enable, stopped and returned on its block deck), and an end whose receive clock stops leaves any state and restarts its schedule when it returns. End A restarted while B was in mission mode, and A retried after a deskew time-out, and both ends reached mission mode with every bit within 4.60 ps (crosswise bench on 06eac41).
   * - P3
     - The real-tree curve alone costs about the whole model bench share.
     - serious
     - Every part measured before it is cut, the model-row fault aimed at ``deskew_tt``.
     - ``.ci/run`` CPU split in the README.
     - Measured: the curve costs 19 to 21 CPU minutes a corner at a 1 ps step, against a model bench share of 10 (failure note on the real-tree curve), and 8.9 to 9.8 in the model benches of the clean-clone run of e64d5e0. The model-row fault is an averaging resistor of the quadrature at 80 kohm for 8 kohm, aimed at ``deskew_tt``, so its rerun is one model bench at tt (27.3 ps in a trial, 28.45 ps and 12.95 CPU minutes in the clean-clone run of e64d5e0). Open with ``run-cost``.
   * - P4
     - The Icarus trainings are more and longer than counted.
     - serious
     - Crosswise cases in the logic bench alone, shortest windows, off-grid skews by the model's own training.
     - Logic bench CPU minutes in the rest line.
     - Built: the off-grid skews are trained by the model's own training, and the benches program the shortest windows that hold a fresh training, a restart and a retry, 40, 376 and 25 units, so that a training takes 7,250 cycles (14.5 us) from start to mission mode against 5,001 cycles before the schedule (logic datasheet section 3.10). The crosswise cases run in the logic bench alone.
   * - P5
     - 200 CPU minutes does not fit 2 cores at the measured spread.
     - serious
     - The whole run held to 180 CPU minutes.
     - ``.ci/run`` on a clean clone.
     - Open (``run-cost``). The clean-clone run of e64d5e0 took 157 CPU minutes, within the 180 and the 160 that leave room for the flow. Clean-clone runs of ab0d434, 9316629, 8749f11 and 93a7469 took 179, 157, 111 and 113, that of 91da359 325, and that of 97628bc, with the circuits, benches and logic of 647df0e, 284. The model bench exceeds its share of 10 at every corner with 12.6, 12.2 and 13.7 at tt, ss and ff, and the logic bench with its fault's rerun took 24.7 (M2).
   * - Q1
     - The receive clock's loss detector takes this end's own stopped receive dividers for a lost clock. The dividers sit in reset from power-up to the first start, so no FIFO pointer moves and neither end trains, and the 16-cycle divider reset of window 0 is longer than a loss time of 8 cycles, so an end restarts without end.
     - serious
     - Loss and return judged only while ``rx_divider_reset`` is low, from 4 cycles after it falls. The receive dividers reset during the stop.
     - Unit bench of the schedule (``tests/logic/units/test_schedule.py``), loss and return cases.
     - Fixed: ``seq`` judges loss and return only while ``rx_divider_reset`` is low, from 4 cycles after it falls, and the receive dividers reset in the first 16 cycles of STOP (logic datasheet sections 3.8 and 3.9). The schedule's unit bench checks steps inside their windows and a loss in mission mode.
   * - Q2
     - The wait for the receive clock's return has no time-out. With the far end held in reset and its clock low, an end waits for ever and sets no status bit.
     - moderate
     - The wait ends at the calibration window's end less G as a clock-detect time-out.
     - Unit bench of the schedule, the clock-detect time-out case.
     - Fixed: the wait for a return ends at the calibration window's end less GUARD and sets the clock-detect time-out bit, checked by the unit bench's ``clock_detect_timeout``.
   * - Q3
     - A return can arrive during the end's own stop. With A started at cycle 0 and B at 120, B sees A's clock return inside its own stop and restarts there, A starts 120 cycles after B, beyond G, and bits 12 to 15 time out in alignment.
     - moderate
     - During its own stop an end only records a return, and starts at the later of its stop's end and the return.
     - Unit bench of the schedule, a return during the end's own stop.
     - Fixed: during its own STOP an end records a return and starts at the later of STOP's end and the return, checked by ``return_during_own_stop``.
   * - Q4
     - Two planned bench cases cannot pass as written. A retry with the same short deskew window times out every time, and the far end's loss detection is inside its logic, not a control of the emulation.
     - moderate
     - Window lengths latched at each start, the retry case lengthens the window before the retry, and the skew case holds A's clock from B in the emulation for G + 32 cycles.
     - Crosswise cases of the logic bench, the retry and the skew beyond G.
     - Fixed: window lengths are taken at each start and again when the windows open after STOP, the retry case writes A's longer deskew window once they are open, and the skew case holds A's clock from B in the emulation for G + 32 cycles. Both pass on 06eac41. The skew case times out in alignment, whose window leaves 12 cycles beyond the step and GUARD, and with a longer alignment window it reached mission mode with correct words, which the case would then list as a miss.
   * - Q5
     - FIFO reads forced to even-aligned pairs lose 1 ns of read margin at half the write clock's phases.
     - moderate
     - Today's read selection kept.
     - Logic datasheet section 3.7, the read margins of each depth.
     - Fixed: both FIFOs keep depth 8 and read any pair of entries, at least 4 ns after the write and 2 ns before the next write at every phase (logic datasheet section 3.7). Depth 4 was weighed and not taken.
   * - Q6
     - In lock step each phase of the deskew search lasts as long as its slowest bit, 54 cycles a code outward and 18 back, so a 27-code eye with one bit locked at each edge needs 6,200 to 6,700 cycles against a 6,144-cycle window. A lock attempt's recentre can also shift a locked bit's scan words by 4 decisions.
     - moderate
     - One 16-cycle settle and 4 FIFO cycles a step, the window sized from the RTL's own cycle count, and a recentre only for bits not yet locked.
     - ``benches/step_cycles.py`` on the benches' eyes, deskew unit bench with bits locked at different codes.
     - Fixed: one 16-cycle settle and 4 FIFO cycles a code, and a lock attempt recentres only bits not yet locked. The deskew step took 5,122 cycles at most on the five trainings of ``benches/step_cycles.py`` from reset on 1cf43db and 5,525 on the crosswise retry, which starts from the codes of the last training, and the benches' deskew window of 376 units (6,016 cycles) holds it with 362 cycles to spare (logic datasheet section 3.10).
   * - Q7
     - The proposed split sums to about 32,600 cells, 2.2 times the 15,000 target, and each flow run scaled from the first trial would take about 56 CPU minutes against 10.
     - serious
     - The cells of what is built counted, and the rest found or M7 taken back to review with the measured figures.
     - ``make cells`` and the logic bench's ``cells`` figure.
     - Open (``logic-size``): the logic maps to 43,379 cells with 6,382 flip-flops on 7d15b4f against 78,137 before, 2.9 times the budget. The receive FIFOs, deskew's per-bit parts, the barrel shifts and the register block are most of it (failure note on the logic's size).
