# Odd eye's height below the model's once phases are paired

**Block.** `lane` bench, the agreement rows (review M8), the model's sampler and the interpolator's duty loop (review M4).

**Seen.** With each phase compared with the same phase, the clean-clone run of 91da359 read a height agreement of 26.93 % at ff. The lane's odd eye at `inpo` is 101.5 mV on transistors against 128.9 mV in the model on the same bits, while the even eyes are 112.5 and 122.5 mV, 8.86 % apart. The odd phase is the lower in the lane at every corner, 18.38 % at ss and 6.03 % at tt. The old comparison took the worse of each side's two phases, here 101.5 against 122.5 mV, and read 7.5 % at ff in the run of bf2b9d2.

**Cause.** Measured at ff on the lane's own waveforms (section 2). Five parts make up the 27.4 mV, and none of them is a slow or metastable decision. The largest single part is the model's own, which put the odd sample 5.96 ps late. It placed the odd slicer half a period plus the curve's duty for the code after ck's rise. That duty is ck's fall, read two periods after a code step, +3.59 ps at code 15. The odd slicer samples on ckb's rise, and in the lane, which holds its code, ckb rose 2.33 ps early, because the loop settles ck's high time 0.70 ps short and ckb rises 1.62 ps before ck falls. The other parts are the circuit's. The 15 fF duty loop rings every other period at ff and doubles ckb's jitter. The odd slicer's kickback stays on `inpo` at its instant, and the bits that the odd slicer decides arrive with rising edges 4.5 ps later than falling ones, which the model's one pair of step responses does not carry. Both phases sample 3.4 ps earlier in the lane than in the model. Each part matters because both the lane and the model sample some 35 ps before the height's peak, where the height climbs 1.2 to 1.3 mV a ps.

**Fix.** The model now places the odd slicer on ckb's settled rise, read in each curve run before the first code change (52dac9f). That alone takes the agreement at ff to 21.12 %, and the model bench's deskew error at ff from 38.61 to 11.31 ps (section 7). A duty loop of 60 fF split between the rails (a9ce9a5) stops the ringing, and with it the lane at ff read 13.86 %. That loop is not taken, since on the lane at ss it narrowed the odd eye to 0.645 UI, below the eye width's limit (section 5).

## 1 Runs

Every figure comes from the runs in the following table. Lane runs are transistors for the lane and the model for its comparison, and every run is ngspice on the ASAP7 models before layout. The reading is `python3 benches/odd_phase.py RUN_FOLDER` on 78e47e5, which rebuilds the bench's own samples and bits from the run folder. The lane deck of 84900ff writes the duty loop's control, the slicers' internal and output nodes, `inme`, `inmo`, Vref, the pad and the four phases beside the bench's own nodes, and its lane and eyes are those of 91da359 to the last printed digit.

| run | command | commit | CPU minutes | wall minutes |
|---|---|---|---|---|
| L1 | `signoff sim signoff/maulinkmargin.toml lane --corner ff` | 84900ff | 7.68 | 5.67 |
| L2 | the same, `--out` to a folder of its own | 1655cee | 7.86 | 5.70 |
| L3 | the same | a9ce9a5 | 9.30 | 6.71 |
| L4 | the same at ss | 6c00725 | 7.60 | 5.26 |
| L5 | the same at tt | 6c00725 | 7.58 | 5.41 |
| M1 to M3 | `signoff sim signoff/maulinkmargin.toml model --corner C`, tt, ss and ff | 78e47e5 | 3.78, 5.17, 4.13 | 2.27, 3.77, 2.12 |
| B1 | `signoff sim benches/blocks/design.toml blk_pi_jitter --corner ff` | 84900ff | not printed | not printed |
| B2 | the same | circuit of a9ce9a5 | not printed | not printed |
| B3 | `signoff sim benches/blocks/design.toml blk_pi_step --corner ff` | circuit of a9ce9a5 | not printed | not printed |

L1 carries the design of 91da359. L2 adds the model's odd instant from ckb's settled rise. L3 adds the 60 fF split loop to L2. L4 and L5 carry the tree of L2, whose circuit 6c00725 restores. These runs used the faster ngspice 45 build of working sessions (FARM_NGSPICE=1), so their CPU minutes are far below the 56.7 of the clean-clone run, which ran CI's stock build, and compare the runs with each other only.

## 2 Data clock at ff

The data interpolator's edges over the 75 periods of the compared bits are given in the following table. The error of an edge is its time less an ideal 4 GHz clock, with the mean taken out. The spacing is ckb's rise less ck's rise less half a period, which places the odd slicer.

| figure | L1, 15 fF loop | L3, 60 fF split loop |
|---|---|---|
| ck rise error, rms and peak to peak | 2.23, 9.55 ps | 2.23, 9.53 ps |
| ck fall error | 4.42, 20.55 ps | 2.16, 9.79 ps |
| ckb rise error | 4.43, 20.71 ps | 2.15, 9.81 ps |
| ck high time less half a period, mean, rms, peak to peak | -0.70, 3.33, 15.33 ps | -0.54, 1.66, 9.22 ps |
| spacing, mean, rms, peak to peak | -2.33, 3.34, 15.33 ps | -2.40, 1.66, 9.24 ps |
| spacing against the next period's, correlation | -0.73 | -0.48 |
| ckb rise less ck fall, mean | -1.62 ps | -1.86 ps |
| duty control, mean and peak to peak | 373.8, 145.1 mV | 366.2, 38.2 mV |
| control at ckb's rise against the spacing, correlation | 0.99 | 0.46 |
| odd delay that the model takes | +3.59 ps, L1's curve at code 15 | -2.41 ps, settled ckb rise |

The phases i, q, ib and qb rise with errors of 1.64 to 2.17 ps rms and 7.6 to 9.5 ps peak to peak in L1, from the clock lane's crosstalk, and ck's rise follows them. With the 15 fF loop the spacing alternates from period to period, so the loop overcorrects ck's fall at ff and doubles ckb's spread against ck's rise. The block deck gives the same at ff with the phases jittered by 1.7 ps rms. B1 reads ckb's rise at 3.77 ps rms and 15.71 ps peak to peak against ck's rise at 2.03 and 8.66 ps, with a control ripple of 142.7 mV. B2 reads 2.24 and 8.34 ps against 2.01 and 8.66 ps, with 40.0 mV. B3 settles the duty to -0.32 ps in 6 periods from zero and within 4 periods of a 16-code step.

The curve's settled spacing at ff is -2.38 ps on L2 and -2.41 ps on L3, over four interpolators at codes 15, 31, 47 and 63 and four periods each, which spread by 1.01 and 0.15 ps. The lane read -2.33 and -2.40 ps.

## 3 Odd eye at ff, part by part

The odd and even eye heights are followed from the model's figure to the lane's in the following table. Each step changes one thing, and its height is read on the same bits. A jitter-free instant is a regular 4 GHz grid at the mean phase of the lane's own instants. The phases are those of the sample within its bit, from the bit's launch plus the channel's delay. The figures are from L1 and, for the model's settled instant, L2.

| step | odd | even |
|---|---|---|
| model, the curve's duty for the odd instant (65.65 ps in the bit) | 128.86 mV | 122.50 mV |
| model, ckb's settled rise (59.69 ps in the bit, even 62.06 ps) | 122.97 mV | 122.50 mV |
| lane's pad, jitter-free, at the model's phase | 116.27 mV | 122.03 mV |
| lane's pad, jitter-free, at the lane's mean phase (odd 56.43 ps, even 58.69 ps) | 112.13 mV | 117.61 mV |
| lane's pad at the lane's own instants | 107.84 mV | 116.14 mV |
| slicer's own input at the lane's own instants, the bench's figure | 101.51 mV | 112.50 mV |

The odd phase thus loses 5.89 mV to the model's instant, 6.70 mV to its bits' waveform at the pad, 4.14 mV to the common phase, 4.29 mV to ckb's jitter and 6.33 mV between the pad and `inpo`. The even phase loses 0.47, 4.42, 1.47 and 3.64 mV to the last four. On the pad, Vref is crossed 59.04 ps before the odd sample on rising edges and 63.56 ps on falling ones, against 64.21 and 65.15 ps before the even sample. That is the mux2 edge split of `signoff/pending` on the odd slicer's bits. The model's steps are launched from one mux input only. Both phases peak 34 to 36 ps after the sample, in the lane of L1 and in the model of L2, at 140.0 to 147.3 mV.

## 4 Kickback and decisions at ff

The odd slicer's kickback, read in L1 within 60 ps after each clock edge against the level 20 ps before it, is given in the following table. The inputs are read less the pad, so that the data's own edges drop out.

| node | at ckb's rise, mean and peak to peak | at ck's rise |
|---|---|---|
| `inpo` less the pad | +14.21, 10.01 mV | -14.53, 3.77 mV |
| `inmo` | +16.25, 6.36 mV | -14.74, 2.54 mV |
| `inpe` less the pad | -16.20, 3.57 mV | +18.26, 12.02 mV |
| `inme` | -16.44, 2.30 mV | +16.54, 6.62 mV |
| Vref at the lane's port | -1.34, 0.29 mV | +1.01, 0.62 mV |

At its own instants `inpo` sits 13.12 mV above the pad, 2.50 mV rms and 9.36 mV peak to peak, and `inmo` 145.09 mV with 6.25 mV peak to peak about the 130.2 mV Vref. The odd eye read on `inpo` less `inmo` about its mean is 102.92 mV, so the reference side cancels 1.4 mV of the 6.33 mV. Every decision resolved. The odd slicer's internal outputs reached half the supply apart 26.24 ps after ckb's rise on average and 29.02 ps at most, for the least overdrive of 34.8 mV, and its output changed 32.27 ps after the edge, 1.08 ps rms. The even slicer read 26.25, 28.47 and 31.82 ps.

## 5 Attempts

The following table gives the lane at ff on each attempt.

| lane at ff | L1 | L2 | L3 |
|---|---|---|---|
| odd eye height, transistors | 101.5 mV | 101.5 mV | 108.1 mV |
| odd eye width, transistors | 0.762 UI | 0.762 UI | 0.814 UI |
| even eye height | 112.5 mV | 112.5 mV | 112.5 mV |
| model odd and even heights | 128.9, 122.5 mV | 123.0, 122.5 mV | 123.0, 122.6 mV |
| height agreement, odd and even | 26.93, 8.86 % | 21.12, 8.86 % | 13.86, 8.94 % |
| width agreement, worse | 5.12 % | 5.12 % | 5.13 % |
| curve's ck duty, codes held two periods, worst | 9.52 ps | 9.52 ps | 2.27 ps |
| bit errors | 0 of 136 | 0 of 136 | 0 of 136 |

The model's odd instant (52dac9f) is taken. The curve runs read ck's rise and ckb's first two rises after four read times, the latest two periods before the first code change, and the model case carries their mean as `odd_delay_error`. `duty_per_code` stays in the case and is printed as before. Widths do not move with it, since an eye's width does not depend on where its instants sit within it.

The 60 fF split loop (a9ce9a5, the fourth attempt of the failure note on the duty loop's bandwidth) is not taken, and 6c00725 returns to 15 fF. At ff it halves ckb's spread, stops the alternation and raises the odd eye by 6.6 mV and 0.052 UI. On the lane at ss it narrowed the odd eye from 0.668 to 0.645 UI, below the 0.65 UI limit, and raised the height agreement from 16.58 to 19.94 %, so it stays a recorded attempt (failure note on the duty loop's bandwidth, section 8).

## 6 Other corners

The model's settled odd instant was run at ss and tt as well, with the 15 fF loop, and the lanes at those corners read the same transistor eyes as the clean-clone run of 91da359. The figures are given in the following table, those of 91da359 from its clean-clone run and the rest from L2, L4 and L5.

| figure | tt | ss | ff |
|---|---|---|---|
| data code | 15 | 9 | 15 |
| curve's ck duty at that code, two periods after a step | -0.51 ps | +1.04 ps | +3.59 ps |
| curve's settled ckb rise, mean of 16 reads | -1.67 ps | -1.42 ps | -2.38 ps |
| lane's ckb rise after ck less half a period, mean | -1.72 ps | -1.19 ps | -2.33 ps |
| lane's ck rise error, rms and peak to peak | 1.81, 7.83 ps | 4.65, 23.48 ps | 2.23, 9.55 ps |
| lane's ckb rise error, rms and peak to peak | 2.61, 12.63 ps | 7.42, 39.24 ps | 4.43, 20.71 ps |
| lane's spacing against the next period's, correlation | -0.51 | -0.46 | -0.73 |
| height agreement, odd, 91da359 | 6.03 % | 18.38 % | 26.93 % |
| height agreement, odd and even, settled ckb | 5.24, 5.85 % | 16.58, 7.01 % | 21.12, 8.86 % |
| width agreement, worse, both | 0.47 % | 22.45 % | 5.12 % |

At tt the 16 settled reads lie within 0.16 ps of each other. At ff they alternate by up to 0.8 ps with the loop's ringing, and an even count of periods averages it. At ss the loop is still settling when the reads start, and one interpolator read -8.03, -3.33, -1.76 and -1.26 ps from the earliest read to the latest, while the latest reads of all four lie from -1.26 to +0.20 ps. The mean stays within 0.23 ps of the lane's at ss. The odd width at ss is set by ckb's spread of 39.24 ps peak to peak, and the model's instant does not move it.

## 7 Model bench

The model's odd instant moves the model bench's own figures as well, since its training and its bathtub place the odd slicer the same way. The figures of M1 to M3 are given against those of the clean-clone run of 91da359 in the following table, all from the model with the curve on transistors.

| figure | tt, 91da359 | tt | ss, 91da359 | ss | ff, 91da359 | ff |
|---|---|---|---|---|---|---|
| deskew error, 16 bits trained by the RTL | 4.23 ps | 6.27 ps | 9.54 ps | 6.54 ps | 38.61 ps | 10.69 ps |
| deskew error, the model's own training at 129 grid skews | 5.29 ps | 7.36 ps | 11.41 ps | 7.52 ps | 13.10 ps | 11.31 ps |
| deskew error, 128 skews off the grid | 5.38 ps | 7.45 ps | 10.06 ps | 7.06 ps | 13.15 ps | 10.98 ps |
| deskew error, worst, at most 12 ps | 5.38 ps | 7.45 ps | 11.41 ps | 7.52 ps | 38.61 ps | 11.31 ps |
| timing margin at 1e-12, at least 0.35 UI | 0.648 UI | 0.644 UI | 0.641 UI | 0.633 UI | 0.585 UI | 0.608 UI |

The deskew error at ff falls within its limit. The curve's two-period duty at ff, up to 9.52 ps, had placed the odd slicer that far from where the lane holds it. At tt the deskew error rises by 2.1 ps, because the settled odd instant sits 1.67 ps early at every code where the curve's duties had scattered about zero.

The committed tt model case was written again from M1 (1e99772). On it bit 7's eye closes only where its odd slicer has moved on to the next bit, so the logic bench's off-centre case now holds the first 8 bits that have a code closing the eye with the same bits decided, bits 0 to 6 and 8. The logic bench passed 16 of 16 cases on it (`signoff sim signoff/maulinkmargin.toml logic` on 1e99772, 3.58 CPU minutes).
