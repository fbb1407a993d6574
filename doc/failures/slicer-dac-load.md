# First trim DAC loaded the slicer

**Block.** `trimdac`, `slicer`.

**Seen.** About 50 mV of offset at mid code and slow integration.

**Cause.** The DAC steered current at its drains, which put 63 fins of sink capacitance on the slicer's integration nodes.

**Fix.** Each source's gate is switched instead, with equal load on both sides at every code, and the bias is segmented to cut the fins.
