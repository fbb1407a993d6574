# Pulse check cut off at 40 GHz

**Block.** Pulse response against the FFT of S21 (channel unit test).

**Seen.** The inverse FFT of an S21 sampled to 40 GHz agreed with the transient pulse only to 0.8 % at the peak and 1.2 % over the response.

**Cause.** The pulse's 10 ps edges hold energy above 40 GHz, and the truncation rings at the pulse's arrival.

**Fix.** The check's .ac runs to 100 GHz. Agreement is 0.08 % at the peak and 0.12 % over 8 ns.
