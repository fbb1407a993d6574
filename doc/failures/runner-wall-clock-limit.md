# Lane stopped by the runner's wall-clock limit

**Block.** ngspice runner of the benches, `spice/ngspice.py`.

**Seen.** In a whole sign-off run on a clean clone the lane bench stopped at tt, ss and ff before its transient, because the interpolator block run passed the runner's limit of 30 minutes of wall time at 17 to 18 CPU minutes. The benches ran side by side with pools of up to four ngspice processes each, a load of 24 to 29 on 8 cores.

**Cause.** A limit in seconds fails a run that is only slow, and nothing bounded the number of ngspice processes over the whole run.

**Fix.** The runner has no time limit. Every ngspice run takes one of as many machine-wide lock-file slots as the process has cores, and waits for one without a limit, so the whole run never has more ngspice processes than cores. signoff's bench `minutes` is the only time-out.

**Seen later.** With every slot busy, a waiter blocked on one slot chosen by its process and thread. A short slicer run chosen behind the lane's transient waited there for minutes while other slots freed. A waiter now tries every slot again every 0.2 s, which is a pause between tries and never a limit.
