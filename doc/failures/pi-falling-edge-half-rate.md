# Falling-edge delay line locked ck at half rate

**Block.** `pi`, falling edge timed from the rising edge (review L9), third attempt on the branch work-duty3, not taken, seen on the `lane` bench at ss.

**Seen.** On the lane at ss, dck and dckb ran at 500 ps periods from 4.3 ns on, each high for about 250 ps, and the bench stopped on transmit latencies that were not one. Before that, ck stayed low from 0.28 to 2.79 ns and high from 2.79 to 4.01 ns while the clock lane settled (lane bench of work-duty3 at 5e7278d, transistors). The lanes at tt and ff on the same commit locked at full rate.

**Cause.** While ck stays low the pump sources without a break, so the control can run far past its working point, until the delay line outlasts a period. The lane does not write the control, so this is read from ck's edges. A set that finds ck still high changes nothing, so ck was high for one line delay and low until the set after next. At a line delay of one period that is a duty of one half, where the pump rests.

**Fix.** Open. A set pulse that finds ck already high pulls the line's first stage back down, gated by hq delayed four inversions so that a normal set restarts it little or not at all. ck then stays high and the pump lowers the control until the line ends within the period. From the control at the rail, trial runs at ss and ff came back to full rate with duty errors of 9.86 ps falling to 3.00 ps over codes 0 to 15 at ss, and -1.49 to +1.07 ps over codes 48 to 63 at ff (stepped-code runs of one 16-code run on the clock lane's stored phases, `/tmp` trial runs, transistors). With the restart the control settles at 0.306 V at ss in those trial runs, 16 mV below the replica, against 0.336 V before, and the pi bench's duty error at ss rose from -2.60 to 5.14 ps (work-duty3 at 850e895, transistors). The restart does not cover a set that comes while the line is still recovering from its reset, when its last stage still holds te high and the set is lost. The pi block deck at ss, with the loop started at mid-rail and settled for 2.75 ns, ran ck at 500 ps periods, each high for 235 to 243 ps, with the control at 0.40 to 0.43 V (work-duty3 at bda3f8f, whose interpolator differs from 850e895 in comments only, transistors). A set that overrides a reset still in progress, or a line that recovers within the set pulse, is the next step. On the lane at ss on 850e895 ck stayed stuck from 2.79 to 4.57 ns and then ran at full rate, with dck's periods after 8 ns from 233.0 to 264.9 ps (6.19 ps rms) and dckb's from 232.0 to 265.8 ps (6.57 ps rms). The bench counted 2 errors in 136 bits, an eye of 140.1 mV and 0.766 UI against the model's 0.773 UI, and then stopped on 142.739 UI between samples, which is not a whole number of bits, so the agreement rows were not read (lane bench of work-duty3 at 850e895, transistors).
