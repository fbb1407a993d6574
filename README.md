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
c47e8a2 beside a copy of the shared folder, with an empty HOME
(`signoff run signoff/maulinkmargin.toml`). The run took 39 minutes on 8
cores and 158 CPU minutes, and its verdict was SIGNOFF OPEN: width agreement
at ss and the flow rows failed, each with its row in `signoff/pending`, and
all three faults were caught. Later commits changed documents and the
pending list only. The scan DAC's span is no longer part of the sign-off run,
and its row gives the figures of the clean-clone run of 8bb91d0, whose scan
DAC and slicer are those of c47e8a2. A dash means that the row is not bound
at that corner.

| figure | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 136 | 136 | 136 | `lane`, transistors |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | `lane`, transistors |
| scan slicer disagreements with the even slicer | none set | 0 of 76 | 0 of 72 | 0 of 72 | `lane`, transistors |
| eye height at the data phase, worse slicer | at least 60 mV at ss | 137.9 mV | 134.7 mV | 109.0 mV | `lane`, transistors |
| eye width at Vref, worse slicer | at least 0.65 UI at ss | 0.821 UI | 0.665 UI | 0.756 UI | `lane`, transistors |
| energy, bit and a sixteenth of the clock lane | at most 1.0 pJ/bit at tt | 0.338 pJ/bit | 0.269 pJ/bit | 0.429 pJ/bit | `lane`, transistors |
| model eye height on the lane's bits | none set | 135.3 mV | 139.7 mV | 117.2 mV | `lane`, model |
| model eye width on the lane's bits | none set | 0.826 UI | 0.818 UI | 0.800 UI | `lane`, model |
| height agreement, model against transistors | at most 20 % | 1.9 % | 3.7 % | 7.5 % | `lane`, model and transistors |
| width agreement, model against transistors | at most 20 % | 0.7 % | 23.1 % (missed) | 5.8 % | `lane`, model and transistors |
| deskew error, worst of 16 bits trained by the RTL | at most 12 ps | 7.28 ps | 11.22 ps | 10.68 ps | `model`, model and RTL |
| deskew error, the model's own training at 129 skews | none set | 7.13 ps | 11.33 ps | 11.32 ps | `model`, model |
| timing margin at 1e-12 (stretch, estimate) | at least 0.35 UI | 0.638 UI | 0.642 UI | 0.628 UI | `model`, model |
| clock lane crosstalk, peak move of the clock's edges | none set | 10.49 ps | 10.71 ps | 11.84 ps | `model`, model |
| margin about the trained instant, less that crosstalk | none set | 0.214 UI | 0.183 UI | 0.183 UI | `model`, model |
| slicer offset after trim, dvt +40 mV | at most 6 mV | 0.81 mV | 0.94 mV | 1.06 mV | `slicer`, transistors |
| slicer offset after trim, dvt -40 mV | at most 6 mV | 2.69 mV | 1.19 mV | 1.06 mV | `slicer`, transistors |
| scan DAC span, smaller side | at least 100 mV | 125.6 mV | 144.4 mV | 137.3 mV | `slicer` in the run of 8bb91d0, now `make scan-span`, transistors |
| slicer offset after trim, 10 mismatch seeds | at most 6 mV | 3.06 mV | - | - | `slicer_mc`, transistors |
| interpolator codes a period | at least 64 | 64 | 64 | 64 | `pi`, transistors |
| interpolator non-monotonic steps | 0 | 0 | 0 | 0 | `pi`, transistors |
| interpolator smallest step | none set | 2.48 ps | 2.03 ps | 1.51 ps | `pi`, transistors |
| interpolator INL | at most 10 ps | 3.87 ps | 5.53 ps | 6.49 ps | `pi`, transistors |
| quadrature spacing error | none set | 1.49 ps | 6.51 ps | 0.75 ps | `pi`, transistors |
| interpolator ck duty error, codes held two periods | none set | 3.95 ps | 4.37 ps | 10.05 ps | `pi`, transistors |
| receive clock path, pad to ck at code 0 | none set | 358.5 ps | 498.4 ps | 242.6 ps | `pi`, transistors |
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
| even trim | 18 | 19 | 19 |
| odd trim | 45 | 45 | 44 |
| scan trim | 32 | 32 | 32 |
| data and scan interpolator | 18 | 13 | 17 |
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
own training, which follows the same rules, at all 129 quarter-code skews.
The `model` and `lane` benches each make their own block runs. From commit
3dcf14f on, each measures the interpolator curve behind
the real clock receiver, quadrature and tree, fed at the clock pad through
50 ohm by the corner's far-end clock, and the `model` bench prints the
interpolator rows (`doc/failures/pi-curve-real-tree.md`). The duty figure is
read with each code held two periods, while the interpolator's duty loop
settles over several, and the model takes it as read. With each
code held eight periods (`make duty-held` on dcedcbc, transistors) the
settled duty error is 0.70, 2.10 and -1.80 ps at tt, ss and ff. The odd eye
at ss is the narrower because the 15 fF duty loop corrected ck's falling edge
period by period and so carried the clock lane's crosstalk onto the odd
slicer's clock, which the model does not carry, and width agreement at ss is
missed (`doc/failures/pi-duty-loop-jitter.md`). A loop of 60 fF split
between the rails was tried on block decks and is not taken
(`doc/failures/pi-duty-loop-bandwidth.md`). The receive clock path's
drift from 0 to 110 °C is given in `doc/clock_path.md`.

The lane's eyes at tt and ss are shown in `doc/plots/lane_eye_tt.png` and
`doc/plots/lane_eye_ss.png` (written by `make eye` from the lane bench's run
folders), the deskew search of one bit on the tt model case in
`doc/plots/training_trace_tt.png` (`make plots`), and the channel's loss and
coupling in `doc/plots/channel_loss.png` (`channel/plot.py`). Both eyes come
from the run above.

The CPU minutes of each bench in that run are given in the following table,
as each bench printed them, with every ngspice and Icarus run that it starts.
A bench that read a run from `build/spice/` did not pay for it, so the `pi`
bench, whose curve the `lane` and `model` benches had made, shows almost
none. The rest of the 158 minutes went to the unit tests, about 4 minutes,
and to the three faults, 36 minutes: the logic bench again (9.3), the
mismatch bench at tt (9.3), and the model bench at three corners (17.2),
which runs again only the scan slicer's block runs, since the slipped device
sits in the scan DAC.

| bench | tt | ss | ff |
|---|---|---|---|
| lane | 23.9 | 22.2 | 29.5 |
| model | 11.1 | 8.2 | 6.7 |
| pi | 0.0 | 0.0 | 0.0 |
| slicer, both signs | 1.2 | 1.0 | 1.4 |
| slicer_mc | 6.9 | - | - |
| channel | 0.0 | 0.0 | 0.0 |
| logic | 5.6 | - | - |

The run is inside 60 minutes on 8 cores and inside its 200 CPU minutes, whose
share of a 2-core machine would be about 80 minutes. The lane's transient
alone costs about 15 to 20 CPU minutes a corner. The figures were taken under
the whole run's load, which raises each process's CPU time. The same lane
decks cost 95.0 CPU minutes in the clean-clone run of 8bb91d0 and 75.6 in
this one. That run took 210 CPU minutes, of which about 11 went to the scan
span and 17 more to a model-row fault in the interpolator's duty loop, whose
rerun held the interpolator's code runs.

A second clean-clone run, of 531ae10, whose decks and benches are those of
c47e8a2, gave the same figures in every row but took 52 minutes and 199 CPU
minutes. Its lane bench took 41.4, 27.5 and 43.5 CPU minutes at tt, ss and
ff. The CPU time of a whole run thus moves by about a quarter with the
machine's state, and the margin to 200 minutes is small in such a run.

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
| `make logic` | runs the logic bench, the cocotb cases around the model under Icarus |
| `make model-case` | writes the committed tt model case `tests/cases/model_tt.json` from a model bench run |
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
| `blockruns/` | block simulations shared by the benches |
| `model/` | the link model: step-response eye, training, peak distortion, bathtub |
| `measure/` | measurement code: eye, bits, lane, energy, interpolator, slicer, channel |
| `spice/` | the ngspice runner, its core slots and the runs shared between benches in `build/spice/` |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | unit tests, the logic bench's cases in `tests/logic/`, the model case in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | logic datasheet, clock path datasheet, review table, crossed corners, design failures and plots |
