.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of the plan and their coverage
.. ----------------------------------------------------------------------------

Design review
=============

1 Scope
-------

The plan of the data slice was reviewed twice before design work. The
first review found R1 to R17, the second the cases S1 to S3. This table keeps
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
     - Built: scan demux4 on its own divider chain, dummy slicer on the scan ckb, dummy divider on the scan chain. ``lane`` reports 0 disagreements of 76 between the scan and the even data slicer at tt, ss and ff. cocotb framing open (logic not built).
   * - R3
     - The centring budget summed to 15 to 18 ps against 12 ps.
     - serious
     - INL target 2.5 ps, quarter-code edges, one rounding, 1.5 x INL.
     - ``deskew`` row of the ``model`` bench, skews in quarter-code steps.
     - Open: the ``deskew`` row needs the model bench, listed in ``signoff/pending``. The model's quarter-code edge rule has unit tests.
   * - R4
     - The forwarded clock's duty error lands on the odd slicer.
     - serious
     - Deskew measures the even and the odd eye and centres their mean.
     - Model training (unit tests with a duty error split between the eyes);
       ``deskew`` row.
     - Partly covered: model training measures both eyes and centres their mean, with unit tests of a split duty error. ``deskew`` row open.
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
     - Built: clock lane neighbours driven in the lane. ``eye_width`` is 0.807 UI at ss on transistors. ``timing_margin`` needs the model bench.
   * - R7
     - ss and ff lanes would run on codes found at tt.
     - serious
     - Training at each corner against that corner's model.
     - ``lane`` finds its codes on the model of its own corner.
     - Built: the lane bench trains on the model of its own corner from that corner's block runs, and the lane carries 136 PRBS7 bits with no error at tt, ss and ff on transistors. The training is the lane script's, not yet the RTL's (pending ``lane-codes``).
   * - R8
     - Deskew on the 64-code circle can centre on the crossing.
     - serious
     - Lock, step outward at most 31 codes, circular midpoint.
     - Model training unit tests with eyes at codes 62, 63, 0 and 1.
     - Covered by model unit tests with eyes across the wrap. The RTL deskew is open.
   * - R9
     - Independent even and odd dividers give 16 start states.
     - serious
     - One divider chain per interpolator, alignment over every start state.
     - ``demux4`` block bench over two start states; ``lane`` word framing
       search.
     - Built: one divider chain per interpolator. ``demux4`` block bench passes two start states at tt, ss and ff. The lane's word framing search tries every rotation and both even and odd pairings.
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
     - ``slicer`` bench prints the scan span at each corner.
     - Built: ``scandac`` sources a signed current into the scan slicer's tp and tn. ``slicer`` bench prints scan_span_mv at each corner (143 mV at ss, 136 mV at ff from the block runs).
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
     - Open: the logic and its flow are not built. demux4 brings its 1 GHz write clock out for the FIFO.
   * - R16
     - The run time of a whole sign-off was undercounted.
     - moderate
     - Benches and corners side by side, no circuit fault on the lane.
     - CI time of each landing.
     - Measured: the lane costs about 55 CPU seconds a nanosecond, far above the plan's one second a bit. The interpolator curve runs eight interpolators stepping through eight codes in one clock lane run. The whole ``signoff run`` took 57 minutes on 8 cores.
   * - R17
     - The timing margin was undefined.
     - moderate
     - Bathtub opening at 1e-12 at the effective threshold.
     - ``timing_margin`` (stretch) and the model's bathtub unit test.
     - Covered by the model's bathtub and its unit test. ``timing_margin`` (stretch) needs the model bench.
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
     - Held for the plan. Not built: the margin-scan engine and its cocotb case (pending ``scan-framing``).
   * - S3
     - No transmit crossing from the 500 MHz words to ser8's 1 Gb/s inputs,
       so bits of adjacent words can mix at some start-ups.
     - serious
     - ``ser8`` brings its 1 GHz clock out. A transmit FIFO with 16:8
       conversion launches on the edge opposite ser8's capture, constrained
       against that clock in the flow.
     - ``ser8`` block bench with inputs launched from ``ck1``; the transmit
       FIFO and its flow constraint.
     - Held for the plan. ``ser8`` brings ck1 out and states the launch window; its block bench launches the words from ck1. The transmit FIFO is not built (pending ``tx-fifo``).
