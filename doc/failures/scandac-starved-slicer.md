# Sinking scan DAC starved the slicer

**Block.** `scandac`.

**Seen.** At ss, scan code 127 pulled about 40 uA off one side and the slicer did not decide within half a period.

**Cause.** Current sunk from an integration node slows that side's rise.

**Fix.** The DACs source current into tp or tn, which speeds the slicer.
