* ----------------------------------------------------------------------------
* pad.sp   pad and ESD capacitance of one lane end
* ----------------------------------------------------------------------------

.subckt pad pad vss
Cpad pad vss {120f*cscale}                   ; pad and ESD diodes, Specification, section 2
.ends pad
