# Step responses and Vref runs above their cost

**Block.** The step responses (`responses`) and Vref (`levels`) in `blockruns/link.py`, run by the model and lane benches at every corner. The slicer and slicer_mc benches run the same Vref deck.

**Seen.** In the clean-clone run of 91da359 the model and lane benches printed 2.1 to 2.2 CPU minutes a corner for the step responses and Vref (review finding M2, budgets in architecture section 6). Each run was profiled outside the sign-off run, with ngspice's own counts. The step run simulates 16.2 ns at a largest step of 1 ps and takes 17,054 time points. Its operating point fell to dynamic gmin stepping and took 786 to 876 Newton iterations. The Vref run is a DC sweep of two levels, and each level stepped gmin, 1,551 to 2,315 iterations in all.

**Cause.** The transmitters' CMOS stages and the three slicers held in reset start at zero on every node in the first Newton iteration. A nodeset on either alone left gmin stepping in place. The step run also waits 1 ns before its first step, while v(inp) stays within 0.41, 0.25 and 0.99 uV of its operating point at tt, ss and ff. The time points themselves are the run's cost, and the largest step of 1 ps sets them (section 3).

**Fix.** Both decks set each transmitter stage at its rail for the data held low with ck low, the TX clock buffer's middle node at vdd, and, in the step run, each held slicer in reset (`transmitter_nodesets`, `clock_buffer_nodesets` and `held_slicer_nodesets`). A nodeset only seeds the first Newton iterations. The step run's first step follows one clock period after the operating point, where it followed four, and the run ends with its last window. The old run ended 32.5 ps before the last window's end, where `np.interp` held the run's last value, and `responses` now fails on a run that ends before its last window. The windows, the 1 ps step and every tolerance are unchanged. The fix is in 734e381 and d40648a, with tests in `tests/test_link_levels.py`.

## 1 Runs

The base of f52158c and the fix of 734e381 ran side by side at each corner, one ngspice each, in the same runs as the slicer searches of the note on slicer searches too dear for the model bench, section Operating points. A script outside the tree called `levels` and `responses` as `block_runs` does. It was started by `signoff sim` from a scratch configuration with the model bench's corners and cells, so that the runs have the corner's header and cells (transistors). The machine ran other work beside them at a load of about 7 to 9 on 8 cores. The CPU time of one run moved by up to a quarter between repeats at that load, and the runs used the faster ngspice 45 build of working sessions (FARM_NGSPICE=1), so the counts are the figures that compare the two and the CPU minutes compare them only with each other. `make block-profile` (`benches/block_profile.py`) now prints these counts for every part.

The runs are given in the following table, with the operating point's iterations in brackets.

| run, corner | simulated | time points | iterations | CPU minutes |
|---|---|---|---|---|
| step run, tt, base | 16.20 ns | 17,054 | 41,084 (876) | 0.181 |
| step run, tt, fix | 15.48 ns | 16,303 | 38,498 (22) | 0.171 |
| step run, ss, base | 16.20 ns | 17,054 | 41,693 (848) | 0.242 |
| step run, ss, fix | 15.48 ns | 16,303 | 39,099 (11) | 0.171 |
| step run, ff, base | 16.20 ns | 17,054 | 40,778 (786) | 0.179 |
| step run, ff, fix | 15.48 ns | 16,303 | 38,287 (19) | 0.177 |
| Vref, tt, base and fix | DC | - | 2,315 and 1,344 | 0.017 and 0.029 |
| Vref, ss, base and fix | DC | - | 1,914 and 709 | 0.022 and 0.010 |
| Vref, ff, base and fix | DC | - | 1,551 and 931 | 0.032 and 0.017 |

The step run needs 4.4 % fewer time points and 6 % fewer iterations, and Vref 40 to 63 % fewer iterations. The DC run's second level starts from the first level's solution, which the nodeset cannot reach, and still steps gmin.

## 2 Figures

Vref and the settled swing of the DC run are the same in the base and the fix to the last printed digit, 120.4293, 109.3919 and 130.1629 mV and 240.856, 218.750 and 259.859 mV at tt, ss and ff. The step responses and their levels are compared in the following table, as the model reads them on their 1 ps grid.

| figure | tt | ss | ff |
|---|---|---|---|
| largest difference, victim rise | 0.0091 mV | 0.0212 mV | 0.0049 mV |
| largest difference, victim fall | 0.0007 mV | 0.0001 mV | 0.0000 mV |
| largest difference, any neighbour response | 0.0004 mV | 0.0003 mV | 0.0007 mV |
| rise's crossing of mid-swing, base and fix | 119.429, 119.427 ps | 146.284, 146.279 ps | 104.707, 104.706 ps |
| fall's crossing of mid-swing, base and fix | 116.524, 116.524 ps | 142.800, 142.800 ps | 101.072, 101.072 ps |
| swing of the steps, base and fix | 236.142 mV | 215.386 mV | 253.759 mV |

At tt the same deck at a 0.5 ps step differs from the 1 ps run by up to 0.603 mV and moves the crossings by 0.061 and 0.041 ps, so the fix's differences are a few hundredths of the step's own error.

The model's figures were read with `run_model` of the model bench on the committed tt case (`tests/cases/model_tt.json`), whose curve stands in at both corners, with each corner's block figures of the base and of the fix in place of the case's. The logic's training under cocotb ran with each. The ss case is therefore no sign-off figure and compares the two runs only. The figures are given in the following table.

| figure | tt, base | tt, fix | ss, base | ss, fix |
|---|---|---|---|---|
| trim codes, even, odd and scan | 18, 46, 32 | 18, 46, 32 | 19, 45, 32 | 19, 45, 32 |
| data and scan code | 14 | 14 | 18 | 18 |
| model eye height | 131.579 mV | 131.579 mV | 124.921 mV | 124.923 mV |
| model eye width | 0.80664 UI | 0.80666 UI | 0.80206 UI | 0.80210 UI |
| deskew, the logic's 16 bits | 4.227 ps | 4.201 ps | 5.070 ps | 5.072 ps |
| deskew, the model's own training on the grid | 5.294 ps | 5.293 ps | 5.237 ps | 5.235 ps |
| deskew, the model's own training off the grid | 5.382 ps | 5.381 ps | 5.147 ps | 5.145 ps |
| clock lane crosstalk | 10.488 ps | 10.487 ps | 10.706 ps | 10.706 ps |
| timing margin at 1e-12 | 0.6483 UI | 0.6483 UI | 0.6453 UI | 0.6454 UI |
| margin about the trained instant | 0.2221 UI | 0.2221 UI | 0.1772 UI | 0.1772 UI |

The model bench itself ran at tt on d40648a with `MAULINK_CORES=2 MAULINK_JOBS=1 signoff sim signoff/maulinkmargin.toml model --corner tt`, from its own runs of every block and its own curve. It printed Vref 120.4 mV, swing 240.9 mV, trim codes 18, 46 and 32, data code 14, deskew 5.381 ps (4.202 ps for the logic's 16 bits), timing margin 0.6483 UI and 0.2221 UI about the trained instant, and met its rows. It took 4.92 CPU minutes on the faster ngspice 45 build of working sessions (FARM_NGSPICE=1), not CI's stock build, of which 0.84 went to the slicer searches, 0.29 to the step responses and Vref, 2.45 to the curve and 1.29 to the training.

At tt one of the logic's 16 bits, at a skew of -37.1 ps, trained data code 6 where the base trained 5. The worst of the 16 moved from that bit's 4.227 ps to the bit at +20.5 ps with 4.201 ps, about a fortieth of the quarter code on which the training places its edges. Every other code of the logic's bits is the same at both corners.

## 3 Not taken

The variants below were run at tt on the step run's deck of 734e381 and compared with its 1 ps run. None is taken.

| variant | time points | CPU s | rise's and fall's crossing against 1 ps |
|---|---|---|---|
| 1 ps step, the bench's | 16,303 | 14.3 | 0, 0 |
| 0.5 ps step, the reference | 31,786 | 26.4 | -0.061, -0.041 ps |
| largest step 2 ps, trtol 1 | 8,520 | 8.1 | +0.212, +0.167 ps |
| largest step 4 ps, trtol 1 | 4,899 | 5.6 | +0.625, +0.258 ps |

A larger step moves the crossings by three to ten times the 1 ps step's own error, and the rise and fall apart, so the step stays at 1 ps.

Shorter windows would cut the steps' tails. At 2.0 ns after its launch the victim's rise still lies 1.67 mV from its window's end at tt, and the fall ends 2.7 mV above the rise's start, which the model already ramps out. Vref read from the step run in place of the DC run is not the same figure, since the rise has not settled when the fall is launched. The high level there is 236.17 mV at tt against 240.86 mV from the DC run. More levels in the DC sweep, 4, 8 or 16 from 0 to vdd, stepped gmin at more of them and took 2,699 to 3,170 iterations.

## 4 The model's own training

The model's sweep of the 129 skews on the grid and of the 128 off it built the link, the patterns and the trim codes again after `train_bits` had built them. The sweep now trains through `trained_skews`, which builds them once, and its codes and errors on the committed tt case are the same bit for bit. The repeat cost about 5 ms of the 4.7 CPU s of both sweeps in a run outside the bench. The logic's training under cocotb took 1.2 to 1.3 CPU minutes of the 1.35 to 1.47 that the model part of the bench took in the runs of section 2.
