# Model and transistor eyes on different bits

**Block.** `lane` bench, agreement rows.

**Seen.** Width agreement at ss was 22.4 % against a limit of 20 %. The transistor eye kept bits 8 to 151 of the sent pattern, preceded by a repeated first word, while the model's eye judged bits 1 to 158 from a settled start, 14 bits more with another history. The transistor eye's bits were found by a search for the highest eye over 97 shifts, with a sample set that changed with the shift.

**Cause.** The two eyes were formed independently, and the transistor alignment was not tied to the latency that the bit comparison found.

**Fix.** Each transistor sample is tied to the demux decision that it made, and through the comparison's latency to the sent bit. The transmit latency in UI follows from the sample times. The model then lays the sent pattern on the line in the same launch slots, the first word repeated before it and the last word after it, and judges exactly the same bits with each slicer. A bit that the model's slicer does not decide at the trained code fails the measurement.
