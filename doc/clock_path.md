# Receive clock path delay and drift

## 1 Path

The forwarded clock reaches the receiver's pad and passes the clock receiver
`clkrx`, the quadrature generator `quad`, two `clkbuf` stages of the
distribution tree and the bit's interpolator `pi` before it clocks the
slicers. The data reach the slicer inputs from their pad through `calsw`
alone. The receive clock path thus has no matching delay in the data path,
and any change of its delay after training moves the sampling point by the
same amount.

The path is measured in the four parts given in the following table, each
from the mid-swing crossing of its input to that of its output. The pad is
node `f2` of the `pi` bench, the far end of the clock line, where the
receiver's termination and pad capacitance sit.

| part | from | to | content |
|---|---|---|---|
| clkrx | pad `f2`, falling | `clkrx` output `ck`, rising | input coupling, self-biased inverter |
| quad | `ck`, rising | quadrature output `i`, rising | two-pole low-pass with its inverting buffer, RC-CR, coupling, five limiter stages |
| tree | quadrature output `i`, rising | tree output `i`, rising | two `clkbuf` |
| pi | tree output `i`, rising | interpolator `ck` at code 0, rising | line a select, blend, output coupling, splitter, driver |

The path ends at the interpolator's `ck`. The slicer's own delay from its
clock to its sampling instant, and the transmit side, whose clock and data
leave through the same mux, predriver and driver cells, are outside it.

## 2 Measurement

The `pi` bench prints the path at its corner. The clock lane run writes the
pad, the receiver output, the quadrature output and the tree output, and the
code run that holds code 0 writes the tree output, the interpolator's line a
and its blend node. Each of these nodes is read at the mid-swing of its own
settled period, and the interpolator's `ck` at half the supply.

The path is followed back from the `ck` rise at code 0, one stage at a time.
Each stage is read from the one input crossing in a window of one period
before its output crossing, so the path as a whole may take more than a
period, as it does at ss. A CMOS stage only lags, so its window ends at the
output crossing. `clkrx` and `quad` hold coupling capacitors whose lead at
4 GHz can exceed the stage's own lag, so their windows reach a quarter period
past the output crossing. The `clkrx` output does lead the pad, by 7.2 ps at
tt and 25 °C. A missing or doubled crossing fails the bench, and so does a
CMOS stage read as three quarters of a period or more, which is how a stage
read on a wrapped edge shows. The sum is checked against the phase of `ck`
at code 0 after the source edge (`tphase_ps`) to 0.5 ps, which catches a
stage read on the wrong edge but not one a whole period off.

The bench prints the figures given in the following table.

| figure | unit | meaning |
|---|---|---|
| `temperature_c` | °C | temperature of the run, the header's `.temp`, checked against the corner's |
| `clock_path_clkrx_ps` | ps | pad to `clkrx` output, negative where the output leads |
| `clock_path_quad_ps` | ps | `clkrx` output to quadrature output |
| `clock_path_tree_ps` | ps | quadrature output to tree output |
| `clock_path_pi_ps` | ps | tree output to `ck` at code 0 |
| `clock_path_ps` | ps | pad to `ck` at code 0, the sum of the four parts |

## 3 Drift from 0 to 110 °C

`make drift` runs `signoff sim signoff/maulinkmargin.toml pi --corner C --at
temp=T` for C of tt, ss and ff and T of 0 and 110 °C, and prints the table
below from the bench's printout. `signoff sim` honours `--at temp` for this
command bench. It writes `.temp 0.0` or `.temp 110.0` in the corner's header
and hands the bench the same value, which the bench checks. Each process keeps
its corner's supply and resistor and capacitor scale. Every figure comes from
transistors, ASAP7 BSIM-CMG devices in ngspice before layout, with wire loads
and junction areas. The trace and the ideal resistors and capacitors carry no
temperature coefficient, so the drift is the devices' alone.

The delay at both ends of the range and its drift are given in the following
table. A code is 3.906 ps.

| process | supply | R and C scale | delay at 0 °C | delay at 110 °C | drift | drift in codes | drift a degree |
|---|---|---|---|---|---|---|---|
| tt | 0.700 V | 1.0 | 189.85 ps | 200.30 ps | +10.44 ps | 2.67 | 0.095 ps |
| ss | 0.665 V | 1.2 | 286.95 ps | 290.55 ps | +3.60 ps | 0.92 | 0.033 ps |
| ff | 0.735 V | 0.8 | 105.14 ps | 121.85 ps | +16.71 ps | 4.28 | 0.152 ps |

The delay grows with temperature at every process. The tt corner at 25 °C
(the `pi` bench in the clean-clone run of the project overview) gives 192.59 ps,
0.37 ps above the straight line between the two ends, so the drift is close to
linear in temperature. The path takes more than a period at ss, 287 to 291 ps.

The parts of each run are given in the following table, in ps.

| process | temperature | clkrx | quad | tree | pi | total |
|---|---|---|---|---|---|---|
| tt | 0 °C | −7.39 | 64.95 | 20.48 | 111.82 | 189.85 |
| tt | 110 °C | −6.64 | 69.39 | 22.39 | 115.15 | 200.30 |
| ss | 0 °C | 0.82 | 113.71 | 25.19 | 147.23 | 286.95 |
| ss | 110 °C | 0.63 | 113.99 | 27.46 | 148.47 | 290.55 |
| ff | 0 °C | −18.46 | 23.95 | 17.28 | 82.37 | 105.14 |
| ff | 110 °C | −16.55 | 32.23 | 18.92 | 87.25 | 121.85 |

The quadrature generator and the interpolator carry most of the drift at tt
and ff. At ss the quadrature generator's part hardly moves, and the tree and
the interpolator carry it.

## 4 Drift against the eye

The lane's eye at Vref is 0.830 UI wide at tt, 0.763 UI at ss and 0.835 UI
at ff on the worse slicer (`lane` bench, transistors, in the results of the
project overview, section 2), which leaves 51.9, 47.7 and 52.2 ps on each side
of the centre. A lane trained at one end of the range and run at the other
moves its sampling point by the whole drift. That is 10.4 ps or 20 % of the
half eye at tt, 3.6 ps or 8 % at ss and 16.7 ps or 32 % at ff. Against the
0.65 UI limit, 40.6 ps a side, the 16.7 ps at ff is 41 %.

## 5 When to retrain

The specification centres every bit within 12 ps of its eye centre
(section 6). The timing budget of the architecture (section 6) books 8.7 ps of
centring error for training, which leaves 3.3 ps, 0.84 of a code, for the
clock path to move afterwards. At the drift rates of section 3, the
sampling point moves by 3.3 ps when the die temperature changes by the amount
given in the following table.

| process | drift a degree | temperature change for 3.3 ps |
|---|---|---|
| tt | 0.095 ps | 34.7 °C |
| ss | 0.033 ps | 100.9 °C |
| ff | 0.152 ps | 21.7 °C |

The lane must therefore be retrained whenever the die temperature has moved by
more than 20 °C from its temperature at the last training, which covers the
fast process. Training once for the whole range is not enough at any
process. The drift across the range, 3.6 to 16.7 ps, exceeds the 3.3 ps that
are left, and at ff it exceeds the 12 ps limit on its own.

The rule holds once training meets its budget. In the results of the project
overview (section 2), the `model` bench centres the worst of 16 bits 13.06,
15.06 and 19.86 ps off at tt, ss and ff (model and RTL), above the 12 ps limit
before any drift, so the `deskew` row is open and no allowance for drift is
left. The supply's drift within its ±5 % is not
measured here and is not part of the rule.

## 6 Beyond the specification

Background re-centring with the scan slicer during traffic is the first mode
beyond the specification. It is not built. Each bit already holds what it
would use, the scan slicer behind its own interpolator and threshold DAC and
the margin-scan engine, which find the eye's edges while the data slicers
run. A step of the data interpolator's code can add a runt edge that changes
the divider state, and the logic reruns word alignment after every code
change of the data interpolator, so a step in traffic needs either a step that
keeps the divider state or an alignment that loses no words.

## 7 Interpolator rows in the same runs

The six runs print the interpolator's rows too. At ss and 110 °C, the locked
ss corner, two wrapped steps are non-monotonic, the worse −2.06 ps, against
none allowed, with INL 9.94 ps. At ff and 110 °C, which is not a locked
corner, INL is 10.16 ps against 10 ps. Every other run meets the three
`pi` rows, with INL from 4.98 to 9.72 ps.

## 8 Not covered

The supply's drift, the slicer's own clock-to-sampling delay, the transmit
side and the spread between the 16 bits' interpolators are not measured. The
processes run only at their own corner's supply and resistor and capacitor
scale.
