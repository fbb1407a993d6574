# Duty loop corrected ck's fall period by period

**Block.** `pi`, duty loop (review M4).

**Seen.** With its 15 fF integrator the loop took out about three quarters of a duty error in each period at ss, and overshot at tt and ff, where it rang from the start. After a step from code 0 to code 16 at ss, the first period after the step read 10.84 ps below the settled duty and the next 2.85 ps below it. Each period's edge error therefore reached the next fall of ck, which is the rise of ckb and the odd slicer's sampling edge. With the four phases' edges jittered on the pi jitter deck at ss, ckb rose with the same spread as ck, or more, and the control rippled by 55 mV at 1.7 ps rms and 78 mV at three times that.

**Cause.** The pump's current against 15 fF gives a loop gain near one a period, so the loop is a period-by-period correction and not an average.

**Fix tried, not taken.** A 60 fF integrator, split into 30 fF to each rail, with the pump unchanged (7a6e70e, fourth attempt on width agreement). The loop then takes out about a fifth of an error a period at ss and about half at tt and ff, where the trim is more sensitive to its control. Half the integrator goes to the supply, so a supply ramp, or a run from zero with uic, starts the control near mid-rail, close to where it settles. The pump's current is kept, because a halved pump doubled the settled duty error at ss (attempt 2 below). The design keeps the 15 fF loop. On the lane at ss the slower loop narrowed the odd eye from 0.668 to 0.645 UI, below the 0.65 UI limit, and the curve's runs at ss read ckb's settled rise before it had settled (section 8). At ff it halved ckb's spread and raised the odd eye by 6.6 mV (section 7).

## 1 Runs

Every figure comes from transistors, ngspice on the ASAP7 models before layout, on the block decks of c7da0ab. The first runs used those decks before their last edits, which added the jitter scale, printed every period and took the step deck's last period off. None of these edits moves a figure at tt or ss. The circuit before is that of 84963d7, and the circuit after is that of 7a6e70e. Attempts 2 and 3 ran on edited copies of `analog/` of 84963d7 through a copy of the design configuration, and were not committed. The circuit after first ran as such a copy as well. Rerun from the tree of d1d8aae, the pi jitter deck and the pi deck at ss gave the same figures to the last printed digit. The runs are given in the following table.

| deck | command | what it reads |
|---|---|---|
| pi jitter | `signoff sim benches/blocks/design.toml blk_pi_jitter --corner ss`, and with `--at jitterscale=3` | rms and peak to peak of 48 edges from 8 ns, code 0, the four phases jittered by a seeded 1.7 ps rms (5.1 ps at scale 3) |
| pi step | `signoff sim benches/blocks/design.toml blk_pi_step --corner C` | duty period by period from zero with uic, code 0 then code 16 from 11.875 ns |
| pi | `make block BENCH=blk_pi CORNER=ss` | delay, duty and skew at codes 0, 4, 8, 12 and 16 |

## 2 Edge spread

The edge spread at ss on the pi jitter deck is given in the following table, as rms and peak to peak in ps. The input rows are i's own edges at the interpolator's input.

| jitter on the phases | circuit | i rise | i fall | ck rise | ckb rise | ck high time | control ripple |
|---|---|---|---|---|---|---|---|
| 1.7 ps rms | before, 15 fF | 1.95, 8.39 | 1.65, 7.55 | 2.98, 11.95 | 3.00, 12.36 | 4.88, 20.96 | 55.4 mV |
| 1.7 ps rms | after, 60 fF split | 1.95, 8.39 | 1.65, 7.55 | 3.00, 11.92 | 2.65, 13.13 | 4.68, 18.09 | 16.3 mV |
| 1.7 ps rms | attempt 2, 60 fF, half pump | 1.95, 8.39 | 1.65, 7.55 | 3.02, 11.98 | 2.62, 13.05 | 4.66, 18.01 | 10.4 mV |
| 1.7 ps rms | attempt 3, 120 fF split | 1.95, 8.39 | 1.65, 7.55 | 3.00, 11.89 | 2.59, 12.70 | 4.61, 17.86 | 8.7 mV |
| 5.1 ps rms | before, 15 fF | 5.86, 25.17 | 4.95, 22.63 | 9.41, 38.38 | 9.47, 39.64 | 15.55, 68.18 | 77.8 mV |
| 5.1 ps rms | after, 60 fF split | 5.86, 25.17 | 4.95, 22.63 | 9.33, 37.34 | 8.22, 40.58 | 14.74, 57.45 | 25.6 mV |

The slower loop confirms the mechanism in rms. ckb's spread falls by 12 to 14 %, below ck's rise, while ck's rise stays as it was, because the loop acts on the fall alone. The peak to peak of ckb does not fall, since 48 edges hold few extremes and those follow single input edges. The larger part of ck's spread is the interpolator's own. Its slowed lines and blend node carry each edge's ramp into the next, so ck's rise spreads 1.6 times as much as i's edges at code 0, with or without the loop.

## 3 Settled duty, start-up and code step

The pi step deck gives the following figures. The settled duty error is the mean of the last eight periods of each code. Start-up counts the periods from zero until every later period lies within 0.5 ps of the settled duty, and the step count does the same from the period that holds the code change. The first period after the change also carries the output stage's own transient, so it is given apart.

| corner | circuit | duty, code 0 | duty, code 16 | start-up | step | first period after the change |
|---|---|---|---|---|---|---|
| tt | before | 0.54 ps | 0.54 ps | 4 periods | 4 periods | -4.58 ps |
| tt | after | 0.46 ps | 0.45 ps | 6 periods | 6 periods | -8.39 ps |
| ss | before | 1.44 ps | 1.44 ps | 10 periods | 4 periods | -10.84 ps |
| ss | after | 1.21 ps | 1.21 ps | 19 periods | 10 periods | -8.49 ps |
| ss | attempt 2 | 3.04 ps | 2.98 ps | 27 periods | 12 periods | -7.64 ps |
| ss | attempt 3 | 1.37 ps | 1.12 ps | 31 periods | 12 periods | -7.05 ps |
| ff | before | -0.58 ps | -0.57 ps | 10 periods | 6 periods | 2.05 ps |
| ff | after | -0.32 ps | -0.32 ps | 6 periods | 4 periods | -8.29 ps |
| ff | attempt 3 | -0.29 ps | -0.28 ps | 9 periods | 7 periods | -7.23 ps |

At ff the loop before rang from the start, 7.25, -6.08, 3.01 and -3.09 ps in periods 2 to 5, and the loop after settles without ringing. Its first period there read -16.4 ps. The first version of the deck read one period past the end of its run and stopped at ff, so the ff row before comes from the periods that it printed, counted as the deck counts them. The deck of c7da0ab reads periods 2 to 86, and the ff rows after and of attempt 3 are its own figures.

A period is read from the first rise after its start, so a rise that the code step moves past the next period's start is read twice. The step counts include that period.

## 4 Interpolator deck

The pi deck now holds code 0 for 7 ns from zero with uic and each later code for 3.5 ns, in one run of 21 ns, where it ran five runs of 5.3 ns from the operating point. The two are compared at ss in the following table (`make block BENCH=blk_pi CORNER=ss`, 84963d7 before, 7a6e70e after). The delays agree within 0.13 ps. The duty errors spread a little more, since the slower loop leaves up to half a ps of a 4-code step after 14 periods.

| code | delay before | delay after | duty before | duty after |
|---|---|---|---|---|
| 0 | 231.98 ps | 232.00 ps | 1.48 ps | 1.35 ps |
| 4 | 247.10 ps | 247.12 ps | 1.29 ps | 0.94 ps |
| 8 | 12.87 ps | 13.01 ps | 1.47 ps | 1.15 ps |
| 12 | 27.68 ps | 27.81 ps | 1.57 ps | 1.61 ps |
| 16 | 44.59 ps | 44.62 ps | 1.37 ps | 0.76 ps |

On 7a6e70e the same deck reads duty errors of 0.38 to 0.50 ps at tt and -0.34 to -0.26 ps at ff over the five codes (`make block BENCH=blk_pi CORNER=tt` and `CORNER=ff`). The deck before was not run at tt and ff.

## 5 Attempts not taken

Attempt 2 halved the pump's current with 4-fin sources against the 8-fin replica and used 60 fF split between the rails. Its settled duty error at ss doubled to 3.04 ps, so most of that error scales as the inverse of the pump current, as charge shared from the pump's stacked sources would. Attempt 3 kept the pump and used 120 fF split between the rails. It spread ckb least and takes out about a third of an error a period at ff, against about half for the taken circuit, but took 31 periods (7.75 ns) to start at ss, longer than the 28 periods for which the pi deck holds code 0. The taken circuit spreads ckb within 0.06 ps rms of attempt 3 at ss and starts in 19 periods there.

## 6 Pi bench

The pi bench holds codes from a control started at mid-rail for 16 periods, and holds each code two periods. The new loop starts in 19 periods at ss, so the first code of each of that bench's runs may read up to about 0.5 ps of start-up, and the later codes read up to about a sixth of each step's half in their second period. Its curve of rises is not moved by the loop.

## 7 Lane at ff

The lane at ff has now run on the 60 fF split loop, as a9ce9a5, with the model placing the odd slicer on ckb's settled rise (`signoff sim signoff/maulinkmargin.toml lane --corner ff`, transistors). ckb's rise spread 2.15 ps rms and 9.81 ps peak to peak against 4.43 and 20.71 ps with the 15 fF loop on 84900ff, and the odd eye rose from 101.5 to 108.1 mV and from 0.762 to 0.814 UI. The height agreement at ff read 13.86 %, against 21.12 % on 1655cee, which differs only in the loop. The lane at ss and tt has not run on it, so the design keeps the 15 fF loop (failure note on the odd eye's height).

## 8 Lane at tt, ss and ff

The 60 fF split loop has now run on the lane at all three corners (3faafd3), and the 15 fF loop on the same tree at ss and tt (b0d9dee, which restores it). The runs are given in the following table, L-numbered after those of the failure note on the odd eye's height. Lane runs are transistors for the lane and the model for its comparison, model runs are the model with the curve on transistors, and every run is ngspice on the ASAP7 models before layout. Odd phases are read with `python3 benches/odd_phase.py RUN_FOLDER`. These runs used the faster ngspice build of working sessions (FARM_NGSPICE=1), so no CPU minutes are given.

| run | command | commit | loop |
|---|---|---|---|
| L6 | `signoff sim signoff/maulinkmargin.toml lane --corner ss` | 3faafd3 | 60 fF split |
| L7 | the same at tt | 3faafd3 | 60 fF split |
| L8 | the same at ff | 3faafd3 | 60 fF split |
| L9 | the same at ss | b0d9dee | 15 fF |
| L10 | the same at tt | b0d9dee | 15 fF |
| M4 to M6 | `signoff sim signoff/maulinkmargin.toml model --corner C`, ss, tt and ff | 3faafd3 | 60 fF split |
| S1 to S3 | `signoff sim benches/blocks/design.toml pi --corner C`, ss, tt and ff, on a copy of 3faafd3 whose curve starts its first code at 9.5 ns in place of 5.5 ns | 3faafd3, trial setting | 60 fF split |

### 8.1 Lane rows

The lane's rows and eyes are given in the following table. The 15 fF figures at ff are those of L2 (1655cee), whose tree differs from 3faafd3 in the loop and in documents only, and its energy that of the clean-clone run of 91da359, the same circuit. L8 repeats L3 to the last printed digit.

| figure | tt, 15 fF | tt, 60 fF | ss, 15 fF | ss, 60 fF | ff, 15 fF | ff, 60 fF |
|---|---|---|---|---|---|---|
| PRBS7 bit errors | 0 of 136 | 0 of 136 | 0 of 136 | 0 of 136 | 0 of 136 | 0 of 136 |
| odd eye height | 128.5 mV | 126.1 mV | 117.3 mV | 115.8 mV | 101.5 mV | 108.1 mV |
| even eye height | 129.9 mV | 129.9 mV | 129.3 mV | 129.3 mV | 112.5 mV | 112.5 mV |
| odd eye width | 0.849 UI | 0.856 UI | 0.668 UI | 0.645 UI (missed) | 0.762 UI | 0.814 UI |
| even eye width | 0.822 UI | 0.822 UI | 0.825 UI | 0.825 UI | not printed | 0.865 UI |
| energy | 0.338 pJ/bit | 0.338 pJ/bit | 0.269 pJ/bit | 0.269 pJ/bit | 0.432 pJ/bit | 0.433 pJ/bit |
| height agreement, odd and even | 5.24, 5.85 % | 6.83, 5.79 % | 16.58, 7.01 % | 19.94, 7.07 % | 21.12, 8.86 % | 13.86, 8.94 % |
| width agreement, odd and even | 0.24, 0.47 % | 1.02, 0.47 % | 22.45 (missed), 2.93 % | 26.76 (missed), 2.95 % | 5.12 % worse | 1.74, 5.13 % |
| model odd and even heights | 135.2, 137.4 mV | 134.7, 137.4 mV | 136.7, 138.4 mV | 138.9, 138.4 mV | 123.0, 122.5 mV | 123.0, 122.6 mV |

The eye width at ss, at least 0.65 UI on the worse slicer, fails with the 60 fF loop. The odd eye at ss is 0.157 UI narrower than the even eye with the 15 fF loop and 0.179 UI with the 60 fF loop, against the 0.05 UI that review M4 asks for.

### 8.2 Model rows

The model bench on the 60 fF loop is given in the following table against M1 to M3 of the odd eye's note (78e47e5, 15 fF), whose interpolator rows L10, L9 and L2 repeat.

| figure | tt, 15 fF | tt, 60 fF | ss, 15 fF | ss, 60 fF | ff, 15 fF | ff, 60 fF |
|---|---|---|---|---|---|---|
| deskew error, worst, at most 12 ps | 7.45 ps | 7.82 ps | 7.52 ps | 8.29 ps | 11.31 ps | 11.46 ps |
| timing margin at 1e-12 | 0.644 UI | 0.641 UI | 0.633 UI | 0.641 UI | 0.608 UI | 0.608 UI |
| interpolator codes, non-monotonic steps | 64, 0 | 64, 0 | 64, 0 | 64, 0 | 64, 0 | 64, 0 |
| interpolator INL, at most 10 ps | 3.28 ps | 3.23 ps | 5.57 ps | 5.72 ps | 6.75 ps | 6.86 ps |
| ck duty error, codes held two periods | 2.07 ps | 2.48 ps | 4.38 ps | 5.33 ps | 9.52 ps | 2.27 ps |

Every model row holds with either loop.

### 8.3 Clock edges and the odd eye at ss

The data clock's edges over the 75 periods of the compared bits are given in the following table, as rms and peak to peak less an ideal 4 GHz clock. The spacing is ckb's rise less ck's rise less half a period. A jitter-free width is read at a regular grid at the mean phase of the slicer's own instants. The odd width on ck's rise keeps each odd instant at its ck rise plus the mean spacing, so that the spacing's spread drops out.

| figure | tt, 15 fF | tt, 60 fF | ss, 15 fF | ss, 60 fF | ff, 60 fF |
|---|---|---|---|---|---|
| ck rise | 1.81, 7.83 ps | 1.81, 7.82 ps | 4.65, 23.48 ps | 4.64, 23.67 ps | 2.23, 9.53 ps |
| ckb rise | 2.61, 12.63 ps | 2.17, 9.66 ps | 7.42, 39.24 ps | 6.78, 33.72 ps | 2.15, 9.81 ps |
| spacing, mean | -1.72 ps | -2.12 ps | -1.19 ps | -1.61 ps | -2.40 ps |
| spacing, rms and peak to peak | 1.73, 8.95 ps | 1.38, 7.15 ps | 6.23, 28.15 ps | 7.02, 37.81 ps | 1.66, 9.24 ps |
| duty control, peak to peak | 75.3 mV | 19.9 mV | 63.6 mV | 17.8 mV | 38.2 mV |
| control at ckb's rise against the spacing, correlation | 0.97 | 0.78 | 0.59 | 0.45 | 0.46 |
| odd width, jitter-free | 0.884 UI | 0.884 UI | 0.847 UI | 0.847 UI | 0.869 UI |
| odd width on ck's rise | 0.865 UI | 0.865 UI | 0.762 UI | 0.765 UI | 0.830 UI |
| odd width, lane | 0.849 UI | 0.856 UI | 0.668 UI | 0.645 UI | 0.814 UI |
| even width, jitter-free and lane | 0.874, 0.822 UI | 0.874, 0.822 UI | 0.865, 0.825 UI | 0.865, 0.825 UI | 0.890, 0.865 UI |

At ss the odd eye without jitter is 0.847 UI, within 0.02 UI of the even eye's 0.865 UI, so the odd eye's deficit there is its clock. ck's rise, which the loop does not act on, spreads 4.65 ps rms at ss against 1.81 ps at tt with either loop, and carried half a period onto the odd instant it costs the odd eye 0.082 to 0.085 UI, where it costs the even eye 0.040 UI. The spacing's spread costs the odd eye another 0.094 UI with the 15 fF loop and 0.120 UI with the 60 fF loop. The slower loop lowers ckb's spread against an ideal clock at ss, but raises the spacing's from 6.23 to 7.02 ps rms and from 28.15 to 37.81 ps peak to peak, and the odd width follows the spacing. Its control moves 17.8 mV against 63.6 mV and follows the spacing less (correlation 0.45 against 0.59), so most of the spacing's spread at ss comes from the falling edge's own path, the trim stage whose slow edge turns the phases' crosstalk into time (failure note on the duty loop's jitter), and the 15 fF loop's period-by-period correction took part of it out. A loop bandwidth alone does not bring the odd eye at ss within 0.05 UI of the even eye.

### 8.4 Curve settling

The model places the odd slicer on ckb's rise read in the four periods before each curve run's first code change. These reads and the curve's quadrature and INL figures are given in the following table for the curve of 3faafd3 as it runs (first code at 5.5 ns, in L6 to L8) and for the trial copy that starts it at 9.5 ns (S1 to S3). The spacing reads are the mean over 16 reads and the range of the four interpolators' latest reads.

| figure | ss, 5.5 ns | ss, 9.5 ns | tt, 5.5 ns | tt, 9.5 ns | ff, 5.5 ns | ff, 9.5 ns |
|---|---|---|---|---|---|---|
| settled spacing, mean | +1.15 ps | -0.90 ps | -2.06 ps | -2.02 ps | -2.41 ps | -2.41 ps |
| latest reads, least to most | -3.38 to +5.06 ps | -1.61 to +0.04 ps | -2.17 to -2.02 ps | -2.17 to -1.96 ps | -2.48 to -2.34 ps | -2.48 to -2.34 ps |
| quadrature spacing error | 6.36 ps | 6.33 ps | 1.08 ps | 1.08 ps | 0.95 ps | 0.95 ps |
| INL | 5.72 ps | 5.72 ps | 3.23 ps | 3.23 ps | 6.86 ps | 6.86 ps |

Between the two starts the first codes of the interpolators (0, 16, 32 and 48) differ in duty by up to 3.24 ps at ss, 0.01 ps at tt and 0.0001 ps at ff, and the delays of all 64 codes by up to 0.02, 0.0001 and 0.0001 ps. At tt and ff the curve is settled at 5.5 ns. At ss the 60 fF loop has not settled when the curve reads ckb's rise. One interpolator read +8.41, +7.15, +5.91 and +5.06 ps from the earliest read to the latest, where the trial copy reads +0.19, +0.20, 0.00 and +0.04 ps, and the model's odd instant at ss sat 2.76 ps after the lane's mean spacing of L6. The 3.24 ps is the duty of code 48, the fourth interpolator's first code. The curve would need a longer start at ss to keep this loop, up to 4 ns more of each 13.6 ns run, where the point between 5.5 and 9.5 ns at which it settles was not run. The 15 fF loop was itself still settling at ss when the reads start (L9, one interpolator -8.03 to -1.26 ps), and its mean of -1.42 ps lies 0.23 ps from the lane's. Since the loop is not taken, the curve's start and cost do not change.

### 8.5 Decision

The 60 fF split loop is not taken, and b0d9dee restores the 15 fF integrator. At ff it lowers the height agreement from 21.12 to 13.86 % and raises the odd eye by 6.6 mV and 0.052 UI, but at ss it narrows the odd eye to 0.645 UI, below the eye width's 0.65 UI, raises width agreement to 26.76 % and height agreement to 19.94 %, and needs a longer curve start. At tt it changes the odd eye by -2.4 mV and +0.007 UI.
