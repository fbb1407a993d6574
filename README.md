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
The first lane carries the scan path on transistors beside the data path.

## 1 Block diagram

```
 8 x 1 Gb/s -> ser8 -> mux2 @4G -> predrv -> drv -> pad == 6 mm trace, 2 PRBS neighbours == pad -> term
                ^ div2 tree <- 4 GHz TX clock                                                   |
                |                                                                  calsw -> slicer even -> demux4 -+
 1010 -> mux2 -> predrv -> drv -> pad == 6 mm trace, 2 PRBS neighbours == pad -> term  calsw -> slicer odd  -> demux4 -+-> 8 x 1 Gb/s
                                                                          |        calsw -> slicer scan -> demux4 -+-> 4 x 1 Gb/s
              clkrx (linear) -> 2-pole low-pass -> RC-CR -> limiters (i, q, ib, qb) -> clkbuf tree
                                                  pi data (ck, ckb) <- tree,   pi scan (ck, ckb) <- tree
 trim DACs (3), scan DAC, pi codes <- logic (not built yet; the lane bench finds the codes on the model)
```

## 2 Results

The figures of the first lane are given in the following table. Each names
its bench and says whether it comes from transistors (ASAP7 BSIM-CMG devices
in ngspice, pre-layout, with wire loads and junction areas) or from the model.
Every figure comes from one `signoff run signoff/maulinkmargin.toml` of this
tree, run by `.ci/run` on a clean clone, which took 57 minutes on 8 cores.
A dash means that the row is not bound at that corner.

| figure | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 136 | 136 | 136 | `lane`, transistors |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | `lane`, transistors |
| scan slicer disagreements with the even slicer | none set | 0 of 76 | 0 of 76 | 0 of 76 | `lane`, transistors |
| eye height at the data phase | at least 60 mV at ss | 109.3 mV | 128.1 mV | - | `lane`, transistors |
| eye width at Vref | at least 0.65 UI at ss | 0.794 UI | 0.807 UI | - | `lane`, transistors |
| energy, bit and a sixteenth of the clock lane | at most 1.0 pJ/bit at tt | 0.322 pJ/bit | - | - | `lane`, transistors |
| model eye height for the bits sent | | 123.4 mV | 134.1 mV | 87.5 mV | `lane`, model |
| model eye width for the bits sent | | 0.766 UI | 0.626 UI | 0.717 UI | `lane`, model |
| height agreement, model against transistors | at most 20 % | 12.9 % | 4.7 % | 11.2 % | `lane`, model and transistors |
| width agreement, model against transistors | at most 20 % | 3.5 % | 22.4 % (missed) | 10.5 % | `lane`, model and transistors |
| slicer offset after trim, dvt +40 mV | at most 6 mV | 0.69 mV | 2.06 mV | 2.44 mV | `slicer`, transistors |
| slicer offset after trim, dvt -40 mV | at most 6 mV | 0.81 mV | 1.06 mV | 1.94 mV | `slicer`, transistors |
| slicer offset after trim, 10 mismatch seeds | at most 6 mV | 2.69 mV | - | - | `slicer_mc`, transistors |
| interpolator codes a period | at least 64 | 64 | 64 | 64 | `pi`, transistors |
| interpolator non-monotonic steps | 0 | 0 | 1 (missed) | 0 | `pi`, transistors |
| interpolator INL | at most 10 ps | 5.00 ps | 8.57 ps | 9.67 ps | `pi`, transistors |
| channel loss at 4 GHz | 3.8 to 4.2 dB | 4.00 dB | 4.00 dB | 4.00 dB | `channel`, trace model |
| far-end coupling at 4 GHz, each neighbour | -26 to -24 dB | -25.01 dB | -25.01 dB | -25.01 dB | `channel`, trace model |

The lane at tt trained on the model of its own corner. Its codes were trim
18 (even, +40 mV), 45 (odd, -40 mV) and 31 (scan), and interpolator code 60
for both the data and the scan interpolator, with Vref at 118.1 mV and a
settled swing of 236.2 mV. A short transistor run proves no low error rate:
the lane compares 136 bits, and ngspice's devices are silent in transient.
The lane's eye at tt is shown in `doc/plots/lane_eye_tt.png` (written by
`benches/eye_plot.py` from the lane bench's run folder of that run), and the
channel's loss and coupling in `doc/plots/channel_loss.png` (written by
`channel/plot.py`).

Rows not yet met, and parts of the specification not built yet, are listed
with their reasons in `signoff/pending`, which `make check` prints.

## 3 Set-up

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`
(`asap7/models/ngspice` and `asap7/models/osdi/bsimcmg.osdi`), Python 3.11
with numpy, scipy, matplotlib and pytest, GNU make, and the sign-off command
`signoff`. `signoff` is the project's sign-off tool: it runs the benches at
the locked corners and holds every figure to the specification. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

The two commands are given in the following table.

| command | what it does |
|---|---|
| `make lane` | runs the lane bench at tt (`make lane CORNER=ss` at another corner): block runs, model, codes and the whole transistor lane |
| `make check` | runs the unit tests, then `signoff run signoff/maulinkmargin.toml`, then prints `signoff/pending` |

`.ci/run` installs the Python packages and calls `make check`.

## 4 Repository

The folders are listed in the following table.

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, leaf cells and the levels above (`ser8`, `txdata`, `txclk`, `demux4`, `rxfront`, `rxbit`, `rxclk`, `lane`) |
| `channel/` | `trace3.sp`, three coupled 6 mm lines, and the plot script |
| `benches/` | the sign-off benches (`channel.sp`, `slicer.py`, `slicer_mc.py`, `pi.py`, `lane.py`) and block decks in `benches/blocks/` |
| `blockruns/` | block simulations shared by the benches and the lane |
| `model/` | the link model: step-response eye, training, peak distortion, bathtub |
| `measure/` | measurement code: eye, bits, energy, interpolator, slicer, channel |
| `spice/` | the ngspice runner |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | unit tests of the measurement code and the model |
| `doc/` | review table, design failures and plots |
