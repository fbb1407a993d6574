# Step count that changed the training it counted

**Block.** `benches/step_cycles.py` and its cocotb module, which count each training step's `clk` cycles around the lane emulation.

**Seen.** With the module's watcher waiting on the rising edge of `clk`, every training of the five (logic bench case at tt, model and lane benches at tt and ff) ended in a deskew time-out, on the sequencer of 9ef1757 as on the two-end schedule. All 16 deskew engines raised `done` with `failed` in the same cycle. The same training under `cosim/run.py` reached mission mode, and so did the module with its watcher removed.

**Cause.** Not found. The two runs differed in the watcher's trigger alone, so an event order within one Icarus time step decides the emulation's decisions. The emulation's write clocks lie on a 4 GHz grid that can meet `clk`'s rising edge.

**Fix.** The watcher samples on the falling edge of `clk`, as the harness does, and every training reached mission mode. A bench that waits on the rising edge of `clk` is not to be trusted until the race is found.
