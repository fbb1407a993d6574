# Single-end logic bench whose far end stopped its clock with this end

**Block.** Lane emulation of the single-end logic bench, forwarded clock of the far end.

**Seen.** On commit f1924cb the lane emulation of the single-end bench took the logic's own `clock_enable` as its forwarded clock's enable. `LOGIC_PROCESSES=2 signoff sim signoff/maulinkmargin.toml logic` passed 19 of 21 cases in 12.4 CPU minutes. `sequence_order` saw the states IDLE STOP CLOCK_LOST DIVIDER_RESET and onwards, and failed on CLOCK_LOST. `margin_scan_across_wrap` stopped in its set-up with "neither edge window [(-3, -1), (24, 26)] crosses the code wrap".

**Cause.** The logic's own transmitter stands for the far end in this bench, and a far end keeps its forwarded clock running through this end's start. With the logic's own enable the receive clocks stopped for this end's STOP, so every start waited in CLOCK_LOST for RETURN cycles of pointer moves after STOP. The margin scan case's edge window is narrower than one trim code's move of the edge (failure note on the margin scan case outside its edge window), and its scan trim fell outside it in this run.

**Fix.** The single-end emulation's enable is tied high (c10d9e7), and the crosswise bench alone stops a receiving end's clocks with the far end's `clock_enable`. The same command passed 21 of 21 cases in 13.0 CPU minutes on c10d9e7.
