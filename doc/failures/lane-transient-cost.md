# Lane transient above its CPU share

**Block.** `lane` bench, the whole transistor lane's transient (review finding M2, budgets in architecture section 6).

**Seen.** The lane transient took 22 to 30 CPU minutes a corner in the last clean-clone run, about 6 CPU seconds a simulated bit, against a share of 12 CPU minutes a corner. The tt deck of 84963d7, run outside the sign-off run, took 21.9 CPU minutes and gave the clean-clone run's tt figures of 137.9 mV, 0.821 UI and 0.338 pJ/bit, with 0 errors in 136 bits.

**Cause.** The cost is device evaluation, repeated at time points that source corners force. The deck holds 2,917 BSIM-CMG devices and 8,409 circuit equations. Loading the devices takes 90 % of the run, factoring 4 % and solving 1 %. Each time point takes about four Newton iterations, and the rate is about 1,450 iterations a simulated ns in start-up and in traffic alike. ngspice cuts its step to a tenth after every corner of a PWL or pulse source and then doubles it back to the largest step, which costs about 3.6 extra time points a corner. The old deck had about 34 distinct source corners a ns, 16 of the TX clock source, 16 of the neighbours' e and o streams and 2 of the victim's words. Only 53 % of its steps reached the 4 ps largest step.

**Fix.** Every data source of the deck ramps together with an edge of the TX clock source, so that its corners fall on corners that the run pays for anyway. The victim's words change with ck's fourth rise after reset, 160 ps after ck1 at tt, where they changed 200 ps after ck's third rise. Each neighbour's e stream changes with ck's fall and its o stream with ck's rise, where they changed 40 ps after the other edge. The neighbours' pad edges are unchanged, the devices are the same, and no tolerance or step moved. The tt deck needs 14 % fewer time points and 9.6 % fewer Newton iterations, which is about 2 CPU minutes of the 22 at equal load. The transient still misses its share by about 8 CPU minutes a corner, and none of the variants tried below closes that without a weakening. The fix is in `benches/lane.py` (`lane_deck`) with the test `tests/test_lane_deck.py`.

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
