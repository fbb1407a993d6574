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

RESULTS_TABLE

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
