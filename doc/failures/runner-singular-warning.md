# Runner failed every run on a singular matrix warning

**Block.** ngspice runner, lane and pi benches.

**Seen.** The first whole lane run at tt stopped after its interpolator runs with 'Warning: singular matrix: check node n.xrx.xquad.ni1n#t'.

**Cause.** BSIM-CMG's thermal node floats with shmod=0. The operating point meets the singular matrix and recovers by gmin stepping, but the runner took every singular matrix warning as fatal.

**Fix.** The warning is no longer fatal. A transient that cannot recover still fails on 'timestep too small' or on its end time, and a unit test holds both cases.
