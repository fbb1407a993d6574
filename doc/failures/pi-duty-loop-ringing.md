# Duty loop rang and rested away from its replica

**Block.** `pi`, duty loop (review L9).

**Seen.** With 4 fins in the trim's starved pull-up and a 10 fF integrator, the control rested at 0.18 to 0.21 V at ss against the replica's 0.32 V, and ck's duty error sat at +5.6 to +7.8 ps over codes 16 to 31. With 8 fins and a 5 fF integrator, the loop rang every other period at tt and ff, and the duty error over codes 0 to 15 at tt read -12.4 to +24.1 ps. Both were stepped-code runs of one 16-code run on the clock lane's stored phases, with the trim still ahead of the splitter (`/tmp` trial runs, transistors).

**Cause.** The pump's stacked sources match the replica's currents only near the replica's voltage, so a control far from it leaves a current ratio that reads as a duty error. A 5 fF integrator gives the loop more gain than its delay of about one period allows at tt and ff.

**Fix.** 8 fins in the starved pull-up put the control within 30 mV of the replica at tt, ss and ff, and a 15 fF integrator keeps the loop from ringing.

**Seen again.** The 15 fF integrator still rings at ff in the lane. Over the 75 periods of the compared bits at ff, ckb's rise after ck's alternated from one period to the next with a correlation of -0.73, and ckb's rise spread 4.43 ps rms against ck's 2.23 ps (lane bench of 84900ff, transistors). The 60 fF split loop of the failure note on the duty loop's bandwidth brought the correlation to -0.48 and ckb's spread to 2.15 ps (lane bench of a9ce9a5), and is not taken, since on the lane at ss it narrowed the odd eye below the eye width's limit (failure note on the duty loop's bandwidth, section 8).
