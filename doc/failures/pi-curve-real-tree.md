# Interpolator curve replayed through behavioural sources

**Block.** `pi` behind `clkrx`, `quad` and the `clkbuf` tree, in the model bench and the pi command bench (review M1, M3, M12, P3 and L5).

**Seen.** The curve ran the clock lane once with stand-in loads, kept one settled period of i, q, ib and qb, and replayed it into four runs of 16 codes through zero-impedance B sources. No ideal source may stand between the IP's blocks. The measured interpolator carried the even and odd slicers and the ÷2 but none of the five latches that `rxbit` clocks from `dck` and `dckb`, and `blk_pi` carried the same short load. Each code's duty paired the first rise and the first fall after the read time, so where the fall came first it paired edges of two periods.

**Cause.** The replay was a way to pay for the clock lane's settling once, at the price of a behavioural source.

## 1 Fix

The curve now runs behind the real tree. A bench source through 50 ohm drives the clock pad of `rxclk` with the corner's far-end clock. That clock is the sum of the link's own rising and falling step responses (at the even slicer's input) launched on each edge of the TX clock source, doubled for the 50 ohm source into the pad's 50 ohm termination. So the curve needs neither the transmitter nor the trace. The source is a mean and the fewest sines whose sum stays within 0.25 mV of that period (12 harmonics at tt, 10 at ss and 13 at ff), all V sources in series. Four interpolators hang on the tree's near ports and `piload` makes up the other 12, so the tree carries 32 interpolators' load. Each measured interpolator carries the loads that it has in `rxbit`: the even slicer, the ÷2 and the latches of `dck` on ck, the odd slicer and the latches of `dckb` on ckb. Each steps through 16 codes from the code below its first, so every code is read in the second period after a step from its neighbour. The run starts from zero with uic and each duty loop's control at mid-rail, and the first code steps after 5.5 ns. Each crossing is measured from its read time, because ngspice prints an absolute time past 10 ns to a tenth of a ps, and each code's duty pairs its rise with the fall that follows it. `blk_pi` carries the same five latches.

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
