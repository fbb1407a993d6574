# Receive clock duty error is not one number

**Block.** Model sampler.

**Seen.** A single duty error split the even and odd eyes wrongly, and the test interpolator was non-monotonic at the wrap.

**Cause.** The duty error changes sign between codes built on i and q and those built on ib and qb.

**Fix.** The sampler takes a duty error for each of the 64 codes. With a monotonic test interpolator an 8 ps duty error splits to about 4 ps on each slicer.
