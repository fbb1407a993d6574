# Lane eye closed by the samples after the last word

**Block.** `lane` bench, eye measurement.

**Seen.** The first lane run at tt compared 136 bits with no error but printed an eye height of -195 mV and a width of -2 UI.

**Cause.** ser8 holds its last word after the run's twenty words and repeats its first word before them, so the samples of those slots did not match the pattern that the alignment search laid on them.

**Fix.** The alignment keeps only samples of bits that ser8 sent from the pattern. The same waveform then gives 109.3 mV and 0.794 UI.
