# Crossed corners of the block decks

## 1 Scope

The locked corners move process, supply, temperature and the ideal resistors
and capacitors together. The specification allows 0.665 to 0.735 V, 0 to
110 C and a spread of 20 % in resistors and capacitors, so some of its corners
are not covered by tt, ss and ff. This sheet runs the block decks of
`benches/blocks/design.toml` once at four such crossings. Every figure comes from
transistors, ngspice on the ASAP7 models before layout.

## 2 Crossings

The four crossings are listed in the following table. The locked ss corner is
0.665 V, 110 C and 1.2, the locked ff corner 0.735 V, 0 C and 0.8.

| crossing | process | supply | temperature | rscale and cscale | set by |
|---|---|---|---|---|---|
| C1 slow devices cold | ss | 0.665 V | 0 C | 1.2 | `signoff sim signoff/maulinkmargin.toml BENCH --corner ss --at temp=0` |
| C2 fast devices hot, low supply | ff | 0.665 V | 110 C | 0.8 | plain ngspice, header of C1 replaced |
| C3 fast devices, resistors and capacitors high | ff | 0.735 V | 0 C | 1.2 | plain ngspice, header of C1 replaced |
| C4 slow devices, resistors and capacitors low | ss | 0.665 V | 110 C | 0.8 | plain ngspice, header of C1 replaced |

## 3 Setting a crossing

`signoff sim` takes one parameter for each `--at` flag, and the flag may be
repeated, as in `--at temp=110 --at rscale=0.8`. A comma separates values of
one parameter, so `--at temp=0,vdd=0.665` stops with "at.temp takes numbers".
The temperature is overridden as asked.

The supply and the resistor and capacitor scales cannot be overridden for
these decks, for two reasons given in the following table.

| override | result | reason |
|---|---|---|
| `--at vdd=0.665` | SIGNOFF ERROR: slicer has no schematic: set it in [library] or its [[cell]] | tool: a supply sweep under kind models with a `[library] netlist` asks for a schematic view |
| `--at rscale=1.2 --at cscale=1.2` | SIGNOFF ERROR: the deck of bench blk_trimdac never uses {cscale}, which this row or its corners set | tool: the check reads the deck's own text, while the cells use cscale for every wire load, and only the calsw and slicer decks name both |

C2, C3 and C4 therefore run the deck that `signoff sim` wrote for C1
(`run.sp` with its `cells.spice` and `.spiceinit`) under `ngspice -b run.sp`,
with the header's model file, `.temp`, `vdd`, `rscale` and `cscale` lines
replaced and nothing else changed.

## 4 Results

Each figure below comes from transistors. C1 figures are printed by
`signoff sim benches/blocks/design.toml blk_BLOCK --corner ss --at temp=0`,
and C2 to C4 figures by `ngspice -b run.sp` on that deck with the header of
section 3. A block deck carries no rows, so the check column states what the
deck shows and, where the deck gives no bound, says so.

The DAC and slicer decks give the following figures.

| block | check | C1 | C2 | C3 | C4 | result |
|---|---|---|---|---|---|---|
| trimdac | least step over mean step, above 0 | 0.879 | 0.967 | 0.981 | 0.976 | pass |
| trimdac | step at the 8-code boundaries over mean step | 0.879 | 1.262 | 1.151 | 1.188 | pass |
| trimdac | current difference at code 63, uA | 10.88 | 17.35 | 23.88 | 10.35 | pass |
| scandac | current at code 64 less code 63, above 0, uA | -0.307 | -0.781 | -1.268 | -0.315 | fail |
| slicer | clock to q on high data, below 125 ps | 66.17 | 42.59 | 38.11 | 63.32 | pass |
| slicer | last decision low, q_final in V | 0.000 | 0.000 | 0.000 | 0.000 | pass |
| slicer | clock delay, inputs on vref and on vss, ps | 16.48, 16.48 | 10.42, 10.42 | 10.57, 10.57 | 14.44, 14.44 | pass |
| slicer | clock charge a period, inputs on vref and on vss, fC | 2.504, 2.504 | 2.236, 2.236 | 3.086, 3.086 | 1.979, 1.979 | pass |

The scan DAC's mid-code step is negative at the locked corners too, by
0.644, 0.315 and 1.268 uA at tt, ss and ff (`signoff sim
benches/blocks/design.toml blk_scandac --corner C`), so the crossings did not
cause it. Its two bias segments run at 16:1 current density, the fault that
was repaired in the trim DAC.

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
| rxclk | quadrature spacings, least and most, ps | 54.23, 73.09 | 52.65, 73.41 | 61.40, 63.98 | 48.79, 80.09 | runs, no bound |
| pi | delay at code 16, ps | 216.1 | 166.2 | 171.1 | 197.9 | runs, no bound |
| pi | duty error at code 8, ps | 14.04 | -7.349 | -9.035 | 5.398 | runs, no bound |

The quadrature spacings at C4 run from 48.75 to 80.16 ps in quad and 48.79 to 80.09 ps in rxclk against 62.5 ps,
wider than at the other crossings. Slow devices with resistors and
capacitors low move the quadrature network most, and the interpolator's INL
should be run there.

## 5 Not run

The decks of predrv, div2, txclk, mux2, ser8, drv, demux4, txdata and rxbit,
and the `slicer` bench at dvt = 0.04, were not run at these crossings. The
pi and rxclk decks were not run at C4.
