# Scan DAC stepped down at mid code

**Block.** `scandac`.

**Seen.** On the `blk_scandac` deck the current difference stepped down from code 63 to code 64 by 0.644, 0.315 and 1.269 uA at tt, ss and ff, 2.01, 1.53 and 2.64 times the mean step, and by 0.307, 0.781, 1.268 and 0.315 uA at the four crossings of the crossed corners datasheet. The earlier note "Scan DAC not monotonic at mid code" had sized the lower diode on this step.

**Cause.** Bits 6 to 4 ran on a 1-fin upper diode at 2.4 uA a fin and bits 3 to 0 on a 16-fin lower diode at 0.15 uA a fin, 16 to 1. The two mirrors copied their current with different drain voltage errors, so the 64 units of bit 6 came out short of the 63 units of bits 5 to 0 at every corner. It is the fault that was repaired in the trim DAC.

**Fix.** The trim DAC's segments. Bits 6 to 3 run on a 2-fin upper diode at 8 units a fin, and bits 2 to 0 on stacks of eight at one unit a fin, so that both diodes run near 1.3 uA a fin of channel length. The lower diode is a stack of eight 15-fin devices. Each lower bit has one stack that both sides share, and a bottom device on each side steers its current to tp or tn. With a stack for each side, as in the trim DAC, the operating point at code 36 failed at ss, 0.665 V and 0 C, because the unused stack's seven nodes carry no current. tp and tn still carry 22 source fins each. The mid step is now +0.350, +0.220 and +0.593 uA at tt, ss and ff (1.07, 1.05 and 1.21 mean steps), and the least step over all 128 codes is 0.96 mean steps at all three. At the four crossings the mid step is +0.195, +0.411, +0.593 and +0.220 uA and the least step 0.88, 0.97, 0.96 and 0.96 mean steps. The unit current is 0.163 uA at tt, from 0.160 uA.
