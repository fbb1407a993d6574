# Lane transient above its CPU share

**Block.** `lane` bench, the whole transistor lane's transient (review findings M2, L7 and P3, budgets in architecture section 6).

**Seen.** The lane transient took 19.2 to 24.6 CPU minutes a corner in the clean-clone run of 91da359 against a share of 12 CPU minutes a corner. Its deck made 34,178 Newton iterations at tt, so that run paid about 39 ms an iteration. Run alone on that run's codes, the same deck cost 16.5 CPU minutes at tt and 11.4 at ss, at 29 and 22 ms an iteration, with the ngspice 45 build that the sign-off run uses in CI (section 8).

**Cause.** The cost is device evaluation, repeated at time points that source corners force. The deck holds 2,917 BSIM-CMG devices and 8,409 circuit equations. Loading the devices takes 90 % of the run, factoring 4 % and solving 1 %. Each time point takes about four Newton iterations, and the rate is about 1,450 iterations a simulated ns in start-up and in traffic alike. ngspice cuts its step to a tenth after every corner of a PWL or pulse source and then doubles it back to the largest step, which costs about 3.6 extra time points a corner. The old deck had about 34 distinct source corners a ns, 16 of the TX clock source, 16 of the neighbours' e and o streams and 2 of the victim's words. Only 53 % of its steps reached the 4 ps largest step. The CPU time of one iteration moves with the machine's load, from 18 to 39 ms in the runs of this note, so iteration counts compare decks and CPU minutes compare machines.

**Fix.** Every data source of the deck ramps together with an edge of the TX clock source, so that its corners fall on corners that the run pays for anyway (sections 1 to 6). The dividers are held in reset for 4 TX clock cycles in place of 8, and each neighbour's streams start 8 bits into its PRBS7, so that every victim bit still meets the same neighbour bits (section 9). The run keeps only the vectors that it writes. At tt the deck now makes 32,869 iterations in place of 37,920 before the first fix, 13 % fewer, with the eyes of the base within 0.014 mV and 0.03 ps. The transient still misses its share under the sign-off run's load, and none of the variants of sections 6 and 10 closes that without a weakening (section 11). The fix is in `benches/lane.py` (`lane_deck`, `neighbour_serial`) with the tests `tests/test_lane_deck.py`.

## 1 Runs

Every figure below comes from transistors, from a throw-away script outside the repository that builds the deck with `lane_deck()` and runs it through `spice.run` on one thread. It holds the codes that the logic found in the last clean-clone run in place of the block runs. The table below gives them.

| input | tt | ss |
|---|---|---|
| even, odd and scan trim codes | 18, 45, 32 | 19, 45, 32 |
| data and scan interpolator code | 18 | 13 |
| Vref, from the bench's own levels run | 120.43 mV | 109.39 mV |
| scan DAC zero code | 64 | 64 |
| sampling instant, from the bench's own block run | 19.62 ps | 29.12 ps |

The figures are read with `transistor_figures()` and the bench's energy formula on the step responses of the bench's own link block run at the same corner. The base deck is that of 84963d7, and the deck of the fix is that of 73ec458. Short runs send one word and stop at 6.85 ns, and full runs send 20 words as the bench does. The machine ran other work beside them at a load of about 10 on 8 cores. Their CPU time for one Newton iteration therefore moved from 28 to 37 ms between runs, and the iteration count is the figure that compares them.

## 2 Profile

The devices of the tt deck are split by block in the following table.

| part | devices |
|---|---|
| rxbit, both interpolators, four slicers, three DACs, three demux and dividers | 2,039 |
| ser8 | 306 |
| rxclk, of which 160 in the stand-in loads of 30 interpolators | 304 |
| four neighbour transmitters with their TX clock buffers | 176 |
| victim and clock lane transmitters with their TX clock buffers | 92 |
| FIFO loads | 24 |

The short runs of the profile are given in the following table. The neighbour probe puts each neighbour's e stream on its pad through 1 mohm in place of its transmitter, to find its share of the cost, and is no candidate.

| short run, tt, 6.85 ns | time points | iterations | CPU s |
|---|---|---|---|
| base deck of 84963d7 | 2,414 | 9,902 | 318 |
| neighbour transmitters left out | 2,407 | 9,795 | 296 |
| largest step 8 ps | 1,995 | 9,183 | 272 |
| reltol 2e-3 | 2,321 | 9,419 | 335 |

The neighbour transmitters carry 6 % of the devices and about 1 % of the iterations. The stand-in loads carry 5 % of the devices. The largest step and reltol save 7 % and 5 % of the iterations.

## 3 Results at tt

The full tt runs are compared in the following table. Eye heights and widths are given for the even and the odd slicer, each on its own input.

| full run, tt, 20 words | base, 84963d7 | largest step 8 ps | fix, 73ec458 |
|---|---|---|---|
| errors, bits compared | 0, 136 | 0, 136 | 0, 136 |
| scan disagreements | 0 of 76 | 0 of 76 | 0 of 76 |
| eye height, even and odd | 137.88, 139.36 mV | 135.65, 139.92 mV | 138.00, 136.40 mV |
| eye width, even and odd | 102.56, 106.17 ps | 99.27, 104.50 ps | 102.93, 105.91 ps |
| eye width, even and odd | 0.8205, 0.8493 UI | 0.7941, 0.8360 UI | 0.8234, 0.8473 UI |
| energy | 0.3375 pJ/bit | 0.3377 pJ/bit | 0.3376 pJ/bit |
| simulated time | 25.85 ns | 25.85 ns | 25.90 ns |
| time points | 9,152 | 7,433 | 7,881 |
| Newton iterations | 37,920 | 35,244 | 34,290 |
| CPU | 21.9 min | 21.4 min | 22.9 min |

The 8 ps step narrows the even eye by 3.3 ps and lowers it by 2.2 mV, so it is a weakening and is not taken. The fix moves the widths by 0.4 ps and the even height by 0.1 mV, and lowers the odd height by 3.0 mV, so the worse slicer's height reads 1.5 mV lower. On the same 136 bits the samples of both slicers moved by 0.5 and 0.9 mV rms, with the sample instants 0.25 ps later on average. Its CPU minutes are higher than the base's only because each iteration took 37 ms against 33 ms under the machine's load.

To tell the circuit from the time grid, the deck of the fix was run once more with every data source of the base deck added on its own 1 kohm load, so that ngspice met the base deck's corners as well. The following table gives that run beside the base.

| full run, tt, 20 words | base, 84963d7 | fix with the base deck's corners on dummy loads |
|---|---|---|
| errors, bits compared, scan disagreements | 0, 136, 0 of 76 | 0, 136, 0 of 76 |
| eye height, even and odd | 137.881, 139.363 mV | 137.885, 139.361 mV |
| eye width, even and odd | 102.560, 106.168 ps | 102.559, 106.171 ps |
| energy | 0.3375 pJ/bit | 0.3375 pJ/bit |
| time points, iterations | 9,152, 37,920 | 9,172, 38,110 |

On the base's time grid the fix gives the base's eyes within 0.005 mV and 0.003 ps. The circuit's response is therefore unchanged, and the 3.0 mV of the odd height is the spread of the 4 ps largest step between two grids. The base's extra corners fall at instants set by its sources, not by the victim's signal, so they do not make the base's grid the more accurate of the two. An earlier record gave 0.5 mV between the 3 ps and 4 ps steps on one deck, in the failure note on the whole lane's run cost.

## 4 Results at ss

The same comparison at ss, with the codes of section 1, is given in the following table.

| full run, ss, 20 words | base, 84963d7 | fix, 73ec458 |
|---|---|---|
| errors, bits compared | 0, 136 | 0, 136 |
| scan disagreements | 0 of 72 | 0 of 76 |
| eye height, even and odd | 143.33, 134.75 mV | 144.11, 135.01 mV |
| eye width, even and odd | 102.72, 83.09 ps | 102.55, 83.71 ps |
| eye width, even and odd | 0.8217, 0.6647 UI | 0.8204, 0.6697 UI |
| energy | 0.2691 pJ/bit | 0.2691 pJ/bit |
| simulated time | 25.85 ns | 25.90 ns |
| time points | 8,894 | 7,706 |
| Newton iterations | 33,875 | 30,534 |
| CPU | 22.6 min | 21.2 min |

The fix saves 13 % of the time points and 9.9 % of the iterations at ss. The samples moved by 0.2 and 0.1 mV rms, and the odd eye, the worse one, reads 0.62 ps wider and 0.27 mV higher. The width row at ss binds at 0.65 UI, so that 0.005 UI is on the optimistic side. The fix was not run on the base deck's time grid at ss. The later stop of the fix reads one more scan word.

## 5 Neighbours' pad edges

The neighbour's near-end pad was run alone for both timings of e and o, with seven TX clock buffers on ck as in the lane, one transmitter, the trace and the far-end pads and terminations, at a 0.25 ps step. The following table gives the differences between the two timings over 39 edges, with the mid-rail set-up of the new timing.

| corner | largest pad difference | rms pad difference | largest crossing shift | set-up of the new e and o to the mux clock |
|---|---|---|---|---|
| tt | 0.44 mV | 0.04 mV | 0.017 ps | 11.5 and 10.9 ps |
| ss | 1.28 mV | 0.14 mV | 0.086 ps | 13.9 and 12.8 ps |
| ff | 0.35 mV | 0.03 mV | 0.009 ps | 10.2 and 9.7 ps |

The neighbours launch the same edges, so the odd height's move comes from the new time grid, not from the crosstalk.

## 6 Variants not taken

The following table lists the variants that were weighed and not taken, with the reason for each.

| variant | reason |
|---|---|
| largest step 8 ps | eye moved by 2.2 mV and 3.3 ps at tt |
| reltol 2e-3 | 5 % of the iterations, a tolerance change that would need its own full run |
| neighbours as bench line sources through 50 ohm | saves 6 % of the devices and 1 % of the iterations, but their edges must follow the driver's launch, 73 ps after the clock source's edge at tt, so their corners cannot share the clock's and add the 16 a ns that the fix removes |
| stop at 25.25 ns in place of 25.85 ns | read on the base run's vectors cut at 25.25 ns, same bits and eyes, but the sample check compares 127 samples in place of 132, for 2 % of the run |
| shorter start-up with initial conditions | the first 3.1 ns cost the same rate as traffic, 12 % of the run, and would need settled values for the clock path and the duty loop, which this work did not make |
| fewer devices in the stand-in loads or the DACs | they are the clock lane's load and blocks of the IP, which stay transistors |

## 7 Transient on fixed codes

`make lane-transient CORNER=ss CODES=19,44,32,9,9` runs the lane bench's transient alone on given trim codes of the even, odd and scan slicers and given data and scan interpolator codes. It is the command bench `lane_transient` of `benches/blocks/design.toml`, outside the sign-off run, and it makes its own Vref, step responses and sampling instant, which cost 0.4 CPU minutes. It prints the lane bench's transistor figures and ngspice's run statistics. The lane bench prints the same statistics and still makes every run of its own. The codes of the runs below are those of README section 2, which the logic found in the clean-clone run of 91da359, and are given in the following table.

| input | tt | ss |
|---|---|---|
| even, odd and scan trim codes | 18, 46, 32 | 19, 44, 32 |
| data and scan interpolator code | 15 | 9 |
| Vref, from the run's own levels run | 120.43 mV | 109.39 mV |
| sampling instant, from the run's own block run | 19.76 ps | 29.14 ps |

## 8 Profile of the deck of f52158c

Every figure of sections 8 to 10 comes from transistors. The base deck is that of f52158c with ngspice's run statistics added, which the code of ecde0b7 also writes with `RESET_CYCLES` at 8 and `NEIGHBOUR_LEAD` at 0. Its runs repeat README section 2's tt and ss eyes, scan disagreements and energy to the printed digits. CPU minutes are those of the ngspice 45 build that CI runs. The full runs of the base deck are given in the following table.

| full run, base deck | tt | ss |
|---|---|---|
| simulated time | 25.90 ns | 25.90 ns |
| time points, of which rejected | 7,882, 77 | 7,706, 3 |
| Newton iterations | 34,178 | 30,597 |
| load, factor and solve time of the transient | 933, 35 and 8 s | 631, 24 and 5 s |
| CPU | 16.5 min | 11.4 min |
| CPU an iteration | 29 ms | 22 ms |

Short runs of the base deck that stop at 6.85 ns split the iterations by cause, and are given in the following table. The probes are no candidates, since they change what the victim sees. Holding the neighbours' streams at zero removes their corners, a clock built as a series of 16 sine sources of its odd harmonics to the 31st has no corners, and the four neighbour transmitters with their TX clock buffers, 176 devices, are left out with their lines held by 50 ohm.

| short run, tt, 6.85 ns | equations | time points | iterations |
|---|---|---|---|
| base deck | 8,409 | 2,111 | 9,024 |
| neighbours' streams held at zero | 8,409 | 2,059 | 8,814 |
| clock as a series of sine sources | 8,439 | 2,050 | 8,824 |
| both of the above | 8,439 | 1,766 | 7,926 |
| neighbour transmitters left out | 7,985 | 2,062 | 8,733 |
| neighbour transmitters left out, clock as sine sources | 8,015 | 1,767 | 7,873 |
| trapezoidal rule replaced by gear | 8,409 | 2,386 | 10,175 |
| vntol 1e-5 | 8,409 | 2,111 | 8,887 |
| abstol 1e-10 | 8,409 | 2,111 | 8,960 |
| reltol 2e-3 | 8,409 | 2,067 | 8,714 |

The source corners that remain cost 12 % of the iterations, and only a deck without any corner of the clock and of the neighbours reaches them. The neighbour transmitters cost 3 % of the iterations and 6 % of the devices. No tolerance saves more than 3.4 %, and gear costs 13 % more.

## 9 Start-up of four cycles

The receive clock settles long before the first compared bit. At tt, dck's rising edges reach the spread of a few ps that the clock lane's crosstalk leaves by 2.1 ns, and at ss the receive clock starts at 2.3 ns and reaches it by 3.0 ns, while the first compared sample of the base falls at 4.9 ns. The reset of 4 cycles moves the victim's words and every sample 1 ns earlier and leaves the receive clock's start where it was. The neighbours' streams start at bit 8 of their PRBS7, so that victim bit k meets neighbour bit k + 28 as before. Without that lead the even and odd eye widths at tt moved by +6.2 and -2.3 ps and the odd height by -1.7 mV, with the same deck otherwise, so the lane's eyes depend on the neighbours' bits by several ps. The full runs are compared in the following table, the base deck against the deck of 1cf8541, with the codes of section 7 and the commands of section 11. The tt run of the fix was made on ecde0b7, whose deck differs only in the saved vectors, and gave the same time points and figures on 1cf8541.

| full run | tt, base | tt, fix | ss, base | ss, fix |
|---|---|---|---|---|
| errors, bits compared | 0, 136 | 0, 136 | 0, 136 | 0, 136 |
| scan disagreements | 0 of 76 | 0 of 76 | 0 of 72 | 0 of 72 |
| samples checked against the demux | 132 | 132 | 132 | 131 |
| eye height, even and odd | 129.856, 128.466 mV | 129.868, 128.466 mV | 129.334, 117.252 mV | 129.334, 117.260 mV |
| eye width, even and odd | 102.802, 106.154 ps | 102.816, 106.157 ps | 103.103, 83.512 ps | 103.103, 83.482 ps |
| eye width, even and odd | 0.8224, 0.8492 UI | 0.8225, 0.8493 UI | 0.8248, 0.6681 UI | 0.8248, 0.6679 UI |
| energy | 0.3376 pJ/bit | 0.3376 pJ/bit | 0.2693 pJ/bit | 0.2693 pJ/bit |
| simulated time | 25.90 ns | 24.90 ns | 25.90 ns | 24.90 ns |
| time points | 7,882 | 7,572 | 7,706 | 7,409 |
| Newton iterations | 34,178 | 32,869 | 30,597 | 29,416 |
| CPU | 16.5 min | 11.5 min | 11.4 min | 10.9 min |
| CPU an iteration | 29 ms | 21 ms | 22 ms | 22 ms |

The fix saves 3.8 % of the iterations at tt and 3.9 % at ss. The eyes move by at most 0.014 mV and 0.03 ps, far below the figures' resolution, and the ss odd width, the binding one, reads 0.0002 UI narrower. The tt CPU minutes differ mostly by the machine's load, and at ss, where both runs met the same load, the fix saved 4.5 %. The run keeps only its 21 written vectors, and its memory falls from 579 MB to 98 MB with the same time points and figures.

The same comparison at ff, with the README's ff codes 18, 45, 32 and 15, is given in the following table. Its CPU minutes are left out, since these two runs used another ngspice build than CI's.

| full run, ff | base | fix |
|---|---|---|
| errors, bits compared, scan disagreements | 0, 136, 0 of 72 | 0, 136, 0 of 72 |
| samples checked against the demux | 133 | 133 |
| eye height, even and odd | 112.527, 101.523 mV | 112.526, 101.527 mV |
| eye width, even and odd | 108.047, 95.229 ps | 108.047, 95.307 ps |
| energy | 0.4324 pJ/bit | 0.4324 pJ/bit |
| time points, of which rejected | 8,155, 237 | 7,839, 228 |
| Newton iterations | 37,731 | 36,277 |

At ff the fix saves 3.9 % of the iterations, and the odd width reads 0.08 ps wider, within the 0.001 UI that the width is printed to.

The model's eye on the lane's bits moves with the fix though every victim bit meets the same neighbour bits. On the committed tt model case with the codes of section 7, its heights are unchanged and its widths move from 0.8263 and 0.8472 UI to 0.8342 and 0.8554 UI. The model holds each neighbour's line at the start of its first step for the whole pattern, `neighbour_rise[0]` for a first zero and `neighbour_fall[0]` for a first one, since every later step is closed on the level it starts from. At tt neighbour 1's falling response starts 2.11 mV below its rising one, a tail of the step deck within the model's settle tolerance, so the whole victim waveform moves by 2.1 mV with neighbour 1's first bit, which was one and is now zero. The width agreement row therefore moves with the lane's start. The lane bench on 1cf8541 (`make lane` and `make lane CORNER=ss`) met every row at tt and read the transistor eyes of section 9 at both corners, with the agreements given in the following table beside those of the clean-clone run of 91da359.

| lane bench | tt, 91da359 | tt, 1cf8541 | ss, 91da359 | ss, 1cf8541 |
|---|---|---|---|---|
| model width on the lane's bits, worse phase | 0.826 UI | 0.834 UI | 0.818 UI | 0.825 UI |
| height agreement, worse phase | 6.03 % | 6.03 % | 18.38 % | 18.37 % |
| width agreement, worse phase | 0.47 % | 1.42 % | 22.45 % | 23.47 % |

The width agreement at ss, a pending row, reads 1.0 % worse with the lane's odd eye unchanged. The model is not changed here. Its neighbours would start at their quiet level whatever their first bit if the model held each neighbour's line at `neighbour_rise[0]`, or the step deck let the victim's tail settle before the neighbours' windows. Setting `RESET_CYCLES` to 8 and `NEIGHBOUR_LEAD` to 0 restores the earlier deck. Since 4584439 the model adds only each neighbour's transitions, with its line at `neighbour_rise[0]` whatever its first bit, and a unit test holds a neighbour's first bit in both orders. Its effect on the agreements is read in the next clean-clone run.

## 10 Variants not taken

The variants that were measured in this work and not taken are listed in the following table with the reason for each.

| variant | reason |
|---|---|
| neighbours as bench sources through the driver's output impedance | a PWL puts its corners 73 ps after the clock's at tt and adds up to 16 a ns. Only a deck with no corner at all would save about 13 % of the iterations and 6 % of the devices (section 8). That needs the clock and all four neighbours built from sine series and the crosstalk shown unchanged at tt and ss, which this work did not reach |
| clock as a series of sine sources alone | 2 % of the iterations while the neighbours' corners remain, and a changed clock edge |
| reset of 2 cycles | the receive dividers leave reset before the receive clock runs at tt, the bit latency changed from 4 to 2, and the odd width moved by 0.37 ps at tt |
| stop 0.65 ns earlier | same bits and eyes on the fix's vectors, but 127 samples checked against the demux in place of 132, 2.6 % of the run |
| gear, vntol, abstol, reltol | section 8, 1 to 3.4 % or more iterations, each a tolerance change |

## 11 Cost against the share

At tt the deck of 1cf8541 makes 32,869 iterations, and 12 CPU minutes allow 22 ms an iteration. The runs of this note paid 21 to 29 ms an iteration alone on the machine and the clean-clone run of 91da359 about 39 ms, which gives 11.5 to 21.4 CPU minutes at tt. The share of 12 is therefore met by a lane transient run alone on a quiet machine and missed under the whole sign-off run's load. A deck without any source corner and without the neighbour transmitters would save about a further 18 %, which is not enough at 39 ms an iteration either.

The commands of this note are given in the following table.

| run | command | commit |
|---|---|---|
| base, tt | `make lane-transient CORNER=tt CODES=18,46,32,15,15` | deck of f52158c, bench of ecde0b7 before its reset change |
| base, ss | `lane_deck()` with `RESET_CYCLES` 8 and `NEIGHBOUR_LEAD` 0 through `spice.run`, from a script outside the repository | ecde0b7 |
| fix, tt | `make lane-transient CORNER=tt CODES=18,46,32,15,15` | ecde0b7, and 1cf8541 for the saved vectors |
| fix, ss | `make lane-transient CORNER=ss CODES=19,44,32,9,9` | 1cf8541 |
| fix and base, ff | `make lane-transient CORNER=ff CODES=18,45,32,15,15`, and the base as for ss | 1cf8541, ecde0b7 |
| short runs and variants | `lane_deck()` through `spice.run`, changed as sections 8 and 10 say, from a script outside the repository | ecde0b7 |

## 12 Stand-in pairs merged

The stand-in load of the other 30 interpolators in `rxclk` held each line of a quadrant as its own copy. Quadrants 0 and 3 set line a alike (i enabled, ib disabled), as do quadrants 1 and 2 (ib enabled), and quadrants 0 and 1 set line b alike (q enabled), as do 2 and 3 (qb enabled). Each pair of identical line halves on the same inputs is now one line half with `m=2` and twice the capacitance, which is the same circuit with 80 fewer devices in every deck that holds `rxclk`. An `m=2` device gave the current of two devices to 1e-6 in an operating point on the kit's BSIM-CMG model. The runs below compare the tree before (d4e26d7) and after (the commit of this section), all on transistors.

| run | before | after |
|---|---|---|
| `signoff sim benches/blocks/design.toml pi --corner tt`, INL, smallest and largest step | 2.4311, 2.7825, 5.2125 ps | 2.4311, 2.7824, 5.2125 ps |
| the same, duty error, quadrature spacing error, clock path | 1.9934, 1.0759, 359.67 ps | 1.9934, 1.0759, 359.67 ps |
| the same, curve CPU minutes with CI's stock ngspice build, side by side | 8.07 | 7.35 |
| `blk_rxclk_lane` at ss, quadrature spacing error and tap `ia` share of the rail | 7.003 ps, 0.81744 | 7.003 ps, 0.81744 |
| `blk_rxclk` at ss, spacing from q to ib and supply current | 61.791 ps, 3.5238 mA | 61.791 ps, 3.5238 mA |
| `make lane-transient CORNER=tt CODES=18,45,32,18,18`, eye heights even and odd | 139.6, 140.8 mV | 139.6, 140.8 mV |
| the same, eye widths even and odd | 0.8228, 0.8454 UI | 0.8228, 0.8454 UI |
| the same, circuit equations, Newton iterations | 8,425, 32,979 | 8,225, 32,985 |

The curve costs 9 % less in the side-by-side runs. The lane deck loses 2.7 % of its devices, and its two runs, made side by side on this session's faster ngspice build, differ in CPU time by less than the machine's load moves it.
