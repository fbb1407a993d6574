* ----------------------------------------------------------------------------
* term.sp   receiver termination to ground, 50 ohm
* ----------------------------------------------------------------------------

.subckt term pad vss
Rterm pad vss {50*rscale}                    ; matches the 50 ohm trace
.ends term
