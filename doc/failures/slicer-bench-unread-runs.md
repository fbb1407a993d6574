# Slicer bench ran block runs that no row reads

**Block.** `slicer` bench.

**Seen.** The bench spent about 40 CPU minutes a corner on trim and scan DAC transfers, sampling instants and clock-to-q at both signs of the stated offset, while its only row reads the offset after trim.

**Cause.** The bench had grown into the characterisation of the slicer, and the `slicer_offset` row runs it twice a corner.

**Fix.** The bench keeps the calibration and the offset at each sign, and measures the scan DAC span at the positive sign only, since the scan DAC does not see the stated offset. The `model` and `lane` benches measure the transfers and instants that the model reads. Both signs at tt now take 8.1 CPU minutes.
