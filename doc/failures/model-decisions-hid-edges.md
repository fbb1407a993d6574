# Model decisions hid the eye edges

**Block.** Model, scan stream.

**Seen.** Every code gave zero errors.

**Cause.** Each sample was decided against the nearest bit, which is always right.

**Fix.** The scan stream is checked in time, each code's stream lined up with the previous code's across the wrap.
