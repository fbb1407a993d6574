# Channel bench saved no AC data

**Block.** Channel bench, run as a command bench through the corner's header.

**Seen.** ngspice printed the three figures once and then stopped with "no data saved for A.C. Small signal analysis", exit code 1, so the bench failed at every corner.

**Cause.** A `.meas ac` line on `vdb()` draws the warning "can't parse 'vd'" from ngspice's save list, which then holds no vector, and the run in the control section finds nothing to save.

**Fix.** The deck saves the three far-end nodes by name. The bench then gives 4.00 dB of loss and -25.01 dB of coupling from each neighbour at tt, ss and ff (`signoff sim signoff/maulinkmargin.toml channel`, trace model).
