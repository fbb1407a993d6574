# One bit of the RTL's deskew centred 38.6 ps off at ff

**Block.** Logic, `deskew`, trained under cocotb in Icarus on the model of the ff corner, in the `model` bench.

**Seen.** In the clean-clone run of 91da359 the model bench at ff printed `deskew_logic_error_ps` 38.61 ps for the worst of its 16 bits, against 12 ps. The bit was bit 7, at a skew of -3.906 ps, and the RTL set its data code to 7, where its neighbours at -12.70 and +3.906 ps took codes 11 and 16. The model's own training, which follows the RTL's rules without noise, sets code 13 at that skew (centring error 5.88 ps), and its worst over the 129 grid skews and the 128 skews off the grid was 13.10 and 13.15 ps. The training ended in mission mode, so alignment passed on the wrong code.

**Reproduced.** `signoff sim signoff/maulinkmargin.toml model --corner ff` on f52158c printed the same figures: 38.61 ps at bit 7, code 7, and 13.10 and 13.15 ps for the model's own training (model and RTL, on the interpolator curve from transistors). It ran on the faster ngspice 45 build that working sessions have (FARM_NGSPICE=1), not the stock build of CI, so its CPU minutes are not comparable with the sign-off run's and are not given. Its run folder's case, written by `tests/cases/make_model_case.py` as `make model-case CORNER=ff` does, is committed as `tests/cases/model_ff.json` (747f4b4). The RTL's training of that case at the bench's 16 skews with seed 1 set the bench's 16 codes again, bit 7 at code 7. The command was the following, on 747f4b4.

```
python3 -c "import json; from benches.lane import logic_skews; from cosim import run; \
t = run.train(json.load(open('tests/cases/model_ff.json')), logic_skews(), 1, 'build/ff_training'); \
print([b['data_code'] for b in t['bits']], max(b['centring_error_ps'] for b in t['bits']))"
```

With seeds 2 and 3 the same command set bit 7 to codes 13 and 14, and the worst bit read 12.12 ps at a skew of +37.11 ps, where the model's own training reads 12.12 ps too.

**Traced.** The engine of bit 7 was read at each falling edge of `clk` by a cocotb coroutine in the same run, whose 16 codes equalled the bench's. A first trace that waited for each change of the engine's state and then for cocotb's ReadOnly phase changed the run, and at ff the training failed, so that trace was dropped. The counts that the engine read on the first eye and the model's counts at the same codes without noise are given in the following table.

| step | code | engine's count | model's count | engine's decision |
|---|---|---|---|---|
| lock attempt | 0 | 0 | 1 | locked at 0 |
| left, first code out | 63 | 2 | 2 | failing |
| left, beyond | 62 | 9 | 6 | left edge at -0.75 codes |
| right, first code out | 1 | 1 | 0 | failing |
| right, beyond | 2 | 0 | 0 | count not above, edge halfway at 0.5 codes |

Code 0 lies at the eye's left edge. Without noise the model fails the lock there and locks at 8, with edges at 1.0 and 26.0 codes. Under the bench's 2 mV rms the engine locked at 0 and then read one error at code 1, inside the eye. The right side ended there because the engine takes the first failing code as the edge and puts it halfway when the count beyond does not grow, so the first eye was read from -0.75 to 0.5 codes, centre 63.875. The second eye was found right, 34.0 to 57.75 codes, and the circular mean of 63.875 and 13.875 rounded to code 7.

**Cause.** One noise error at the first code out from a lock at an eye's edge ended that side of the edge search, though the code beyond counted none. The model's training has the same rule but runs without noise, so it never met the case. The bench's comparison and the centring budget are not at fault.

**Fix.** In `rtl/deskew.sv` and `model/training.py` alike, a failing code whose next code out counts no error is taken as inside the eye, and the search goes on from that next code, at most 31 codes out (987157b). A count beyond that is not zero still ends the side. The cocotb cases `noise_next_to_a_lock_at_the_edge` and `noise_read_at_ff_in_the_model_bench` of the engine, the latter the ff case at bit 7's skew with the two counts read above, and the model tests `test_noise_error_next_to_a_lock_at_the_edge` and `test_noise_error_at_the_reach_leaves_the_side_open` fail before the fix and pass after it (engine code 6 against 13, model centre 0.25 against 12.5).

The figures after the fix are given in the following table, all on 987157b.

| run | before (747f4b4) | after (987157b) |
|---|---|---|
| RTL on the ff case, seed 1, bit 7 | code 7, 38.61 ps | code 13, 5.88 ps |
| RTL on the ff case, seed 1, worst bit | 38.61 ps | 12.12 ps, skew +37.11 ps |
| RTL on the ff case, seed 2, worst bit | 12.12 ps | 12.12 ps |
| RTL on the committed tt case, seed 1, worst bit | 4.23 ps | 4.23 ps, same 16 codes |
| model's own training, tt case, grid and off grid | 5.29 and 5.38 ps | same codes at all 257 skews |
| model's own training, ff case, grid and off grid | 13.10 and 13.15 ps | same codes at all 257 skews |
| `signoff sim signoff/maulinkmargin.toml logic` | - | 16 of 16 passed, 4.28 CPU minutes |
| same, with `tests/faults/deskew_centre_wrap.patch` on a copy | - | 7 failed, 9 passed, 4.97 CPU minutes |

The RTL rows come from the command above, the model rows from `model.training.sweep` on the committed cases. The ss case was not rerun. The model bench's eye and margin at ff were read on bit 7, the bit nearest zero skew, so they change with its code at the next model bench run at ff. The deskew row stays open at ff, where the model's own training still reads 13.10 and 13.15 ps because the curve's INL and duty error exceed what the centring budget books.
