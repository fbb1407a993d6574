# Duty loop corrected ck's fall period by period

**Block.** `pi`, duty loop (review M4).

**Seen.** With its 15 fF integrator the loop took out about three quarters of a duty error in each period at ss, and overshot at tt and ff, where it rang from the start. After a step from code 0 to code 16 at ss, the first period after the step read 10.84 ps below the settled duty and the next 2.85 ps below it. Each period's edge error therefore reached the next fall of ck, which is the rise of ckb and the odd slicer's sampling edge. With the four phases' edges jittered on the pi jitter deck at ss, ckb rose with the same spread as ck, or more, and the control rippled by 55 mV at 1.7 ps rms and 78 mV at three times that.

**Cause.** The pump's current against 15 fF gives a loop gain near one a period, so the loop is a period-by-period correction and not an average.

**Fix tried, not taken.** A 60 fF integrator, split into 30 fF to each rail, with the pump unchanged (7a6e70e, fourth attempt on width agreement). The loop then takes out about a fifth of an error a period at ss and about half at tt and ff, where the trim is more sensitive to its control. Half the integrator goes to the supply, so a supply ramp, or a run from zero with uic, starts the control near mid-rail, close to where it settles. The pump's current is kept, because a halved pump doubled the settled duty error at ss (attempt 2 below). The design keeps the 15 fF loop, because the slower loop lowers ckb's rms spread but not its peak to peak, which sets the odd eye's width, it doubles the start-up at ss, and the lane has run on it at ff only, where it halved ckb's peak to peak spread (sections 6 and 7).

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

## 6 Open

The lane has run on the 60 fF loop at ff only (section 7), so its odd eye at ss is not known, and the design keeps the 15 fF loop until it has. The pi bench holds codes from a control started at mid-rail for 16 periods, and holds each code two periods. The new loop starts in 19 periods at ss, so the first code of each of that bench's runs may read up to about 0.5 ps of start-up, and the later codes read up to about a sixth of each step's half in their second period. Its curve of rises is not moved by the loop.

## 7 Lane at ff

The lane at ff has now run on the 60 fF split loop, as a9ce9a5, with the model placing the odd slicer on ckb's settled rise (`signoff sim signoff/maulinkmargin.toml lane --corner ff`, transistors). ckb's rise spread 2.15 ps rms and 9.81 ps peak to peak against 4.43 and 20.71 ps with the 15 fF loop on 84900ff, and the odd eye rose from 101.5 to 108.1 mV and from 0.762 to 0.814 UI. The height agreement at ff read 13.86 %, against 21.12 % on 1655cee, which differs only in the loop. The lane at ss and tt has not run on it, so the design keeps the 15 fF loop (failure note on the odd eye's height).
