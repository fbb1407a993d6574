# Insertion loss moved when the neighbours were coupled

**Block.** `trace3`, channel bench.

**Seen.** A skin corner of 20 MHz gave 4.36 dB at 4 GHz once the coupled neighbours were terminated, against 4.0 dB for the lone line.

**Cause.** The terminated neighbours load the victim through the coupling capacitance and mutual inductance.

**Fix.** The skin corner was retuned to 25.5 MHz with the neighbours in place, giving 4.00 dB.
