# Crossed corners of the block decks

## 1 Scope

The locked corners move process, supply, temperature and the ideal resistors
and capacitors together. The specification allows 0.665 to 0.735 V, 0 to
110 C and a spread of 20 % in resistors and capacitors, so some of its corners
are not covered by tt, ss and ff. This sheet runs each block deck once at four
such crossings, outside the sign-off run. Every figure comes from transistors,
ngspice on the ASAP7 models before layout.

## 2 Crossings

The four crossings are listed in the following table. The locked ss corner is
0.665 V, 110 C and 1.2, the locked ff corner 0.735 V, 0 C and 0.8.

| crossing | corner | process | supply | temperature | rscale and cscale |
|---|---|---|---|---|---|
| C1 slow devices cold | c1 | ss | 0.665 V | 0 C | 1.2 |
| C2 fast devices hot, low supply | c2 | ff | 0.665 V | 110 C | 0.8 |
| C3 fast devices, resistors and capacitors high | c3 | ff | 0.735 V | 0 C | 1.2 |
| C4 slow devices, resistors and capacitors low | c4 | ss | 0.665 V | 110 C | 0.8 |

## 3 Running a crossing

The configuration `benches/blocks/crossed.toml` holds the four crossings as
its own corners c1 to c4, with the cells and block decks of the design
configuration. It does not include the locked limits, so the locked corners
stay as they are, and the sign-off run leaves it out. One deck runs at one
crossing with `signoff sim benches/blocks/crossed.toml blk_div2 --corner c2`,
and `make crossed BENCH=blk_div2` runs it at all four, one at a time. The tool
writes the models, temperature, supply and scales of each crossing into the
deck's header.

Before this configuration the crossings were set by hand, for two reasons
given in the following table. Both refusals still stand on the design
configuration, as a run of blk_trimdac at ss shows.

| override | result | reason |
|---|---|---|
| `--at vdd=0.665` | SIGNOFF ERROR: slicer has no schematic: set it in [library] or its [[cell]] | tool: a supply sweep under kind models with a `[library] netlist` asks for a schematic view |
| `--at rscale=1.2 --at cscale=1.2` | SIGNOFF ERROR: the deck of bench blk_trimdac never uses {cscale}, which this row or its corners set | tool: the check reads the deck's own text, while the cells use cscale for every wire load |

## 4 Results

Each figure below comes from transistors and is printed by
`signoff sim benches/blocks/crossed.toml blk_BLOCK --corner cN`. A block deck
prints no bound of its own. Where a figure is an item of the slow-corner
voltage or timing budget of the architecture (Architecture, section 6), that
item is the bound, and the result column says so. Otherwise the result says
whether the deck ran and printed every figure.

### 4.1 Transmit blocks

The transmit decks give the following figures.

| block | figure | C1 | C2 | C3 | C4 | result |
|---|---|---|---|---|---|---|
| predrv | gate skew, worse edge, ps | 1.198 | 0.759 | 0.472 | 2.136 | runs, no bound |
| predrv | edge offset, falling less rising d, ps | 8.607 | 6.733 | 5.412 | 9.875 | runs, no bound |
| mux2 | bit errors of 74 | 0 | 0 | 0 | 0 | pass |
| mux2 | ck to q spread, ps | 2.853 | 2.265 | 2.203 | 2.610 | runs, no bound |
| div2 | state errors of 19 checks | 0 | 0 | 0 | 0 | pass |
| div2 | q and qb skew, ps | 2.268 | 2.036 | 1.219 | 3.566 | runs, no bound |
| div2 | duty error, ps | 2.246 | 1.848 | 1.051 | 3.579 | runs, no bound |
| ser8 | bit errors of 48 | 0 | 0 | 0 | 0 | pass, after the repair of section 5.2 |
| ser8 | word change after ck1, early and late, within 50 to 350 ps | 63.65, 299.5 | 94.34, 330.2 | 107.1, 342.8 | 58.51, 294.5 | pass |
| ser8 | e and o margins to the ck edges, ps | 60.70, 49.43 | 46.12, 36.20 | 39.62, 31.92 | 58.88, 49.91 | pass, above 0 |
| txclk | far-end swing, mV | 168.6 | 157.5 | 229.5 | 136.7 | runs, no bound |
| txclk | far-end duty error, ps | 2.670 | 1.781 | 3.814 | 0.805 | runs, no bound |
| drv | swing, at least 170 mV | 207.7 | 210.7 | 288.8 | 173.7 | pass |
| drv | crossing difference, at most 6 ps | 3.438 | 0.825 | 4.579 | 0.658 | pass |
| drv | output resistance high and low, ohm | 33.62, 61.93 | 25.49, 50.68 | 22.20, 42.02 | 36.86, 72.00 | runs, no bound |
| txdata | swing, at least 170 mV | 207.7 | 210.7 | 288.8 | 173.7 | pass |
| txdata | crossing difference, at most 6 ps | 2.686 | 3.995 | 3.855 | 6.973 | fail at C4 |
| txdata | rise and fall, 20 to 80 %, ps | 81.00, 63.32 | 156.5, 80.37 | 94.40, 70.34 | 122.0, 60.39 | runs, no bound |
| txdata | power of predriver and driver, mW | 1.128 | 1.560 | 1.744 | 1.289 | runs, no bound |

The ser8 word window of 50 to 350 ps after ck1 is the one that the ser8 cell
states for its inputs.

The txdata crossing difference at C4 misses the 6 ps item of the timing
budget. The same deck gives 2.877, 3.506 and 3.056 ps at tt, ss and ff
(`signoff sim benches/blocks/design.toml blk_txdata --corner C`), and the drv
deck, which drives the predriver from a source, gives 0.658 ps at C4, so the
difference comes with the mux2 in front. The mux2 output rises later than it
falls on d0 bits, a find already listed as `mux2-edge-split`. Slow devices
with the 40 ohm termination also give the least swing, 173.7 mV against the
170 mV item, where the locked ss corner gives 211.8 mV. A repair of the mux2
or the predriver moves the lane at every corner, so it is not taken here, and
section 6 lists the case.

The txclk far-end swing of 136.7 mV at C4 is the least of all corners, against
173.3 mV at ss on the same deck. The clkrx deck drives the clock receiver
from a fixed source, which gives 213 mV at the pad at C4, so the clock
receiver has not been run at the clock lane's own swing there.

### 4.2 Receive blocks

The receive decks give the following figures.

| block | figure | C1 | C2 | C3 | C4 | result |
|---|---|---|---|---|---|---|
| demux4 | bit errors, 4 chains of 32 from two start states | 0 | 0 | 0 | 0 | pass, after the repair of section 5.2 |
| demux4 | data change after the buffered clock, early and late, at most 15 and at least 80 ps | 8.683, 87.66 | 10.59, 89.56 | 11.58, 90.56 | 8.431, 87.41 | pass |
| demux4 | ck to c2 delay, data and scan chains, ps | 36.70, 33.01 | 29.51, 26.28 | 25.35, 22.47 | 39.18, 34.58 | runs, no bound |
| rxbit | chains whose start differs by more than a quarter c2 period | 0 | 0 | 0 | 0 | pass |
| rxbit | wd, ws and kx spread between the two power-up states, ps | 0.456, 7.604, 7.622 | 0.079, 0.079, 0.183 | 0.128, 0.041, 0.053 | 0.157, 0.126, 0.167 | pass, below 125 ps |

The demux4 data changes are the deck's own stimulus, which states them at
most 15 ps or at least 80 ps after the buffered clock edge at every corner.
The rxbit deck ran with the repaired scan DAC of section 5.1.

### 4.3 DAC and slicer decks

The DAC and slicer decks give the following figures. The scan DAC rows
come from the repaired DAC and its deck of section 5.1, which sweeps every
code.

| block | figure | C1 | C2 | C3 | C4 | result |
|---|---|---|---|---|---|---|
| trimdac | least step over mean step, above 0 | 0.879 | 0.967 | 0.981 | 0.976 | pass |
| trimdac | step at the 8-code boundaries over mean step | 0.879 | 1.262 | 1.151 | 1.188 | pass |
| trimdac | current difference at code 63, uA | 10.88 | 17.35 | 23.88 | 10.35 | pass |
| scandac | current at code 64 less code 63, above 0, uA | 0.195 | 0.411 | 0.593 | 0.220 | pass, after the repair of section 5.1 |
| scandac | least step over mean step, above 0 | 0.875 | 0.971 | 0.963 | 0.962 | pass |
| scandac | step at the 8-code boundaries over mean step, least and most | 0.875, 0.881 | 1.147, 1.162 | 1.207, 1.220 | 1.049, 1.050 | pass |
| scandac | current difference at code 127, uA | 14.05 | 22.48 | 31.19 | 13.32 | runs, no bound |
| slicer | clock to q on high data, below 125 ps | 66.17 | 42.59 | 38.11 | 63.32 | pass |
| slicer | last decision low, q_final in V | 0.000 | 0.000 | 0.000 | 0.000 | pass |
| slicer | clock delay, inputs on vref and on vss, ps | 16.48, 16.48 | 10.42, 10.42 | 10.57, 10.57 | 14.44, 14.44 | pass |
| slicer | clock charge a period, inputs on vref and on vss, fC | 2.504, 2.504 | 2.236, 2.236 | 3.086, 3.086 | 1.979, 1.979 | pass |

The scan DAC's process and temperature set its figures, so C3 repeats ff
and C4 repeats ss, the capacitor scale having no part in an operating point.

### 4.4 Switch, clock and latch decks

The switch, clock and latch decks give the following figures. Their decks
print no bound, so the result says whether every figure was printed.

| block | figure | C1 | C2 | C3 | C4 | result |
|---|---|---|---|---|---|---|
| calsw | on resistance, ohm | 4732 | 3148 | 2118 | 4972 | runs, no bound |
| calsw | kickback on inp, mV | 20.08 | 32.68 | 32.70 | 24.20 | runs, no bound |
| calsw | short error, mV | 11.21 | 17.92 | 17.71 | 13.79 | runs, no bound |
| clkbuf | rising delay, ps | 17.91 | 13.02 | 12.34 | 17.10 | runs, no bound |
| clkbuf | duty error, ps | 0.289 | 0.449 | 0.337 | 0.610 | runs, no bound |
| latch | clock to q rising, ps | 23.15 | 16.46 | 14.71 | 23.01 | runs, no bound |
| latch | setup rising, ps | 25.91 | 20.72 | 19.36 | 26.65 | runs, no bound |
| clkrx | gain | 0.866 | 1.234 | 1.646 | 0.727 | runs, no bound |
| clkrx | third harmonic at ck, dB | -12.99 | -12.47 | -13.83 | -14.03 | runs, no bound |
| quad | quadrature spacings, least and most, ps | 54.20, 73.11 | 52.65, 73.46 | 61.32, 63.98 | 48.75, 80.16 | runs, no bound |
| rxclk | quadrature spacings, least and most, ps | 57.82, 69.37 | 58.88, 65.99 | 61.48, 63.57 | 54.12, 70.36 | runs, no bound |
| pi | step from code 0 to code 16, ps | 62.58 | 62.38 | 62.40 | 62.31 | runs, no bound |
| pi | settled duty error, worst of codes 0, 4, 8, 12 and 16, ps | 2.42 | -0.58 | -0.26 | 1.62 | runs, no bound |

The quad row comes from the circuit before the phase average in quad. The
quad deck was run again at C1 to C4 with the phase average, which gave the
least and most spacings given in the following table. Slow devices with
resistors and capacitors low (C4) move the quadrature network most.

| block | figure | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|
| quad, phase averaged | quadrature spacings, least and most, ps | 57.8, 69.1 | 58.9, 66.0 | 61.5, 63.6 | 54.1, 70.4 |

The rxclk and pi rows come from the circuits with the phase average, the
four-quadrant stand-in loads and the interpolator's duty loop, on the decks
of a1d6910. Both decks were changed for these runs. The rxclk deck lost its
operating point at tt, ff, C2 and C3, because the limiter chains idle at
their trip point. It now starts from zero with `uic` and reads the phases
after 4.25 ns (section 5.3). The pi deck read each code at 0.75 ns, before
the duty loop settles, and printed duty errors near -40 ps. It now reads
them at 4.75 ns. On the same decks the rxclk spacings at tt, ss and ff run
from 60.12 to 64.75, 57.78 to 70.12 and 58.51 to 66.57 ps, the pi step from
code 0 to code 16 is 62.28, 62.60 and 62.35 ps, and the worst settled duty
error is 0.58, 1.57 and -0.79 ps.

The interpolator's INL over all 64 codes needs the whole clock lane, so the
sign-off run's `pi` command bench was run at the crossings too, with
`signoff sim benches/blocks/crossed.toml pi --corner c4` on a1d6910. Its
figures are given in the following table, beside its limits. The duty error
is read on codes held two periods, as in the sign-off run (review L9).

| figure | limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|
| codes a period | at least 64 | 64 | 64 | 64 | 64 |
| non-monotonic steps | 0 | 0 | 0 | 0 | 0 |
| smallest step, ps | none set | 2.49 | 2.15 | 2.12 | 2.62 |
| INL, ps | at most 10 | 6.00 | 6.24 | 4.20 | 7.40 |
| duty error on two-period holds, ps | none set | 5.1 | 4.34 | 5.63 | 4.1 |
| quadrature spacing error, ps | none set | 5.64 | 5.86 | 1.86 | 7.39 |
| receive clock path, pad to ck, ps | none set | 493.8 | 287.3 | 333.5 | 404.3 |

### 4.5 Model bench at C4

Review M13 asks for the `model` bench once at C4. The crossed configuration
carries the sign-off configuration's `model` bench with the same command and
cells, and `signoff sim benches/blocks/crossed.toml model --corner c4` runs
it there. Its figures on d282df2 are given in the following table beside
those of `signoff sim signoff/maulinkmargin.toml model --corner tt` on the
same commit. The limits are those of the locked rows, which bind the locked
corners only. The interpolator and slicer figures come from transistors, the
eye and margin from the model, and the deskew error from the model and the
RTL.

| figure | limit | tt | C4 |
|---|---|---|---|
| deskew error, worst of all parts below | at most 12 ps | 8.073 ps | 8.255 ps |
| deskew error, 16 grid skews trained by the RTL | none set | 5.311 ps | 7.038 ps |
| deskew error, the model's own training at 129 grid skews | none set | 8.073 ps | 8.255 ps |
| deskew error, the model's own training at 128 skews off the grid | none set | 7.212 ps | 7.838 ps |
| timing margin at 1e-12 (stretch, estimate) | at least 0.35 UI | 0.6538 UI | 0.6299 UI |
| margin about the trained instant, less the clock lane's crosstalk | none set | 0.2124 UI | 0.1909 UI |
| clock lane crosstalk, peak move of the clock's edges | none set | 8.561 ps | 9.071 ps |
| model eye height, worse phase | none set | 127 mV | 97.91 mV |
| model eye width, worse phase | none set | 0.8084 UI | 0.779 UI |
| interpolator codes a period | at least 64 | 64 | 64 |
| interpolator non-monotonic steps | 0 | 0 | 0 |
| interpolator INL | at most 10 ps | 2.431 ps | 6.127 ps |
| quadrature spacing error | none set | 1.076 ps | 6.945 ps |
| receive clock path, pad to ck at code 0 | none set | 359.67 ps | 408.37 ps |
| Vref and settled swing | none set | 120.4, 240.9 mV | 90.51, 181 mV |
| trim codes, even, odd and scan | none set | 18, 46, 32 | 19, 44, 32 |
| data and scan interpolator codes | none set | 13, 13 | 63, 63 |

Every locked limit that the bench's figures meet at tt is met at C4 too.
The INL and the spacing error repeat those of the `pi` bench at C4 on
48ce3f1 (section 4.6), whose interpolator d282df2 carries.

Before d282df2 the bench stopped at C4 in its block runs, before the model
and the RTL's training. The runs are given in the following table.

| run | commit | result |
|---|---|---|
| model bench at C4 | ebf972b | stopped, exit 1: decisions after a low decision flip both ways between -1.4 and -1.2 (mV) |
| model bench at C4 | 48ce3f1 | the same message |
| model bench at C4 | 9316629, with the slicer decks' nodesets and the interpolator of 48ce3f1 | the same message |
| model bench at C4 | d282df2, each read level after a 50 mV preset | passed, figures above |

The message came from the offset search of the dvt 0 slicer, which stands
for the scan slicer. A level read right after a near decision read its
threshold 0.20 to 0.25 mV higher than after a firm one, because the trim
DAC's stacks carry charge from the time that tp and tn spent high. Since
d282df2 each read level of the threshold searches follows a preset cycle
50 mV outside its bracket, as a lane bit follows a data bit, and the
crossing tolerance of 0.1 mV is unchanged (failure note on the offset search
at C4). At tt the same bench then printed the trim codes, eye, deskew and
margin of the main tree, and only the RTL's deskew error of its 16 bits
moved, from 5.396 to 5.311 ps, with the dvt 0 slicer's offset from -0.500 to
-0.600 mV.

### 4.6 Interpolator at C4 with the blend change

The best attempt on the interpolator's INL at ff, 48ce3f1, puts gate
capacitors on the interpolator's lines and makes the fourth large blend unit
a small one. It was first not taken, since rows at tt were worse, and was
taken in dccbec1 on the tree that places the odd slicer on ckb's settled rise
(failure note on the blend bent into an S at ff, section 6). The `pi` command bench at C4 on the tree
and on that attempt gives the following figures
(`signoff sim benches/blocks/crossed.toml pi --corner c4`, transistors).

| figure | limit | C4, ebf972b | C4, 48ce3f1 |
|---|---|---|---|
| codes a period | at least 64 | 64 | 64 |
| non-monotonic steps | 0 | 0 | 0 |
| smallest step, ps | none set | 2.66 | 2.62 |
| largest step, ps | none set | 5.87 | 5.36 |
| INL, ps | at most 10 | 6.56 | 6.13 |
| duty error on two-period holds, ps | none set | 2.95 | 2.92 |
| quadrature spacing error, ps | none set | 6.94 | 6.94 |
| receive clock path, pad to ck, ps | none set | 404.2 | 408.4 |

The INL at C4 falls by 0.43 ps and the smallest step by 0.04 ps. The
spacing error of 6.94 ps, the quadrature's part, sets most of the INL there,
as at ss. The figures before the change differ from those of section 4.4,
which come from a1d6910, an earlier interpolator and duty loop.

## 5 Repairs at the crossings

### 5.1 Scan DAC mid-code step

Before the repair, the scan DAC's current stepped down from code 63 to code
64 at every corner, because its two bias segments ran at 16:1 current
density, the fault repaired earlier in the trim DAC. The DAC now has the trim
DAC's segments. Bits 6 to 3 run on the upper diode at 8 units a fin, and bits
2 to 0 on stacks of eight at one unit a fin, one stack a bit that a bottom
device on each side steers to tp or tn. A stack for each side, as in the
trim DAC, lost the operating point at code 36 at C1. The failure note "Scan
DAC stepped down at mid code" gives the sizes. The `blk_scandac` deck now
sweeps all 128 codes, each at its own operating point.

The step from code 63 to code 64 and the least step over all codes are given
in the following table. The earlier figures at tt, ss and ff come from the
earlier DAC on the sweeping deck, and those at C1 to C4 from the earlier DAC
on the earlier deck of four DACs, set by hand as in section 3. The repaired
figures at tt, ss and ff are printed by
`signoff sim benches/blocks/design.toml blk_scandac --corner C`, those at C1
to C4 by the crossed configuration.

| corner | step 63 to 64 before, uA | step 63 to 64 after, uA | after, over mean step | least step after, over mean step | unit current after, uA |
|---|---|---|---|---|---|
| tt | -0.644 | +0.350 | 1.071 | 0.961 | 0.163 |
| ss | -0.315 | +0.220 | 1.050 | 0.962 | 0.105 |
| ff | -1.269 | +0.593 | 1.208 | 0.963 | 0.246 |
| C1 | -0.307 | +0.195 | 0.880 | 0.875 | 0.111 |
| C2 | -0.781 | +0.411 | 1.162 | 0.971 | 0.177 |
| C3 | -1.268 | +0.593 | 1.208 | 0.963 | 0.246 |
| C4 | -0.315 | +0.220 | 1.050 | 0.962 | 0.105 |

The unit current at tt was 0.160 uA before, so the scan span moves by about
2 %. The `blk_slicer` deck still runs at tt with a clock to q of 48.01 ps and
its last decision low, but it carries the trim DACs only. The `slicer`
command bench carries the scan DAC. With the repaired DAC,
`signoff sim signoff/maulinkmargin.toml slicer --corner tt --at dvt=0.04`
prints scan thresholds of -175.7 and +124.6 mV at codes 0 and 127, so a span
of 124.7 mV on the smaller side against at least 100 mV, 2.365 mV a code, and
an offset after trim of 0.81 mV. It was run at tt alone.

### 5.2 Serialiser and demux operating point

At C1 the ser8 and demux4 decks stopped before their transient. Dynamic gmin
stepping, true gmin stepping and source stepping all failed, and ngspice
ended with "Transient op failed, timestep too small", in the ser8 deck with
every node voltage at nan. From the same start the ser8 deck ran with zero
errors at C2 to C4 and the demux4 deck at C2 and C3. A run of the ser8
deck with the clocks, the reset latches and the 1 GHz input latches alone
found its operating point at C1, and adding the four 1 GHz muxes lost it, so
the fault lies in the operating point of the latch and mux loops at slow
devices and 0 C, not in their function. Both decks now start from zero with
`uic`, as a supply ramp would, and settle while rst is high, as the rxbit deck
already did. The failure note "Serialiser and demux decks lost their
operating point cold" has the details. With `uic` both decks give zero errors
at tt, ss and ff and at every crossing. The ser8 figures at C2 and C3 agree
with those of the earlier start within 0.01 ps, and the demux4 figures at C2
and C3 within 0.41 ps, the largest change being the scan chain's ck to c2
delay.

### 5.3 Receive clock deck at its start

The rxclk deck stopped before its transient at tt, ff, C2 and C3 with
"Transient op failed, timestep too small". Each limiter chain of the
quadrature idles at its trip point, where Newton finds no operating point,
and the pi bench's clock lane holds the first stage of each chain low with
`.ic`. The same `.ic` line in the block deck was rewritten by signoff sim to a
node that does not exist and ignored (`tool-ic-rename` in signoff/pending).
The deck now starts from zero with `uic`, as the ser8 and demux4 decks do, and
reads the phases after 4.25 ns. It runs at tt, ss, ff and every crossing. The
block itself was not changed, so no row of the crossed configuration holds
this case.

### 5.4 Rows of the crossed configuration

Each mended case is kept as a row of `benches/blocks/crossed.toml`, so that
`signoff run benches/blocks/crossed.toml` holds it at all four crossings. The
rows are given in the following table. They are short block decks, and the
lane carries no row there.

| row | figure | bound | case |
|---|---|---|---|
| scandac_mid_step | blk_scandac.mid_step_ua | at least 0 uA | scan DAC step from code 63 to 64 |
| scandac_monotonic | blk_scandac.smallest_step_lsb | at least 0 | least scan DAC step over all codes |
| ser8_errors | blk_ser8.errors | at most 0 bits | ser8 deck at C1 |
| demux4_errors | blk_demux4.errors | at most 0 bits | demux4 deck at C1 |

## 6 Open and not run

All 19 block decks ran at C1 to C4 under the crossed configuration. Nine
of the ten decks that had run before with hand-set headers (trimdac, slicer,
calsw, clkbuf, latch, clkrx, quad, rxclk and pi) were run again there
unchanged, and every figure of the earlier tables agrees in all the digits
given, so the configuration sets the same crossings. The tenth, the scan DAC,
ran with its repair.

The cases left open at the crossings are listed in the following table.

| case | figure | state |
|---|---|---|
| txdata crossing difference at C4 | 6.973 ps against the 6 ps budget item | open, a repair in mux2 or predrv moves the lane at every corner |
| driver swing at C4 | 173.7 mV against the 170 mV budget item | met by 3.7 mV; the lane at ss with 40 ohm is not run |
| clock lane far-end swing at C4 | 136.7 mV, where the clkrx deck gives its receiver 213 mV | run: the pi bench at C4 drives the clock lane from its transmitter and gives an INL of 7.40 ps on a1d6910 and 6.56 ps on ebf972b with no non-monotonic step |
| quadrature spacing at C4 | 54.1 to 70.4 ps in quad, 54.12 to 70.36 ps in rxclk | run: the interpolator's INL at C4 is 6.56 ps on ebf972b against 10 ps, with a spacing error of 6.94 ps |
| model bench at C4 | deskew 8.255 ps, margin 0.6299 UI, model eye 97.91 mV and 0.779 UI on d282df2 | run, section 4.5 |

The rxclk and pi decks and the `pi` command bench were run at the crossings
after the clock changes (section 4.4), and the `pi` bench again at C4 on
ebf972b and on an attempt at the blend (section 4.6). The `model` bench ran at C4 on
d282df2 and printed every figure (section 4.5). The other command benches
(`slicer` at both signs of the offset, `slicer_mc` and `lane`) were not run
at the crossings. With the repaired scan DAC the `slicer` bench ran at tt
only.
