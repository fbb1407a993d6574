# Lock on the edge of a fully open eye

**Block.** Model training.

**Seen.** Training failed when the lock sat at one edge of an eye that is open for 32 codes.

**Cause.** The other edge is then 32 codes away, one beyond the search's reach of 31.

**Fix.** A side with no failing code is put at 31.5 codes, because code 32 on samples the next bit. An eye open on both sides is still refused.
