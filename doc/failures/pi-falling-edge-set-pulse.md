# Set pulse of the falling-edge latch too short at ff

**Block.** `pi`, falling edge timed from the rising edge (review L9), third attempt on the branch work-duty3, not taken.

**Seen.** With three inversions from sm setting the width of the latch's set pulse, ck never rose at ff. The latch's output te dipped to 0.39 V on each pulse and came back, and the duty loop's control ran to the rail. At tt and ss the same block gave duty errors of -0.99 to +1.94 ps over codes 0 to 15 (stepped-code runs of one 16-code run on the clock lane's stored phases, `/tmp` trial runs, transistors).

**Cause.** te carries the second splitter, the delay line's first stage and the latch's feedback, so its fall takes longer than three 1-fin inversions at ff, and the pulse ended before te could hold the latch.

**Fix.** Five inversions set the pulse width. Over codes 48 to 63 at ff the duty error then read -1.86 to +0.86 ps with the 44 fF integrator (the same kind of trial run), and the pi bench passes at tt, ss and ff (failure note on the duty loop's jitter).
