# Interpolator curve replayed through behavioural sources

**Block.** `pi` behind `clkrx`, `quad` and the `clkbuf` tree, in the model bench and the pi command bench (review M1, M3, M12, P3 and L5).

**Seen.** The curve ran the clock lane once with stand-in loads, kept one settled period of i, q, ib and qb, and replayed it into four runs of 16 codes through zero-impedance B sources. No ideal source may stand between the IP's blocks. The measured interpolator carried the even and odd slicers and the ÷2 but none of the five latches that `rxbit` clocks from `dck` and `dckb`, and `blk_pi` carried the same short load. Each code's duty paired the first rise and the first fall after the read time, so where the fall came first it paired edges of two periods.

**Cause.** The replay was a way to pay for the clock lane's settling once, at the price of a behavioural source.

## 1 Fix

The curve now runs behind the real tree. A bench source through 50 ohm drives the clock pad of `rxclk` with the corner's far-end clock. That clock is the sum of the link's own rising and falling step responses (at the even slicer's input) launched on each edge of the TX clock source, doubled for the 50 ohm source into the pad's 50 ohm termination. So the curve needs neither the transmitter nor the trace. The source is a mean and the fewest sines whose sum stays within 0.25 mV of that period (12 harmonics at tt, 10 at ss and 13 at ff), all V sources in series. Each of two runs hangs two interpolators on the tree's near ports and `piload` makes up the other 14, so the tree carries 32 interpolators' load in both. Each measured interpolator carries the loads that it has in `rxbit`: the even slicer, the ÷2 and the latches of `dck` on ck, the odd slicer and the latches of `dckb` on ckb. Each steps through 16 codes from the code below its first, so every code is read in the second period after a step from its neighbour. The run starts from zero with uic and each duty loop's control at mid-rail, and the first code steps after 5.5 ns. Each crossing is measured from its read time, because ngspice prints an absolute time past 10 ns to a tenth of a ps, and each code's duty pairs its rise with the fall that follows it. `blk_pi` carries the same five latches.

## 2 Curves compared

The replayed and the new curve are compared in the following table, with the deskew error that the model bench trains on each. The replayed figures come from the pi and model benches of the clean-clone run of c47e8a2. The new ones come from `signoff sim signoff/maulinkmargin.toml model --corner C` on d206167, which steps the first code after 5.5 ns (section 3). All are transistors at a 1 ps largest step.

| figure | tt replayed | tt new | ss replayed | ss new | ff replayed | ff new |
|---|---|---|---|---|---|---|
| INL | 3.87 ps | 3.28 ps | 5.53 ps | 5.57 ps | 6.49 ps | 6.75 ps |
| smallest step | 2.48 ps | 2.61 ps | 2.03 ps | 2.25 ps | 1.51 ps | 1.51 ps |
| largest step | not printed | 5.61 ps | not printed | 6.49 ps | not printed | 7.38 ps |
| non-monotonic steps | 0 | 0 | 0 | 0 | 0 | 0 |
| ck duty error, codes held two periods | 3.95 ps | 2.07 ps | 4.37 ps | 4.38 ps | 10.05 ps | 9.52 ps |
| quadrature spacing error | 1.49 ps | 1.08 ps | 6.51 ps | 6.36 ps | 0.75 ps | 0.95 ps |
| receive clock path, pad to ck at code 0 | 358.5 ps | 357.3 ps | 498.4 ps | 495.4 ps | 242.6 ps | 242.5 ps |
| deskew error, 16 bits trained by the RTL | 7.28 ps | 3.78 ps | 11.22 ps | 9.53 ps | 10.68 ps | 12.07 ps |

The new curve moves INL by less than 0.6 ps and the clock path by less than 3.1 ps. Its duty errors are all positive. The duty error at tt falls from 3.95 to 2.07 ps. The new curve pairs each rise with the fall that follows it and reads every code after a one-code step, and the replayed one did neither. Which of the two moved the figure was not separated.

At ff the deskew error on the new curve, 12.07 ps, misses its 12 ps limit. The centring budget books 1.5 times the INL and half the duty error, which are 10.1 and 4.8 ps at ff against 3.8 and 1.5 ps, so the row waits for the interpolator's INL and duty error at ff (review M6). It is listed in `signoff/pending`.

## 3 Settling at ss

With the first code stepping after 3 ns, the curve at ss printed INL 7.64 ps, two non-monotonic steps (-2.85 ps into code 48 and -2.12 ps into code 32) and a duty error of -32.85 ps (`signoff sim signoff/maulinkmargin.toml model --corner ss` on dd7a1fd, transistors). Each of these fell on the first code of an interpolator, and the quadrature's spacings moved by up to 1.7 ps over its first five codes. At tt the first codes sat on the curve and the spacings moved by less than 0.03 ps. The quadrature's chains and their couplings settle more slowly at ss, so the first code now steps after 5.5 ns, where the spacings at ss had come within 0.03 ps of their settled values.

## 4 Cost

The curve costs 19 to 21 CPU minutes a corner, three to four times its share of 4 to 5. The measured interpolator with its slicers, ÷2 and latches costs about 0.28 CPU minutes a simulated ns at a 1 ps step under the machine's load, and the tree about 0.24. Reading 64 codes held two periods each is 32 interpolator-ns on its own, 7 to 9 CPU minutes, before the tree and the settling. No variant below meets the share without a coarser step.

The full curves at tt are given in the following table (`python3 benches/pi.py` as the pi command bench of `benches/blocks/design.toml`, `/tmp` trial runs on the working tree before 3dcf14f, whose decks differ from it in instance names only, transistors). The CPU minutes are those of the curve's ngspice run alone.

| variant | largest step | curve CPU minutes | INL | smallest step | duty error |
|---|---|---|---|---|---|
| one run, four interpolators of 16 codes, 3 ns settling | 1 ps | 15.73 | 3.29 ps | 2.59 ps | 2.07 ps |
| the same | 2 ps | 8.94 | 3.28 ps | 2.58 ps | 2.08 ps |

In the model bench the curve's run cost the CPU minutes given in the following table, beside the whole bench's (`signoff sim signoff/maulinkmargin.toml model --corner C`, transistors). The bench's slicer runs took the rest, and the RTL training about 2.8 minutes.

| corner | commit | settling | curve CPU minutes | bench CPU minutes | bench wall minutes |
|---|---|---|---|---|---|
| tt | dd7a1fd | 3 ns | 16.42 | 33.54 | 26.38 |
| tt | d206167 | 5.5 ns | 19.36 | 35.59 | 24.74 |
| ss | dd7a1fd | 3 ns | 14.81 | 27.17 | 25.44 |
| ss | d206167 | 5.5 ns | 19.12 | 31.17 | 27.93 |
| ff | d206167 | 5.5 ns | 21.42 | 36.27 | 29.99 |

The other variants were profiled on starts of 1.5 ns at tt, the tree with one or four interpolators, and read no curve. Their CPU seconds are given in the following table (`/tmp` trial runs on the working tree before 3dcf14f, transistors).

| variant | CPU seconds | time points |
|---|---|---|
| one interpolator, pad source a PWL of 31 corners a period, 1 ps | 46.9 | 2042 |
| the same with KLU | 46.3 | 2042 |
| one interpolator, pad source of sines, 1 ps | 37.6 and 33.1 in two runs | 1516 |
| the same at 2 ps | 18.2 | 768 |
| four interpolators, PWL pad source, 1 ps | 121.5 | 2041 |

A PWL source sets a breakpoint at each corner and ngspice shortens its step after each, so the sines save about a fifth. A start from the operating point failed with four interpolators ("timestep too small" after gmin and source stepping). With two interpolators at fixed codes it settled in about 12 periods, as a start from zero did, in runs of 7 ns. At tt the tree's outputs take about 5 periods to start and each duty loop about 6 more from mid-rail. One run costs the least because each run pays for a tree and its settling. Four interpolators of 16 codes balance the tree's share against each interpolator's settling. By the measured costs of the parts, two interpolators of 32 codes would cost about the same and eight of 8 codes about a sixth more. Neither was run.

The 2 ps step moves INL by 0.02 ps and the smallest step by 0.01 ps at tt and would halve the cost, but review L5 asks for 1 ps or several crossings averaged a code. Averaging two crossings would need a third period a code, which leaves about a quarter of the saving and changes the period in which the duty is read. The curve stays at 1 ps.

### 4.1 Levers measured

The levers below were measured with the pi command bench at one ngspice run at a time, `MAULINK_JOBS=1 signoff sim benches/blocks/design.toml pi --corner C`, on transistors. Its curve is the model bench's. The variants are given in the following table. The old settings ran on 663f570, which adds measures of the first period's rise and writes the bias nodes but leaves the run as it was. The others ran on 0d071be (V1) and 08f0a6f, whose bench takes each setting from a `PI_TRIAL_` variable of the environment. The hold is the periods from a code's change to its read. Reads are the periods whose rises are averaged, the first at the end of the hold, and the duty is read in that first one.

| variant | largest step | hold, reads | runs of interpolators | start | first code steps after |
|---|---|---|---|---|---|
| A, old settings | 1 ps | 2, 1 | 2 of 2 | zero, controls at mid-rail | 5.5 ns |
| B | 2 ps | 2, 1 | 2 of 2 | as A | 5.5 ns |
| V1 | 1 ps | 2, 2 | 2 of 2 | as A | 5.5 ns |
| C | 2 ps | 2, 2 | 2 of 2 | as A | 5.5 ns |
| D | 1 ps | 2, 1 | 1 of 4 | as A | 5.5 ns |
| L | 1 ps | 2, 1 | 4 of 1 | as A | 5.5 ns |
| J | 1 ps | 2, 1 | 2 of 2 | as A | 4.5 ns |
| E | 1 ps | 2, 1 | 2 of 2 | pad at its mean, bias nodes at mid-rail | 5.5 ns |
| K, I, F, G | 1 ps | 2, 1 | 2 of 2 | as E | 4.5, 4.0, 2.5 and 2.0 ns |

The figures of each variant are given in the following table. The CPU minutes are the curve's ngspice runs as the bench printed them. They swung by up to a half between runs of the same length, because other work kept the machine's load average at 6 to 11 on its 8 cores, so costs are compared in section 4.4 on runs started side by side.

| variant | corner | INL | smallest, largest step | non-monotonic steps | duty error | quadrature spacing error | clock path | curve CPU minutes |
|---|---|---|---|---|---|---|---|---|
| A | tt | 3.28 ps | 2.61, 5.61 ps | 0 | 2.07 ps | 1.08 ps | 357.3 ps | 1.75 |
| A | ss | 5.57 ps | 2.25, 6.49 ps | 0 | 4.38 ps | 6.36 ps | 495.4 ps | 1.73 |
| A | ff | 6.75 ps | 1.51, 7.38 ps | 0 | 9.52 ps | 0.95 ps | 242.5 ps | 1.84 |
| B | tt | 3.27 ps | 2.60, 5.60 ps | 0 | 2.08 ps | 1.05 ps | 357.7 ps | 1.56 |
| B | ss | 5.57 ps | 2.25, 6.49 ps | 0 | 4.39 ps | 6.38 ps | 495.6 ps | 1.50 |
| B | ff | 6.76 ps | 1.53, 7.40 ps | 0 | 9.48 ps | 0.97 ps | 243.0 ps | 1.54 |
| V1 | tt | 3.31 ps | 2.58, 5.60 ps | 0 | 1.89 ps | 1.08 ps | 357.3 ps | 3.02 |
| V1 | ss | 5.49 ps | 2.27, 6.58 ps | 0 | 4.29 ps | 6.36 ps | 495.4 ps | 3.01 |
| V1 | ff | 6.76 ps | 1.51, 7.38 ps | 0 | -3.63 ps | 0.95 ps | 242.5 ps | 3.33 |
| C | tt | 3.30 ps | 2.58, 5.60 ps | 0 | 1.86 ps | 1.05 ps | 357.7 ps | 2.05 |
| C | ss | 5.49 ps | 2.27, 6.58 ps | 0 | 4.30 ps | 6.38 ps | 495.6 ps | 1.81 |
| C | ff | 6.77 ps | 1.53, 7.40 ps | 0 | -3.70 ps | 0.97 ps | 243.0 ps | 2.20 |
| D | tt | 3.28 ps | 2.61, 5.61 ps | 0 | 2.07 ps | 1.08 ps | 357.3 ps | 1.79 |
| D | ss | 5.57 ps | 2.25, 6.49 ps | 0 | 4.38 ps | 6.36 ps | 495.4 ps | 1.83 |
| D | ff | 6.75 ps | 1.51, 7.38 ps | 0 | 9.52 ps | 0.95 ps | 242.5 ps | 2.16 |
| L | tt | 3.28 ps | 2.61, 5.61 ps | 0 | 2.07 ps | 1.08 ps | 357.3 ps | 2.30 |
| J | tt | 3.28 ps | 2.61, 5.61 ps | 0 | 2.07 ps | 1.08 ps | 357.3 ps | 2.44 |
| J | ss | 5.58 ps | 2.15, 6.49 ps | 0 | 4.38 ps | 6.51 ps | 495.6 ps | 2.21 |
| J | ff | 6.75 ps | 1.51, 7.38 ps | 0 | 9.52 ps | 0.95 ps | 242.5 ps | 2.54 |
| E | tt | 3.26 ps | 2.61, 5.61 ps | 0 | 2.10 ps | 1.08 ps | 357.3 ps | 2.47 |
| E | ss | 5.63 ps | 2.24, 6.49 ps | 0 | 4.52 ps | 6.33 ps | 495.3 ps | 2.28 |
| E | ff | 6.81 ps | 1.51, 7.38 ps | 0 | 9.75 ps | 0.95 ps | 242.4 ps | 2.52 |
| K | tt | 3.26 ps | 2.61, 5.61 ps | 0 | 2.10 ps | 1.08 ps | 357.3 ps | 2.22 |
| K | ss | 5.63 ps | 2.23, 6.49 ps | 0 | 4.52 ps | 6.33 ps | 495.3 ps | 2.11 |
| K | ff | 6.81 ps | 1.51, 7.38 ps | 0 | 9.75 ps | 0.95 ps | 242.4 ps | 2.23 |
| I | ss | 5.63 ps | 2.21, 6.49 ps | 0 | 4.52 ps | 6.33 ps | 495.3 ps | 1.57 |
| F | ss | 5.66 ps | 1.37, 6.49 ps | 0 | -23.22 ps | 6.69 ps | 494.5 ps | 1.67 |
| G | ss | 5.74 ps | 0.68, 6.53 ps | 0 | -32.08 ps | 7.60 ps | 495.5 ps | 1.48 |

Variant A gives the figures of the clean-clone run of 91da359 to their last printed digit, and so does the pi command bench on b08dba9, which keeps the old settings, with its curve at 1.76, 1.50 and 1.54 CPU minutes at tt, ss and ff. These runs used the faster ngspice 45 build of working sessions (FARM_NGSPICE=1), where the curve costs 1.73 to 1.84 CPU minutes a corner. The stock build that CI runs took 20 to 22 for the same decks in the clean-clone run, so the CPU minutes of this section compare the variants with each other only. No lever below is taken, since none both keeps the figures and saves more than the load's swing, but for the 2 ps step that review L5 keeps out.

### 4.2 Largest step and averaged crossings

Each code's rise in the first period of its hold was measured at 1 ps beside the read rise (variant A). The differences are given in the following table, over the 63 codes whose first-period rise is not the read one.

| corner | largest difference | median difference | codes within 0.1 ps | largest, rise 125 ps or more after the change |
|---|---|---|---|---|
| tt | 5.65 ps | 1.51 ps | 0 | 1.82 ps |
| ss | 6.32 ps | 3.37 ps | 0 | 5.17 ps |
| ff | 7.34 ps | 0.62 ps | 5 | 0.80 ps |

The first period's rise is still moving, even half a period after the change, so averaging it would change the curve. The cheapest form left reads a third period and averages the rises of the second and third, with the duty read in the second (V1 and C). The second and third rises of a code differ by -0.64 to +0.48 ps at ss. The third period also lengthens every hold, which moves each code's second-period rise by up to 0.17 ps and the duty error at ff from 9.52 to -3.63 ps (A against V1). The duty loop enters each code with the previous code's hold behind it, so the duty error held two periods belongs to a two-period cadence and no longer hold keeps it.

Averaging does not remove the 2 ps step's error either. Against 1 ps, each code's delay moves by up to 0.03, 0.03 and 0.07 ps at tt, ss and ff with one read (B against A) and by the same with two (C against V1). The receive clock path moves by 0.4 to 0.5 ps in both. The error is the step's, shared by both periods' rises. The curve stays at 1 ps with one read, as review L5 asks.

### 4.3 Settling before the first code

Variant E starts the pad at its mean and the coupling and bias nodes at mid-rail, where their settled means lie within 25 mV at ss. These are g and ck of `clkrx`, lp1, lp2, y, vb, i0, q0, is, qs, ds, es, vbv, iv0 and qv0 of `quad`, and dc, mixg, vb and vr of each interpolator. In two runs of deck F at ss to 8 ns with ngspice on its own, with and without them, the spacing of i to q came within 0.02 ps of its settled 60.88 ps at 3.5 ns against 4.5 ns. At ss each code's delay, duty and spacing at 4.5 ns (K) lie within 0.03, 0.16 and 0.002 ps of those at 5.5 ns (E), the first codes of each interpolator (0, 16, 32 and 48) among them, and at tt and ff within 0.001, 0.05 and 0.001 ps. At 4.0 ns the first code of a run still shows its duty loop 1.0 ps off, and at 2.5 and 2.0 ns the curve at ss is wrong (F and G). Without the initial conditions 4.5 ns is short at ss, where the spacing error reads 6.51 against 6.36 ps (J).

The initial conditions leave the circuit in another state, however. At every corner the delays of whole interpolators, or of runs of their codes, move together by about 0.12 ps against A, at 5.5 ns as at 4.5 ns, which moves INL by up to 0.06 ps and the duty error by up to 0.23 ps. The element that keeps this two-valued state was not found. It bounds how closely any start reproduces the curve. The saving, 1 ns of each run's 13.6 ns or 7 %, is smaller than the swing of the CPU minutes with the load, and the start is not taken.

### 4.4 Runs of interpolators and cost per time point

Copies of the decks of A, B, D and L at tt were rerun side by side with ngspice on its own (`ngspice -b`), so that the runs of each set saw the same load. Their CPU seconds are given in the following table. A run of 13.6 ns wrote 13,738 time points at 1 ps and 6,907 at 2 ps, so nearly every point sits at the largest step.

| runs side by side | deck, interpolators, step | CPU seconds | of the run of two at 1 ps |
|---|---|---|---|
| first | A, 2, 1 ps | 49.0 | 1 |
| first | B, 2, 2 ps | 30.6 | 0.62 |
| first | D, 4, 1 ps | 103.3 | 2.11 |
| second | A, 2, 1 ps | 76.1 | 1 |
| second | L, 1, 1 ps | 42.7 | 0.56 |
| second | B, 2, 2 ps | 40.3 | 0.53 |

A time point of the run of four costs twice that of a run of two, so the tree that a run pays once is the smaller part. For the 64 codes, one run of four costs about 2.1 runs of two against 2 for today's two runs, and four runs of one about 2.2. One run of four would also end in 103 s where two runs of two side by side end in about 50 s, and the lane bench's block runs wait for the curve. Two runs of two stay. A 2 ps step would save 38 to 47 % of the curve, and section 4.2 keeps it out.

A breakpoint of the controls' PWL sources makes ngspice restart with steps below the written time's ten digits, so the written vectors repeat a time. At 2 ps this stopped the receive clock path's reader on 0d071be. The reader now keeps the first of each repeated time (08f0a6f).
