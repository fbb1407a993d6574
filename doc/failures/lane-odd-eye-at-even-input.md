# Odd eye judged at the even slicer's input

**Block.** `lane` bench, eye measurement.

**Seen.** The lane's eye took the samples at both `dck` and `dckb` edges on `inpe`.

**Cause.** At a `dckb` edge `inpe` carries the even slicer's reset kickback, while the odd slicer decides on `inpo` with its own evaluation kickback (27 mV at the input on the `calsw` bench). The odd eye was therefore measured on the wrong node.

**Fix.** The lane records `inpo`. Samples at `dck` are judged on `inpe` and samples at `dckb` on `inpo`, and the worse of the two eyes is reported with both printed.
