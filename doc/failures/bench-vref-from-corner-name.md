# Bench Vref taken from the corner's name

**Block.** `slicer`, `slicer_mc`, `model` and `lane` benches.

**Seen.** The slicer block runs set Vref at 120, 85 and 150 mV for tt, ss and ff from a table keyed by the corner's name. The settled far-end swing of driver, trace, pad and termination is 240.9, 218.8 and 260.3 mV, so mid-swing is 120.4, 109.4 and 130.2 mV. The slicer offset row at ss was measured 24 mV below the lane's common mode.

**Cause.** The table was written before the driver was sized and was never tied to the circuit.

**Fix.** Every bench takes Vref from its own operating-point run of txdata, trace, pads and terminations at its corner, with the data held low and then high (`blockruns/link.py`, `levels`).
