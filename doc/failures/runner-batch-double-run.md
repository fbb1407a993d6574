# Every ngspice run simulated twice

**Block.** `spice/ngspice.py`, every bench.

**Seen.** An `offsets` deck of the slicer printed each measure twice and took 5.05 s, of which its own analysis was 2.57 s. The eight-interpolator clock lane run printed 106 s of analysis at the end of its control section and 238 s at exit.

**Cause.** In batch mode ngspice runs the deck's analysis once more after the control section, unless the control section quits. The runner's control section ran the analysis, wrote its vectors and ended without `quit`.

**Fix.** The control section ends with `quit`. The same deck then takes 3.3 s and prints each measure once, with the same values.
