# Interpolator rows read at a 2 ps step

**Block.** `pi` bench (review L5).

**Seen.** The pi bench had moved to a 2 ps largest step with one crossing a code, and at ss it printed one wrapped step of -0.17 ps. On the replayed curve, the first code of each 16-code run read 3.8 ps early at ss, and steps of -0.51 and -2.06 ps stood at codes 31 and 47.

**Cause.** The interpolator's output coupling settles with about 0.3 ns a time constant at ss. Four periods before the first code left the first code of each run short of its settled edge. The time step itself moves the curve by a common offset, not code to code.

**Fix.** The code runs settle ten periods before the first code, and the pi bench runs at a 1 ps largest step. The following table gives the replayed curve at both steps (`blockruns/pi.py`, `measure_stepped`, run outside CI on this tree, transistors).

| corner | step | INL | smallest step | non-monotonic steps | duty error |
|---|---|---|---|---|---|
| tt | 1 ps | 5.08 ps | 2.52 ps | 0 | -9.01 ps |
| tt | 2 ps | 5.18 ps | 2.56 ps | 0 | -9.11 ps |
| ss | 1 ps | 8.51 ps | 0.82 ps | 0 | 23.10 ps |
| ss | 2 ps | 8.49 ps | 0.84 ps | 0 | 22.53 ps |
| ff | 1 ps | 9.72 ps | 1.50 ps | 0 | -12.56 ps |
| ff | 2 ps | 9.75 ps | 1.48 ps | 0 | -12.56 ps |

The two steps differ by at most 0.1 ps in INL and 0.04 ps in the smallest step. The model and lane benches keep the 2 ps curve.
