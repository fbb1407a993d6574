# maulinkmargin

maulinkmargin is the data slice of a die-to-die link between accelerator
chiplets on an organic package. It carries 16 single-ended, ground-referenced,
low-swing NRZ bits at 8 Gb/s with a forwarded 4 GHz half-rate clock on a 17th
lane built from the same mux, driver, pad and trace. It is a pre-layout design
on the ASAP7 predictive FinFET models at 0.7 V.

Every bit carries its own eye monitor. A scan slicer behind its own
interpolator, threshold DAC and demux measures the bit's eye in time and
voltage while the data slicers run, the data phase is placed at the midpoint
of the measured edges, and the same hardware maps the eye during traffic.
The lane carries the scan path on transistors beside the data path, and the
logic in `rtl/` trains it on the model of each corner.

## 1 Block diagram

```
 8 x 1 Gb/s -> ser8 -> mux2 @4G -> predrv -> drv -> pad == 6 mm trace, 2 PRBS neighbours == pad -> term
                ^ div2 tree <- 4 GHz TX clock                                                   |
                |                                                                  calsw -> slicer even -> demux4 -+
 1010 -> mux2 -> predrv -> drv -> pad == 6 mm trace, 2 PRBS neighbours == pad -> term  calsw -> slicer odd  -> demux4 -+-> 8 x 1 Gb/s
                                                                          |        calsw -> slicer scan -> demux4 -+-> 4 x 1 Gb/s
              clkrx (linear) -> 2-pole low-pass -> RC-CR -> limiters -> phase average -> limiters (i, q, ib, qb) -> clkbuf tree
                                                  pi data (ck, ckb, duty loop) <- tree,   pi scan (ck, ckb, duty loop) <- tree
 trim DACs (3), scan DAC, pi codes <- logic: rxfifo, ofscal, deskew, align, PRBS7/31, margin scan, seq, txsched, regs, txfifo
```

The logic is described in `doc/logic.md`, its ports, registers and
sequencer.

## 2 Results

The figures of the slice are given in the following table. Each names its
bench and says whether it comes from transistors (ASAP7 BSIM-CMG devices in
ngspice, pre-layout, with wire loads and junction areas), from the model or
from the RTL. They come from one run of `.ci/run` on a clean clone of commit
e64d5e0 beside a copy of the shared folder, with an empty HOME and CI's stock
ngspice 45 build (`FARM_NGSPICE=0`), which runs
`signoff run signoff/maulinkmargin.toml`. The run took 32 minutes on 8 cores
and 157 CPU minutes, and its last line was SIGNOFF OPEN. Every bench made
each of its runs itself, and the interpolator curve ran behind the real clock
receiver, quadrature and tree. Its one open check was `spec`, where 20 of 28
items passed. Width agreement at ss, 20.49 % against at most 20 %, and the seven
flow rows failed, each with its row in `signoff/pending`, and every other row
was met. All three faults were caught, and 587 unit tests passed. The scan
DAC's span is not part of the sign-off run, and its row gives the figures of
the clean-clone run of 8bb91d0, whose scan DAC and slicer circuits are those
of this tree and whose searches were bisections. Eye height and width are
read at each data slicer's sampling instant, its clock's mid-rail rise plus
the sampling delay that the lane bench measures in its own run of the
slicer's sampling deck. A dash means that the row is not bound at that corner.

| figure | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 136 | 136 | 136 | `lane`, transistors |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | `lane`, transistors |
| scan slicer disagreements with the even slicer | none set | 0 of 76 | 0 of 72 | 0 of 72 | `lane`, transistors |
| eye height at the data phase, worse slicer | at least 60 mV at ss | 125.1 mV | 120.1 mV | 99.4 mV | `lane`, transistors |
| eye width at Vref, worse slicer | at least 0.65 UI at ss | 0.822 UI | 0.685 UI | 0.740 UI | `lane`, transistors |
| energy, bit and a sixteenth of the clock lane | at most 1.0 pJ/bit at tt | 0.340 pJ/bit | 0.268 pJ/bit | 0.448 pJ/bit | `lane`, transistors |
| model eye height on the lane's bits, worse phase | none set | 133.3 mV | 138.5 mV | 117.8 mV | `lane`, model |
| model eye width on the lane's bits, worse phase | none set | 0.835 UI | 0.825 UI | 0.815 UI | `lane`, model |
| height agreement, phase with phase, worse | at most 20 % | 8.48 % | 15.28 % | 18.45 % | `lane`, model and transistors |
| width agreement, phase with phase, worse | at most 20 % | 1.52 % | 20.49 % (missed) | 10.04 % | `lane`, model and transistors |
| deskew error, worst of all parts below | at most 12 ps | 8.07 ps | 6.91 ps | 9.73 ps | `model`, model and RTL |
| deskew error, 16 grid skews trained by the RTL | none set | 5.31 ps | 4.09 ps | 9.43 ps | `model`, model and RTL |
| deskew error, the model's own training at 129 grid skews | none set | 8.07 ps | 6.17 ps | 9.72 ps | `model`, model |
| deskew error, the model's own training at 128 skews off the grid | none set | 7.21 ps | 6.91 ps | 9.73 ps | `model`, model |
| timing margin at 1e-12 (stretch, estimate) | at least 0.35 UI | 0.654 UI | 0.655 UI | 0.624 UI | `model`, model |
| clock lane crosstalk, peak move of the clock's edges | none set | 8.56 ps | 9.33 ps | 9.19 ps | `model`, model |
| margin about the trained instant, less that crosstalk | none set | 0.212 UI | 0.205 UI | 0.179 UI | `model`, model |
| interpolator codes a period | at least 64 | 64 | 64 | 64 | `model`, transistors |
| interpolator non-monotonic steps | 0 | 0 | 0 | 0 | `model`, transistors |
| interpolator smallest and largest step | none set | 2.78, 5.21 ps | 2.66, 5.66 ps | 1.94, 5.90 ps | `model`, transistors |
| interpolator INL | at most 10 ps | 2.43 ps | 5.26 ps | 4.53 ps | `model`, transistors |
| interpolator ck duty error, codes held two periods | none set | 1.99 ps | 4.11 ps | 8.58 ps | `model`, transistors |
| quadrature spacing error | none set | 1.08 ps | 6.36 ps | 0.95 ps | `model`, transistors |
| receive clock path, pad to ck at code 0 | none set | 359.7 ps | 491.7 ps | 254.3 ps | `model`, transistors |
| slicer offset after trim, dvt +40 mV | at most 6 mV | 0.925 mV | 0.775 mV | 1.375 mV | `slicer`, transistors |
| slicer offset after trim, dvt -40 mV | at most 6 mV | 2.525 mV | 0.675 mV | 0.875 mV | `slicer`, transistors |
| scan DAC span, smaller side | at least 100 mV | 125.6 mV | 144.4 mV | 137.3 mV | `slicer` in the run of 8bb91d0, now `make scan-span`, transistors |
| slicer offset after trim, 10 mismatch seeds | at most 6 mV | 3.025 mV | - | - | `slicer_mc`, transistors |
| channel loss at 4 GHz | 3.8 to 4.2 dB | 4.00 dB | 4.00 dB | 4.00 dB | `channel`, trace model |
| far-end coupling at 4 GHz, each neighbour | -26 to -24 dB | -25.01 dB | -25.01 dB | -25.01 dB | `channel`, trace model |
| logic bench cases failed or missing | 0 | 0 | - | - | `logic`, RTL in Icarus around the model |
| logic bench cases passed | at least 9 | 22 of 22 | - | - | `logic`, RTL in Icarus around the model |
| output bits unknown after reset | 0 | 0 | - | - | `logic`, RTL in Icarus |

The logic's size before and after the shared engines is given in the
following table, on the asap7 SS RVT cells through the stock flow's synthesis
steps at CORNER = WC (`make cells`, which the `logic` bench also prints). The
logic bench of the run of e64d5e0 printed the second row's figures again.

| logic | cells | flip-flops | area |
|---|---|---|---|
| every engine in every bit, 9ef1757 | 78,137 | 10,495 | 10,317 um2 |
| shared offset calibration, alignment search and PRBS checker, lock-step deskew, smaller scan engine, two-end schedule, 7d15b4f | 43,379 | 6,382 | 5,830 um2 |

Architecture section 4 holds the logic to about 15,000 cells, which it
misses by 2.9 times (`logic-size` in `signoff/pending`, failure note on the
logic's size).

The codes that the logic found on the model of each corner and that the
transistor lane ran on are given in the following table. The even data slicer
carries the +40 mV threshold offset and the odd one the -40 mV offset.

| code | tt | ss | ff |
|---|---|---|---|
| even trim | 18 | 19 | 18 |
| odd trim | 46 | 45 | 45 |
| scan trim | 32 | 32 | 32 |
| data and scan interpolator | 14 | 10 | 11 |
| Vref | 120.4 mV | 109.4 mV | 130.2 mV |
| settled swing | 240.9 mV | 218.8 mV | 260.3 mV |

A short transistor run proves no low error rate: the lane compares 136 bits,
and ngspice's devices are silent in transient. The timing margin is an
estimate from the model, with 1.5 ps rms random jitter and 2 mV rms noise at
1e-12. The clock lane's crosstalk is the largest move of a 1010 clock's
crossings by two PRBS7 neighbours, over every alignment of the neighbours and
after the clock receiver's two-pole low-pass, on the corner's step responses.
It comes off the margin about the trained instant on each side and stays out
of the bathtub opening. The model adds only each neighbour's transitions to
the victim, with the neighbour's line started at its rising response's first
value whatever its first bit (4584439). The crosstalk is read through the
same sum, and it reads 8.56 to 9.33 ps here against 10.49 to 11.84 ps in the
clean-clone run of 91da359.

The `model` bench trains 16 bits whose skews lie on the quarter-code grid
from -0.5 to +0.5 UI with the RTL under cocotb, and prints beside it the
model's own training, which follows the same rules, at all 129 quarter-code
skews and at 128 skews drawn with a fixed seed between the grid's points. Its
deskew figure is the worst of the three, and it meets its 12 ps at every
corner. In the clean-clone run of 91da359 one of the RTL's 16 bits at ff was
centred 38.61 ps off, because one noise error next to a lock at the eye's
edge had ended its edge search. Since 987157b the RTL and the model take a
failing code whose next code out counts no error as inside the eye and go on
with the search (failure note on one bit of the RTL's deskew at ff).

The `model` and `lane` benches each make their own block runs, and no run
passes between benches. Each measures the interpolator curve behind the real
clock receiver, quadrature and tree, fed at the clock pad through 50 ohm by
the corner's far-end clock built from its own step responses, with rxbit's
slicer, divider and five latch loads on every measured interpolator, in two
runs of two interpolators at a 1 ps step (failure note on the real-tree
curve). The runner refuses any deck that holds a B, E, F, G, H or A element
or a code model. Since dccbec1 each of the interpolator's two lines is slowed
by 215 fins of gate capacitance, nmos and pmos, in place of an ideal 20 fF,
and blend units 0 to 2 are its only 4-fin units. The gate capacitance follows
the devices' corner, so the lines ramp at ff much as at tt. The INL reads
2.43, 5.26 and 4.53 ps at tt, ss and ff against 3.28, 5.57 and 6.75 ps in the
clean-clone run of 91da359. At ff it stays 0.53 ps above the 4 ps that review
M6 asks for, and at ss the quadrature spacing error of 6.36 ps sets most of
it (failure note on the interpolator blend bent into an S at ff, section 6).

The duty figure is read with each code held two periods, while the
interpolator's duty loop settles over several. With each code held eight
periods (`make duty-held` on dcedcbc, transistors, the circuit before
dccbec1) the settled duty error was 0.70, 2.10 and -1.80 ps at tt, ss and ff.
The model places the odd slicer on ckb's rise read in each curve run with the
first code held and the duty loop settled, since the lane holds its code
(52dac9f). In this run that rise came -1.68, -0.94 and -2.40 ps from half a
period after ck's rise at tt, ss and ff. The height agreement, read phase
with phase, meets its 20 % at every corner (failure note on the odd eye's
height below the model's once phases are paired).

The odd eye at ss is the narrower, and the width agreement at ss is missed.
On the lane bench of b0d9dee at ss, whose circuit precedes dccbec1, the odd
eye would be 0.847 UI wide with jitter-free instants. ck's rise, spread 4.65
ps rms by the clock lane's crosstalk, reaches the odd slicer half a period
later and cost 0.085 UI, and the spacing from ck's rise to ckb's rise, spread
6.23 ps rms by the falling edge's trim stage, cost 0.094 UI. The model
carries neither. A duty loop of 60 fF split between the rails halved ckb's
spread on the lane at ff, but on the lane at ss it narrowed the odd eye to
0.645 UI, below the eye width's limit, and it is not taken (failure note on
the duty loop's bandwidth, section 8). The receive clock path's drift from 0
to 110 °C is given in the clock path datasheet for the circuit before
dccbec1. With the gate-capacitor lines it drifts by 14.5 ps at tt against
13.4 ps before (failure note on the interpolator blend bent into an S at ff,
section 4, on 48ce3f1).

The lane's eyes at tt and ss are shown in `doc/plots/lane_eye_tt.png` and
`doc/plots/lane_eye_ss.png` (written by `make eye` from the lane bench's run
folders of the clean-clone run of ab0d434, whose lane at ss ran on data code 9
and read an eye 114.8 mV high), the deskew search of one bit on the tt model case in
`doc/plots/training_trace_tt.png` (`make plots` on the committed case, written
from the model bench of 78e47e5), and the channel's loss and coupling in
`doc/plots/channel_loss.png` (`channel/plot.py`).

The CPU minutes of each bench in that run are given in the following table,
as each bench printed them on CI's stock ngspice build, with every ngspice
and Icarus run that it starts. The model and lane benches print their ngspice
runs by kind, which are the curve, the slicer searches (offsets, trim DAC and
both sampling instants), the step responses and Vref, the RTL training with
the model, and the lane transient. The last three rows are the faults'
reruns at tt.

| bench | tt | ss | ff |
|---|---|---|---|
| lane, whole | 23.30 | 21.12 | 23.79 |
| lane, of which curve | 9.46 | 8.75 | 9.21 |
| lane, of which transient | 10.39 | 8.89 | 10.90 |
| lane, of which slicer searches | 2.14 | 2.03 | 2.07 |
| lane, of which step responses and Vref | 0.69 | 0.76 | 0.75 |
| lane, of which RTL training and model | 0.52 | 0.60 | 0.47 |
| model, whole | 12.57 | 12.21 | 13.72 |
| model, of which curve | 9.19 | 8.86 | 9.83 |
| model, of which slicer searches | 2.07 | 2.07 | 2.29 |
| model, of which step responses and Vref | 0.71 | 0.68 | 0.71 |
| model, of which RTL training and model | 0.53 | 0.59 | 0.61 |
| slicer, both signs | 0.72 | 0.67 | 0.77 |
| slicer_mc | 3.67 | - | - |
| channel | 0.01 | 0.01 | 0.00 |
| logic | 13.50 | - | - |
| fault rerun, slicer_mc with the trim DAC's upper mirror at one fin | 4.19 | - | - |
| fault rerun, logic with deskew's centre taken without the code wrap | 11.20 | - | - |
| fault rerun, model with the quadrature's averaging resistor at 80 kohm | 12.95 | - | - |

The whole run took 157 CPU minutes, within the 160 of architecture section 6
that leave 20 for the flow and its fault. The benches took 126.1 of them and
the faults' reruns 28.3. The mismatch bench's rerun read 11.2 mV, the logic
bench's failed 13 cases, and the model bench's rerun read a deskew error of
28.45 ps at tt. The rest, about 3 CPU minutes, went to the 587 unit tests,
which ran 108 s of wall time, the package install and signoff itself.

The logic bench took 13.5 CPU minutes and its fault's rerun 11.2, against
2.45 and 2.65 in the run of 93a7469, because the crosswise bench trains two
ends in its own two processes and the bench runs the synthesis that counts
the cells. The model bench took 12.2 to 13.7 CPU minutes a corner against its
share of 10, which it missed at every corner, and the lane transient 8.9 to
10.9 against its share of 12 (`run-cost` in `signoff/pending`). The curve is
8.9 to 9.8 CPU minutes of each model bench, 72 to 73 % of it. It cost 8.8 to
9.8 CPU minutes a corner in this run against 6.4 to 7.3 in the run of
93a7469 with the same decks, so the cost of each process moved with the
machine's state again. The lane transient paid 18 to 21 ms a Newton
iteration, against about 15 ms in the run of 93a7469.

Since the run of ab0d434 each pair of identical line halves in rxclk's
stand-in load is one line half with m=2 (82f0076, the curve 9 % cheaper side
by side on CI's stock build, failure note on the lane transient's cost,
section 12). Each level of the threshold searches is read after a 50 mV
preset, which took the trim DAC and offset searches at tt from 0.79 to 1.24
CPU minutes side by side (d282df2, failure note on the offset search at C4),
and the slicer block runs retry a stalled deck with a fourth solver option
set (93a7469, failure note on slicer block runs stalled on a time step).
Clean-clone runs of ab0d434, 9316629, 8749f11 and 93a7469 took 179, 157, 111
and 113 CPU minutes with the same verdict and failing rows, so the machine's
state moves a run's CPU time by more than any of these changes. The
clean-clone run of 97628bc, whose circuits, benches and logic are those of
647df0e, printed the same verdict and failing rows, with width agreement at
ss again 20.49 %, but took 53 minutes and 284 CPU minutes, over the 180 of
architecture section 6, with nothing else running. Each bench and rerun but
the slicer and channel benches took 1.5 to 2.1 times its figure in the table
above, the model bench 22.0 to 25.8 CPU minutes a corner, the lane transient
13.7 to 17.4 and the logic bench 28.8. The lane transient paid 28 to 29 ms a
Newton iteration.

Nodesets on the slicer, step and Vref runs, a lane start-up of 4 reset
cycles and only the written vectors saved are taken. The curve's levers, a
2 ps step, averaged crossings, one or four interpolators a run and a shorter
start, were measured at tt, ss and ff, and none is taken (failure notes on
the slicer searches, the step responses' cost, the lane transient's cost and
the real-tree curve, section 4).

The following is not met. Width agreement at ss misses its 20 % at 20.49 %,
and the seven flow rows have no flow to measure them. The interpolator's INL
at ff, 4.53 ps, is 0.53 ps above the 4 ps that review M6 asks for, and its
2.5 ps design target is met at tt alone. The model bench exceeds its CPU
share of 10 at every corner with 12.6, 12.2 and 13.7 at tt, ss and ff. The
whole run met the 160 CPU minutes that leave room for the flow here with 3 to
spare, but the run of ab0d434 took 179 and that of 97628bc 284.

The model bench at the crossed corner C4 stopped in the scan slicer's offset
search up to d4e26d7, where a level read right after a near decision read its
threshold 0.2 mV higher than after a firm one. Since d282df2 each level of
the threshold searches is read after a 50 mV preset, as a lane bit follows a
data bit, and the bench at C4 printed a deskew error of 8.255 ps and a timing
margin of 0.6299 UI on d282df2 (crossed corners datasheet, section 4.5). The
figures of this section come from a tree with that change.

Since the run of 93a7469 the logic takes the two-end schedule, the lock-step
deskew and the shared offset calibration, alignment search and PRBS checker
(logic datasheet), and the txclk mux takes an enable, held high in the lane.
Against that run the lane at ss ran on odd trim 45 and data code 10 in place
of 44 and 9. Its eye at ss is 120.1 mV high in place of 114.8 mV, the model's
height on its bits 138.5 in place of 135.2 mV, and the height and width
agreement at ss 15.28 and 20.49 % in place of 17.79 and 20.59 %. The RTL's
deskew at ss reads 4.09 in place of 5.19 ps, the timing margin at ss 0.655 in
place of 0.645 UI, and the margin about the trained instant 0.205 and 0.179
UI at ss and ff in place of 0.227 and 0.214 UI. Every other figure of the
results and codes tables is unchanged or moved by one in its last digit.

Rows not yet met, and parts of the specification not built yet, are listed
with their reasons in `signoff/pending`, which `make check` prints. The
review findings and their state are in the design review, and the block decks
at corners that cross the locked ones in the crossed corners datasheet.

## 3 Set-up

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`
(`asap7/models/ngspice` and `asap7/models/osdi/bsimcmg.osdi`), Icarus
Verilog 13 and Yosys with `read_slang`, Python 3.11 with numpy, scipy,
matplotlib, pytest and cocotb, GNU make, and the sign-off command `signoff`.
`signoff` is the project's sign-off tool: it runs the benches at the locked
corners and holds every figure to the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

The commands are given in the following table.

| command | what it does |
|---|---|
| `make check` | runs the unit tests, then `signoff run signoff/maulinkmargin.toml`, then prints `signoff/pending` |
| `make lane` | runs the lane bench at tt (`make lane CORNER=ss` at another corner): block runs, the RTL's training on the model, the whole transistor lane |
| `make model` | runs the model bench at a corner: block runs, the RTL's training of 16 skewed bits, deskew error and timing margin |
| `make lane-transient CORNER=ss CODES=19,44,32,9,9` | runs the lane bench's transient alone on given trim codes (even, odd, scan) and interpolator codes (data, scan), with its own Vref, step responses and sampling instant, and prints its figures and ngspice's run statistics |
| `make logic` | runs the logic bench, the cocotb cases around the model under Icarus |
| `make model-case` | writes the committed model case of a corner from a model bench run, `tests/cases/model_tt.json` at tt and `tests/cases/model_ff.json` with `CORNER=ff` |
| `make block BENCH=blk_div2 CORNER=ss` | runs one block deck of `benches/blocks/design.toml` |
| `make crossed BENCH=blk_div2` | runs one block deck, or the pi command bench with `BENCH=pi`, at the four crossed corners of `benches/blocks/crossed.toml` |
| `make duty-held CORNER=ss` | runs the pi command bench of `benches/blocks/design.toml` with each code held eight periods, so that the duty loop settles before the duty is read |
| `make drift` | runs the pi command bench of `benches/blocks/design.toml` at 0 and 110 °C at tt, ss and ff and prints the receive clock path's delay and drift |
| `make scan-span CORNER=ss` | runs the slicer bench with the scan DAC's thresholds at codes 0, 63, 64 and 127, which the sign-off run leaves out |
| `make plots`, `make eye CORNER=ss` | writes the training trace and a lane eye plot |

`.ci/run` installs the Python packages, calls `make check` and prints its
wall and CPU time.

## 4 Repository

The folders are listed in the following table.

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, leaf cells and the levels above (`ser8`, `txdata`, `txclk`, `demux4`, `rxfront`, `rxbit`, `rxclk`, `lane`) |
| `channel/` | `trace3.sp`, three coupled 6 mm lines, and the plot script |
| `rtl/` | the logic, one SystemVerilog module a file |
| `cosim/` | the lane's emulation from the model that the RTL trains against under cocotb |
| `benches/` | the sign-off benches (`channel.py`, `slicer.py`, `slicer_mc.py`, `lane.py` as `model` and `lane`, `logic.py`), the interpolator curve on its own (`pi.py`), plot scripts, and block decks in `benches/blocks/` |
| `blockruns/` | block simulations, each made by every bench that needs it in its own run folder |
| `model/` | the link model: step-response eye, training, peak distortion, bathtub |
| `measure/` | measurement code: eye, bits, lane, energy, interpolator, slicer, channel |
| `spice/` | the ngspice runner, its core slots, its deck guard and each run's CPU time |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | unit tests, the logic bench's cases in `tests/logic/`, the model cases of tt and ff in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | logic datasheet, clock path datasheet, review table, crossed corners, design failures and plots |
