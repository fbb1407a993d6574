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
 trim DACs (3), scan DAC, pi codes <- logic: rxfifo, ofscal, deskew, align, PRBS7/31, margin scan, seq, regs, txfifo
```

The logic is described in `doc/logic.md`, its ports, registers and
sequencer.

## 2 Results

The figures of the slice are given in the following table. Each names its
bench and says whether it comes from transistors (ASAP7 BSIM-CMG devices in
ngspice, pre-layout, with wire loads and junction areas), from the model or
from the RTL. They come from one run of `.ci/run` on a clean clone of commit
91da359 beside a copy of the shared folder, with an empty HOME
(`signoff run signoff/maulinkmargin.toml`). The run took 75 minutes on 8
cores and 325 CPU minutes, and its last line was SIGNOFF FAIL. Every bench made
each of its runs itself, and the interpolator curve ran behind the real clock
receiver, quadrature and tree. Its one failing check was `spec`, because the
height agreement at ff, now read phase with phase, missed its limit with no
row in `signoff/pending`. That row has been added since, with its reading.
Width agreement at ss, deskew at ff and the seven flow rows failed with their
rows in `signoff/pending`, and all three faults were caught. Later commits changed documents and
the pending list only, up to 52dac9f, which moves the model's odd sampling
instant (below). The scan DAC's span is no longer part of the sign-off
run, and its row gives the figures of the clean-clone run of 8bb91d0, whose
scan DAC and slicer circuits are those of this tree and whose searches were
bisections. A dash means that the row is not bound at that corner.

| figure | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 136 | 136 | 136 | `lane`, transistors |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | `lane`, transistors |
| scan slicer disagreements with the even slicer | none set | 0 of 76 | 0 of 72 | 0 of 72 | `lane`, transistors |
| eye height at the data phase, worse slicer | at least 60 mV at ss | 128.5 mV | 117.3 mV | 101.5 mV | `lane`, transistors |
| eye width at Vref, worse slicer | at least 0.65 UI at ss | 0.822 UI | 0.668 UI | 0.762 UI | `lane`, transistors |
| energy, bit and a sixteenth of the clock lane | at most 1.0 pJ/bit at tt | 0.338 pJ/bit | 0.269 pJ/bit | 0.432 pJ/bit | `lane`, transistors |
| model eye height on the lane's bits, worse phase | none set | 136.2 mV | 138.4 mV | 122.5 mV | `lane`, model |
| model eye width on the lane's bits, worse phase | none set | 0.826 UI | 0.818 UI | 0.800 UI | `lane`, model |
| height agreement, phase with phase, worse | at most 20 % | 6.03 % | 18.38 % | 26.93 % (missed) | `lane`, model and transistors |
| width agreement, phase with phase, worse | at most 20 % | 0.47 % | 22.45 % (missed) | 5.12 % | `lane`, model and transistors |
| deskew error, worst of all parts below | at most 12 ps | 5.38 ps | 11.41 ps | 38.61 ps (missed) | `model`, model and RTL |
| deskew error, 16 grid skews trained by the RTL | none set | 4.23 ps | 9.54 ps | 38.61 ps | `model`, model and RTL |
| deskew error, the model's own training at 129 grid skews | none set | 5.29 ps | 11.41 ps | 13.10 ps | `model`, model |
| deskew error, the model's own training at 128 skews off the grid | none set | 5.38 ps | 10.06 ps | 13.15 ps | `model`, model |
| timing margin at 1e-12 (stretch, estimate) | at least 0.35 UI | 0.648 UI | 0.641 UI | 0.585 UI | `model`, model |
| clock lane crosstalk, peak move of the clock's edges | none set | 10.49 ps | 10.71 ps | 11.84 ps | `model`, model |
| margin about the trained instant, less that crosstalk | none set | 0.222 UI | 0.211 UI | -0.127 UI | `model`, model |
| interpolator codes a period | at least 64 | 64 | 64 | 64 | `model`, transistors |
| interpolator non-monotonic steps | 0 | 0 | 0 | 0 | `model`, transistors |
| interpolator smallest and largest step | none set | 2.61, 5.61 ps | 2.25, 6.49 ps | 1.51, 7.38 ps | `model`, transistors |
| interpolator INL | at most 10 ps | 3.28 ps | 5.57 ps | 6.75 ps | `model`, transistors |
| interpolator ck duty error, codes held two periods | none set | 2.07 ps | 4.38 ps | 9.52 ps | `model`, transistors |
| quadrature spacing error | none set | 1.08 ps | 6.36 ps | 0.95 ps | `model`, transistors |
| receive clock path, pad to ck at code 0 | none set | 357.3 ps | 495.4 ps | 242.5 ps | `model`, transistors |
| slicer offset after trim, dvt +40 mV | at most 6 mV | 0.93 mV | 0.63 mV | 1.38 mV | `slicer`, transistors |
| slicer offset after trim, dvt -40 mV | at most 6 mV | 2.53 mV | 0.78 mV | 0.88 mV | `slicer`, transistors |
| scan DAC span, smaller side | at least 100 mV | 125.6 mV | 144.4 mV | 137.3 mV | `slicer` in the run of 8bb91d0, now `make scan-span`, transistors |
| slicer offset after trim, 10 mismatch seeds | at most 6 mV | 2.93 mV | - | - | `slicer_mc`, transistors |
| channel loss at 4 GHz | 3.8 to 4.2 dB | 4.00 dB | 4.00 dB | 4.00 dB | `channel`, trace model |
| far-end coupling at 4 GHz, each neighbour | -26 to -24 dB | -25.01 dB | -25.01 dB | -25.01 dB | `channel`, trace model |
| logic bench cases failed or missing | 0 | 0 | - | - | `logic`, RTL in Icarus around the model |
| logic bench cases passed | at least 9 | 16 of 16 | - | - | `logic`, RTL in Icarus around the model |
| output bits unknown after reset | 0 | 0 | - | - | `logic`, RTL in Icarus |

The codes that the logic found on the model of each corner and that the
transistor lane ran on are given in the following table. The even data slicer
carries the +40 mV threshold offset and the odd one the -40 mV offset.

| code | tt | ss | ff |
|---|---|---|---|
| even trim | 18 | 19 | 18 |
| odd trim | 46 | 44 | 45 |
| scan trim | 32 | 32 | 32 |
| data and scan interpolator | 15 | 9 | 15 |
| Vref | 120.4 mV | 109.4 mV | 130.2 mV |
| settled swing | 240.9 mV | 218.8 mV | 260.3 mV |

A short transistor run proves no low error rate: the lane compares 136
bits, and ngspice's devices are silent in transient.
The timing margin is an estimate from the model, with 1.5 ps rms random
jitter and 2 mV rms noise at 1e-12. The clock lane's crosstalk is the
largest move of a 1010 clock's crossings by two PRBS7 neighbours, over every
alignment of the neighbours and after the clock receiver's two-pole
low-pass, on the corner's step responses. It comes off the margin about the
trained instant on each side and stays out of the bathtub opening. The
`model` bench trains 16 bits whose skews lie on the quarter-code grid from
-0.5 to +0.5 UI with the RTL under cocotb, and prints beside it the model's
own training, which follows the same rules, at all 129 quarter-code skews and
at 128 skews drawn with a fixed seed between the grid's points. Its deskew
figure is the worst of the three. At ff one of the RTL's 16 bits, at a skew
of -3.9 ps, was centred at code 7 where the model's own training sets 13,
and the model bench's eye and trained margin at ff are those of that bit
(`doc/failures/logic-deskew-ff-one-bit.md`). One noise error next to a lock
at the eye's edge had ended its edge search, and since 987157b the search goes
on past a failing code whose next code is clean. The RTL's training of the
committed ff case then centres that bit at code 13 and reads 12.12 ps at
worst, and the model bench at ff on ebf972b reads the same 12.12 ps for the
RTL's 16 bits (`signoff sim signoff/maulinkmargin.toml model --corner ff`,
model and RTL). Without that bit the deskew
at ff is still 13.15 ps, since the curve's INL and duty error at ff exceed
what the centring budget books.

The `model` and `lane` benches each make their own block runs, and no run
passes between benches. Each measures the interpolator curve behind the real
clock receiver, quadrature and tree, fed at the clock pad through 50 ohm by
the corner's far-end clock built from its own step responses, with rxbit's
slicer, divider and five latch loads on every measured interpolator, in two
runs of two interpolators at a 1 ps step (`doc/failures/pi-curve-real-tree.md`).
The runner refuses any deck that holds a B, E, F, G, H or A element or a code
model. The duty figure is read with each code held two periods, while the
interpolator's duty loop settles over several, and the model takes it as read
for the table's figures (52dac9f changes that, below). With each code held
eight periods (`make duty-held` on dcedcbc, transistors) the settled duty
error was 0.70, 2.10 and -1.80 ps at tt, ss and ff. The odd eye at ss is the
narrower because ck's rise, spread by the clock lane's crosstalk, reaches
the odd slicer half a period later and the falling edge's trim stage adds
its own spread, neither of which the model carries, and width agreement at
ss is missed (`doc/failures/pi-duty-loop-jitter.md`). A loop of 60 fF split
between the rails halved ckb's spread on the lane at ff, but on the lane at
ss it narrowed the odd eye from 0.668 to 0.645 UI, below the eye width's
limit, and it is not taken (`doc/failures/pi-duty-loop-bandwidth.md`). The receive
clock path's drift from 0 to 110 °C is given in `doc/clock_path.md`.

Since 52dac9f the model places the odd slicer on ckb's rise, read with the
first code held and the duty loop settled in each curve run, in place of ck's
fall read two periods after a code step. The lane holds its code, and its ckb
rose within 0.23 ps of that settled rise at every corner. On that commit's
tree the lane bench read height agreements of 5.85, 16.58 and 21.12 % at tt,
ss and ff, with the same transistor eyes and width agreements as the table.
The model bench read deskew errors of 7.45, 7.52 and 11.31 ps and timing
margins of 0.644, 0.633 and 0.608 UI, so the deskew error at ff meets its
limit there (failure note on the odd eye's height).

The lane's eyes at tt and ss are shown in `doc/plots/lane_eye_tt.png` and
`doc/plots/lane_eye_ss.png` (written by `make eye` from the lane bench's run
folders of the clean-clone run of 91da359), the deskew search of one bit on
the tt model case in `doc/plots/training_trace_tt.png` (`make plots` on the
case regenerated from the model bench of 2358658), and the channel's loss
and coupling in `doc/plots/channel_loss.png` (`channel/plot.py`).

The CPU minutes of each bench in that run are given in the following table,
as each bench printed them, with every ngspice and Icarus run that it starts.
The model and lane benches print their ngspice runs by kind: the curve, the
slicer searches (offsets, trim DAC and both sampling instants), the step
responses and Vref, the RTL training with the model, and the lane transient.

| bench | tt | ss | ff |
|---|---|---|---|
| lane, whole | 52.2 | 48.5 | 56.7 |
| lane, of which curve | 20.9 | 20.0 | 22.1 |
| lane, of which transient | 22.1 | 19.2 | 24.6 |
| lane, of which slicer searches | 4.8 | 4.9 | 5.5 |
| lane, of which step responses and Vref | 2.2 | 2.2 | 2.2 |
| lane, of which RTL training and model | 1.8 | 1.8 | 1.7 |
| model, whole | 30.1 | 29.5 | 32.3 |
| model, of which curve | 20.9 | 20.1 | 22.2 |
| model, of which slicer searches | 4.9 | 4.7 | 5.3 |
| model, of which step responses and Vref | 2.1 | 2.2 | 2.1 |
| model, of which RTL training and model | 1.9 | 2.2 | 2.2 |
| slicer, both signs | 1.8 | 1.7 | 1.7 |
| slicer_mc | 7.6 | - | - |
| channel | 0.0 | 0.0 | 0.0 |
| logic | 8.0 | - | - |

The whole run took 325 CPU minutes against the 180 of architecture section
6, the model bench 29.5 to 32.3 CPU minutes a corner against 10 and the lane
transient 19.2 to 24.6 against 12 (`run-cost` in `signoff/pending`). The
curve behind the real tree is two thirds of each model bench. The rest of
the 325 minutes went to the unit tests, about 8 minutes, and to the three
faults: the mismatch bench at tt again (7.9), the logic bench again (8.8)
and the model bench at tt with the quadrature's averaging resistor slipped
(29.7), which read deskew 27.33 ps at tt.
The figures were taken under the whole run's load, which raises each
process's CPU time. The slicer searches, which cost 12.6 CPU minutes at tt
as bisections, read each threshold and sampling instant from one transient
(`doc/failures/slicer-search-cost.md`), and the lane deck's sources change
on the TX clock's edges (`doc/failures/lane-transient-cost.md`). Since that
run every slicer, step and Vref run starts from nodesets, which spare the
operating points' gmin stepping and cut the slicer searches by 29 to 42 %
of their CPU time with the same figures (`make block-profile`,
`doc/failures/step-response-cost.md`).

Rows not yet met, and parts of the specification not built yet, are listed
with their reasons in `signoff/pending`, which `make check` prints. The
review findings and their state are in `doc/design_review.rst`, and the
block decks at corners that cross the locked ones in `doc/crossed_corners.md`.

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
