# Slicer searches too dear for the model bench

**Block.** `slicer`, `calsw`, `trimdac` and `scandac`, in the slicer block runs of the model, lane, slicer and slicer_mc benches.

**Seen.** The model and lane benches make four slicer searches at every corner. They find the trim DAC's mV a code from the thresholds at codes 0 and 63, the untrimmed offsets of the even, odd and scan slicers, and the sampling instants of the data and scan slicers. Each threshold and each instant was found by bisection, one ngspice run a step. Run as `block_runs` calls them at tt on 84963d7, the four searches took 96 runs and 12.6 CPU minutes of ngspice, 6.0 of them in the scan slicer's sampling instant. In 21 of that search's 22 runs the operating point fell through gmin stepping to source stepping.

**Cause.** A bisection step pays an operating point and two to three clock cycles of transient for one bit. A clock cycle of a one-slicer deck costs 0.5 to 0.9 CPU s at the 2 ps step, and 1.1 to 1.8 s with the scan DAC. The stacks of eight in the lower bits of both DACs and in their bias diodes start out with no current, and the scan DAC's operating point met a singular matrix on them.

Searches in one transient showed two properties of the slicer that the bisection had hidden.

1. The first two decisions after the operating point stray from the later ones at the same level. At code 17 with dvt +40 mV (slicer bench, tt) the first decision turned high from -0.8 mV while the second stayed low up to 0 mV, and the bisection, which counted a split as high, read -0.81 mV where the later decisions give +0.93 mV. At code 0 the bisection read -97.0 mV against -92.9 mV, so the old trim DAC figure was 2.2 % high at tt.
2. The slicer remembers its last decision. At tt the threshold after a high decision lies 0.25 to 0.42 mV above the threshold after a low one, and a level held between the two gives alternating decisions. At ss a rising step that follows a decision in its new state is sampled at least 0.15 ps earlier than one that follows the old state.

**Fix.** Every run now tries a level or a step time on each clock cycle of one transient and rests two cycles before its first read decision. The calibration is unchanged, the logic's successive approximation with one decision run a trim bit.

1. A threshold search steps the pad level once a cycle, 150 ps after the source edge while ck is low. A run rests two cycles 2 mV below the bracket of the threshold after a low decision, rises through that bracket, turns 2 mV above the bracket of the threshold after a high decision and falls through it. Each read decision bounds the threshold that its last decision selects. The first run tries five levels across the span, ends included, and each later run up to three levels in each open bracket. The figure is the mean of the two thresholds, since in data a decision follows a low or a high one about equally often.
2. A sampling instant search slides a pulse a cycle, each step at its own time after the source edge and back 150 ps after it, the rising block first, the times from late to early. A block is read up to its first step decided in the new state, so that every read step follows an old-state decision, as in a single step. The first run tries six times across ±80 ps, and each later run three or, where that closes the bracket, four.
3. Each stack node of both DACs has a nodeset at its drop below vdd at tt. No run of the new searches fell to source stepping at tt or ss.

The resolutions are those of the bisection, and they are given in the following table with the need behind each.

| search | resolution | need |
|---|---|---|
| offsets, each of the two thresholds | 0.2 mV, mean within ±0.1 mV | offset row of 6 mV, model's trim choice on a 2.8 mV step |
| trim DAC, each threshold at codes 0 and 63 | 0.5 mV | mV a code within ±0.008, residual offset in the model within ±0.25 mV at any code |
| sampling instant, rising and falling step | 0.2 ps | scan against data interpolator at equal code, 1 ps in the timing budget |

The spans end at the resolution without a spare run. An offset span is 12.8 mV wide and centred on the stated dvt for an untrimmed case, and each trim span covers 128 mV on its own side of zero.

**Checked.** Both methods ran at tt and ss from a script outside the tree that calls `trim_lsb`, `offsets_mv` and `sampling_instant_ps` twice as `block_runs` does, with the corner's header and cells (transistors). The bisection ran on 84963d7 and the new searches on a993b72, on a machine loaded to about 8 to 10 on 8 cores by other work. The figures are given in the following table.

| figure | tt, bisection | tt, new | ss, bisection | ss, new |
|---|---|---|---|---|
| trim DAC, mV a code | 2.8671 | 2.8056 | 3.1052 | 3.1210 |
| untrimmed offset, dvt +40 mV | 38.81 mV | 38.88 mV | 38.44 mV | 38.55 mV |
| untrimmed offset, dvt -40 mV | -40.19 mV | -40.18 mV | -40.69 mV | -40.58 mV |
| untrimmed offset, dvt 0 | -0.69 mV | -0.50 mV | -1.06 mV | -0.93 mV |
| data slicer sampling instant | 19.62 ps | 19.76 ps | 29.12 ps | 29.14 ps |
| scan slicer sampling instant | 20.81 ps | 20.83 ps | 30.15 ps | 30.18 ps |

The runs and CPU minutes of each search in the same runs are given in the following table.

| search | tt, bisection | tt, new | ss, bisection | ss, new |
|---|---|---|---|---|
| trim DAC | 22 runs, 1.96 | 8 runs, 1.25 | 22 runs, 1.14 | 8 runs, 1.15 |
| offsets | 29 runs, 2.10 | 11 runs, 1.49 | 29 runs, 1.62 | 12 runs, 1.51 |
| data sampling instant | 23 runs, 2.45 | 5 runs, 0.80 | 22 runs, 1.47 | 5 runs, 0.79 |
| scan sampling instant | 22 runs, 6.04 | 5 runs, 1.41 | 22 runs, 2.66 | 5 runs, 1.41 |
| whole script | 12.7 | 5.0 | 7.1 | 5.0 |

The sampling instants now cost a quarter to a half of the bisection's. The thresholds cost two thirds of the bisection's at tt and the same at ss, though each is now two thresholds. With the scan DAC's reference patched as in the model-row fault, the scan slicer's instant at tt moved from 20.83 to 17.18 ps, by -3.65 ps.

The slicer and slicer_mc benches use the same searches for the offset after trim. Their figures from `signoff sim` are given in the following table. The slicer bench ran on 84963d7 and on bf88870 side by side at each corner. The mismatch bench ran on 84963d7 and on b659ac8, whose offset search is that of bf88870, one after the other at a load of about 8 to 10.

| bench, corner | bisection | new |
|---|---|---|
| slicer, tt, dvt -40 mV and +40 mV | -2.69 and -0.81 mV, 2.05 CPU minutes | -2.53 and +0.93 mV, 1.81 CPU minutes |
| slicer, ss, dvt -40 mV and +40 mV | -1.19 and -0.94 mV, 1.63 CPU minutes | -0.78 and -0.63 mV, 1.76 CPU minutes |
| slicer_mc, tt, worst of 10 seeds | 3.06 mV, 8.5 CPU minutes | 2.93 mV, 8.6 CPU minutes |

The offsets that moved most sit at low trim codes, where the first decisions stray most, as at code 0. Seeds 4 and 8 of the mismatch bench, both at code 19, moved from -0.94 and -1.69 mV to +0.70 and +0.25 mV.

**Not taken.** Several slicers in one deck save nothing, since ngspice starts in 0.02 CPU s and the operating point of three copies cost 5.7 s against 0.6 s for one before the stack nodesets. A 4 ps step halves a cycle's cost, but one offset run at tt stalled on the clock input's edge with every option set, and an 8 ps step stalled in its first cycle. KLU ran a staircase in 11.8 CPU s against 9.8 s. A staircase that only rises reads the threshold after a low decision alone, 0.1 to 0.2 mV below the mean.

**Open.** The searches' runs are now all transient at the 2 ps step, and each search's run and cycle count is set by its resolution, so the next cut needs a larger step that never stalls or a search that adapts within one run. The mismatch bench's ten offsets after trim still each read two thresholds, and its 60 calibration runs still read the first two decisions after the operating point, which stray as item 1 says. They were left as they are with the logic's algorithm.

## Operating points

**Seen.** In the clean-clone run of 91da359 the four searches cost 4.7 to 5.5 CPU minutes a corner in each model and lane bench. Each run of the searches was profiled outside the sign-off run, with ngspice's own counts of time points and Newton iterations. Every operating point fell to dynamic gmin stepping and took 600 to 1,400 Newton iterations before the first time point, where a time point of the transient takes 2.4 to 3.3. The operating points were 30 to 45 % of the searches' analysis time at tt, ss and ff.

**Cause.** With ck low the slicer is in reset. Its tail, tp and tn then rest on leakage, ckn and the clock chain sit at the rails, and Newton's iteration from zero on every node does not converge within its limit. A nodeset on the slicer's nodes alone or on the clock chain's alone left gmin stepping in place, and only both together removed it.

**Fix.** Every slicer deck sets ck and the clock input low, the clock chain's middle node and ckn at vdd, ap and am at 0, apb and amb at vdd, tp and tn at 25 mV and the tail 20 mV above vref (`clock_nodesets` and `slicer_nodesets` in `blockruns/slicer.py`). A nodeset only seeds the first Newton iterations, and the operating point is the circuit's own. The outputs q and qb get none. Their keepers start balanced, and a nodeset on them at the level that the operating point finds changed the run's transient (6,782 Newton iterations against 4,098). The searches, their levels and step times, the 2 ps step and every tolerance are unchanged. The fix serves the slicer and slicer_mc benches too, since they build their decks with the same code.

**Checked.** The base of f52158c and the fix of 734e381 ran side by side at each corner, one ngspice each, on a machine loaded to about 7 to 9 on 8 cores by other work. A script outside the tree called `levels`, `responses`, `trim_lsb`, `offsets_mv` and `sampling_instants` as `block_runs` does, with ngspice's `rusage` added to each deck. It was started by `signoff sim` from a scratch configuration with the model bench's corners and cells, so that the runs have the corner's header and cells (transistors). The runs, simulated time, time points, Newton iterations and CPU minutes of each search are given in the following table. The operating point's iterations are in brackets.

| search, corner | runs | simulated | time points | iterations, base | iterations, fix | CPU min, base | CPU min, fix |
|---|---|---|---|---|---|---|---|
| trim DAC, tt | 8 | 19.90 ns | 11,244 | 41,249 (6,054) | 35,295 (131) | 0.228 | 0.150 |
| offsets, tt | 11 | 24.55 ns | 13,860 | 50,213 (6,910) | 43,426 (137) | 0.202 | 0.165 |
| data sampling instant, tt | 5 | 13.25 ns | 7,638 | 26,876 (3,135) | 23,798 (60) | 0.104 | 0.081 |
| scan sampling instant, tt | 5 | 13.00 ns | 7,494 | 27,212 (4,000) | 23,285 (60) | 0.195 | 0.120 |
| trim DAC, ss | 8 | 19.90 ns | 11,244 | 40,182 (5,777) | 34,497 (92) | 0.257 | 0.183 |
| offsets, ss | 12 | 25.85 ns | 14,594 | 53,113 (8,510) | 44,738 (132) | 0.347 | 0.226 |
| data sampling instant, ss | 5 | 13.00 ns | 7,491 | 26,425 (3,570) | 22,910 (55) | 0.182 | 0.093 |
| scan sampling instant, ss | 5 | 13.00 ns | 7,491 | 27,116 (4,325) | 22,876 (55) | 0.229 | 0.138 |
| trim DAC, ff | 8 | 19.90 ns | 11,244 | 42,435 (6,863) | 35,655 (165) | 0.250 | 0.177 |
| offsets, ff | 12 | 25.85 ns | 14,594 | 56,752 (10,333) | 47,451 (1,099) | 0.442 | 0.230 |
| data sampling instant, ff | 5 | 12.75 ns | 7,355 | 27,066 (3,980) | 23,247 (95) | 0.190 | 0.101 |
| scan sampling instant, ff | 5 | 13.00 ns | 7,499 | 30,456 (6,546) | 25,507 (1,610) | 0.282 | 0.166 |

The four searches took 0.729, 1.014 and 1.164 CPU minutes at tt, ss and ff with the base and 0.516, 0.640 and 0.674 with the fix, 29 to 42 % less. The transient's iterations agree within 0.1 %. The CPU time of one run moved by up to a quarter between repeats at this load, so the iterations are the figure that compares the two. These runs used the faster ngspice 45 build of working sessions (FARM_NGSPICE=1), and the stock build that CI runs took five to seven times these CPU minutes in the clean-clone run, so the CPU minutes of this section compare the base with the fix only. At ff two runs of 30 still stepped gmin, one offset run and one scan sampling run. Gmin stepping leaves the latch's outputs either balanced or decided. It left them decided in 5, 6 and 5 of the base's 29 or 30 runs at tt, ss and ff, and the nodesets leave them balanced but in one run at ff. The two rest cycles before the first read decision absorb either start, as the unchanged figures below show.

Every figure of the searches is the same in the base and the fix at each corner, to the last printed digit of the thresholds and within 1e-7 ps for the sampling instants. They are given in the following table.

| figure | tt | ss | ff |
|---|---|---|---|
| trim DAC, mV a code | 2.80556 | 3.12103 | 2.96429 |
| untrimmed offset, dvt +40 mV | 38.875 mV | 38.550 mV | 39.600 mV |
| untrimmed offset, dvt -40 mV | -40.175 mV | -40.575 mV | -39.475 mV |
| untrimmed offset, dvt 0 | -0.500 mV | -0.925 mV | 0.125 mV |
| data slicer sampling instant | 19.7624 ps | 29.1357 ps | 12.5341 ps |
| scan slicer sampling instant | 20.8316 ps | 30.1813 ps | 14.4758 ps |

The slicer and slicer_mc benches ran with `MAULINK_JOBS=1 signoff sim signoff/maulinkmargin.toml slicer --corner tt --at dvt=-0.04,0.04` (and `--corner ss`) and `MAULINK_JOBS=1 signoff sim signoff/maulinkmargin.toml slicer_mc --corner tt`, from an export of f52158c and from the worktree at 734e381. The slicer benches of base and fix ran one after the other, and the mismatch benches side by side. Their figures and the CPU minutes that each bench printed, on the faster session build of ngspice, are given in the following table.

| bench, corner | base, f52158c | fix, 734e381 |
|---|---|---|
| slicer, tt, dvt -40 mV and +40 mV | -2.525 and +0.925 mV, codes 46 and 17, 0.306 and 0.331 CPU min | -2.525 and +0.925 mV, codes 46 and 17, 0.124 and 0.200 CPU min |
| slicer, ss, dvt -40 mV and +40 mV | -0.775 and -0.625 mV, codes 45 and 18, 0.283 and 0.341 CPU min | -0.775 and -0.625 mV, codes 45 and 18, 0.154 and 0.154 CPU min |
| slicer_mc, tt, worst of 10 seeds | 2.925 mV, 2.46 CPU min | 2.925 mV, 1.84 CPU min |

All ten seeds of the mismatch bench gave the same trim codes and offsets in both.

`make block-profile CORNER=tt` on 27f2345 runs the same parts of the fix on two ngspice runs at once. It repeated the fix's counts of the first table and its figures to the last digit, in 0.77 CPU minutes and 46 s.

**Resolutions.** Each search already stops at the resolution that its row or the model needs, given in the table of resolutions above. The untrimmed offsets set the model's trim codes, and at ss the odd slicer's crossing of its trim lies 0.0005 of a code, 0.002 mV, from the next code. A coarser offset or trim DAC search would therefore move a trim code that the lane and the logic's case then carry, and the resolutions were kept. A trim DAC transfer read from one slow ramp at its 0.5 mV resolution would take 256 clock cycles for each 128 mV span, against 40 cycles of the search a code.

**Not taken, second pass.** A 4 ps step stalled again on the trim DAC's span run at code 63 at tt, with "timestep too small" on the clock input at 2.3615 ns, and with gear integration at 1.3655 ns. A 3 ps step ran that deck to its end with 1,227 time points against 1,716. It was not taken, since a stall fails the bench and only every search at every corner could show that 3 ps never stalls.

One rest cycle before the first read decision, in place of two, took 10 % fewer iterations at tt with the nodesets. It moved the even slicer's untrimmed offset from 38.875 to 38.925 mV and the scan slicer's sampling instant by -0.0014 ps, so the first decisions still stray. It was not taken, since the odd slicer's trim at ss lies 0.002 mV from its next code.
