# Receive clock path delay and drift

## 1 Path

The forwarded clock reaches the receiver's pad and passes the clock receiver
`clkrx`, the quadrature generator `quad`, two `clkbuf` stages of the
distribution tree and the bit's interpolator `pi` before it clocks the
slicers. The data reach the slicer inputs from their pad through `calsw`
alone. The receive clock path thus has no matching delay in the data path,
and any change of its delay after training moves the sampling point by the
same amount.

The path is measured in the six parts given in the following table, each
from the mid-swing crossing of its input to that of its output. The pad is
node `clkpad` of the interpolator curve's run, the far end of the clock line,
where the receiver's termination and pad capacitance sit.

| part | from | to | content |
|---|---|---|---|
| clkrx | pad `clkpad`, rising | `clkrx` output `ck`, falling | input coupling, self-biased inverter |
| quad | `ck`, falling | first chain's output `ia`, falling | two-pole low-pass with its inverting buffer, RC-CR, coupling, five limiter stages |
| average | `ia`, falling | averaged node `is`, falling | two resistors that sum neighbouring phases into 20 fF |
| limiter | `is`, falling | quadrature output `i`, rising | coupling and the averaged chain's limiter stages |
| tree | quadrature output `i`, rising | tree output `i`, rising | two `clkbuf` |
| pi | tree output `i`, rising | interpolator `ck` at code 0, rising | line a select, blend, output coupling, splitters, falling-edge trim, driver |

The path ends at the interpolator's `ck`. The slicer's own delay from its
clock to its sampling instant, and the transmit side, whose clock and data
leave through the same mux, predriver and driver cells, are outside it.

## 2 Measurement

The `model` bench and the pi command bench print the path at their corner.
The curve's run writes the pad, the receiver output, the quadrature output,
the tree output, and the line a and blend node of the interpolator that reads
code 0. Each of these nodes is read at the mid-swing of the period that holds
code 0's `ck` rise and the period before, and the interpolator's `ck` at half
the supply.

The path is followed back from the `ck` rise at code 0, one stage at a time.
Each stage is read from the one input crossing in a window of one period
before its output crossing, so the path as a whole may take more than a
period, as it does at ss. A CMOS stage only lags, so its window ends at the
output crossing. `clkrx`, `quad` and the averaged chain's limiter hold
coupling capacitors whose lead at 4 GHz can exceed the stage's own lag, so
their windows reach a quarter period past the output crossing. The `clkrx` output does lead the pad, by 7.2 ps at
tt and 25 °C. A missing or doubled crossing fails the bench, and so does a
CMOS stage read as three quarters of a period or more, which is how a stage
read on a wrapped edge shows. The sum is checked against the phase of `ck`
at code 0 after the source edge (`pi_tphase_ps`) to 0.5 ps, which catches a
stage read on the wrong edge on the interpolator's side but not one a whole
period off. The pad's phase comes from the same stages, so a stage read on
the wrong edge on the pad's side is not caught, which is listed in
`signoff/pending` (`clock-path-pad-check`).

The bench prints the figures given in the following table.

| figure | unit | meaning |
|---|---|---|
| `temperature_c` | °C | temperature of the run, the header's `.temp`, checked against the corner's |
| `clock_path_clkrx_ps` | ps | pad to `clkrx` output, negative where the output leads |
| `clock_path_quad_ps` | ps | `clkrx` output to the first chain's output |
| `clock_path_average_ps` | ps | first chain's output to the averaged node |
| `clock_path_limiter_ps` | ps | averaged node to quadrature output |
| `clock_path_tree_ps` | ps | quadrature output to tree output |
| `clock_path_pi_ps` | ps | tree output to `ck` at code 0 |
| `clock_path_ps` | ps | pad to `ck` at code 0, the sum of the six parts |

## 3 Drift from 0 to 110 °C

`make drift` runs `signoff sim benches/blocks/design.toml pi --corner C --at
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
| tt | 0.700 V | 1.0 | 354.92 ps | 368.64 ps | +13.72 ps | 3.51 | 0.125 ps |
| ss | 0.665 V | 1.2 | 493.84 ps | 498.42 ps | +4.58 ps | 1.17 | 0.042 ps |
| ff | 0.735 V | 0.8 | 242.63 ps | 259.67 ps | +17.03 ps | 4.36 | 0.155 ps |

These runs are `make drift` on the commit bf2b9d2, whose clock circuits are
those of the clean-clone run of the project overview. The delay grows with
temperature at every process. The tt corner at 25 °C (the `pi` bench on the
same circuits) gives 358.52 ps, 0.48 ps above the straight line between the
two ends, so the drift is close to linear in temperature. The path takes
more than a period at every process, 243 to 498 ps. The phase average and
the falling-edge trim made it 104 to 208 ps longer than before them, when it
was 105.14 to 290.55 ps and drifted by +10.44, +3.60 and +16.71 ps.

The parts of each run are given in the following table, in ps.

| process | temperature | clkrx | quad | average | limiter | tree | pi | total |
|---|---|---|---|---|---|---|---|---|
| tt | 0 °C | −4.85 | 58.25 | 74.90 | 36.23 | 20.49 | 169.90 | 354.92 |
| tt | 110 °C | −4.11 | 61.34 | 75.51 | 38.83 | 22.40 | 174.67 | 368.65 |
| ss | 0 °C | 2.35 | 106.34 | 84.99 | 56.08 | 25.20 | 218.87 | 493.84 |
| ss | 110 °C | 2.46 | 104.04 | 85.09 | 57.99 | 27.48 | 221.36 | 498.42 |
| ff | 0 °C | −13.63 | 19.03 | 65.73 | 22.82 | 17.30 | 131.39 | 242.63 |
| ff | 110 °C | −12.26 | 26.26 | 63.93 | 24.89 | 18.93 | 137.92 | 259.67 |

The quadrature generator's first chains and the interpolator carry most of
the drift at tt and ff. At ss the first chains' part falls with
temperature, and the tree and the interpolator carry the drift.

## 4 Drift against the eye

The lane's eye at Vref is 0.821 UI wide at tt, 0.665 UI at ss and 0.756 UI
at ff on the worse slicer (`lane` bench, transistors, in the results of the
project overview, section 2), which leaves 51.3, 41.6 and 47.2 ps on each side
of the centre. A lane trained at one end of the range and run at the other
moves its sampling point by the whole drift. That is 13.7 ps or 27 % of the
half eye at tt, 4.6 ps or 11 % at ss and 17.0 ps or 36 % at ff. Against the
0.65 UI limit, 40.6 ps a side, the 17.0 ps at ff is 42 %.

## 5 When to retrain

The specification centres every bit within 12 ps of its eye centre
(section 6). The timing budget of the architecture (section 6) books 8.7 ps of
centring error for training, which leaves 3.3 ps, 0.84 of a code, for the
clock path to move afterwards. At the drift rates of section 3, the
sampling point moves by 3.3 ps when the die temperature changes by the amount
given in the following table.

| process | drift a degree | temperature change for 3.3 ps |
|---|---|---|
| tt | 0.125 ps | 26.5 °C |
| ss | 0.042 ps | 79.2 °C |
| ff | 0.155 ps | 21.3 °C |

With training inside its budget, the lane must be retrained whenever the
die temperature has moved by more than 20 °C from its temperature at the
last training, which covers the fast process. Training once for the whole
range is not enough at any process. The drift across the range, 4.6 to
17.0 ps, exceeds the 3.3 ps that are left, and at ff it exceeds the 12 ps
limit on its own.

Training meets its budget at tt alone. In the results of the project
overview (section 2), the `model` bench centres the worst of 16 bits 7.28,
11.22 and 10.68 ps off at tt, ss and ff (model and RTL). That meets the 12 ps
limit at every corner but leaves 0.78 ps at ss and 1.32 ps at ff for drift,
which the drift rates of section 3 use up in 19 °C at ss and 9 °C at ff. On
the measured centring the lane must therefore be retrained after 9 °C, and
the 20 °C rule holds only once training meets its 8.7 ps budget at every
process. The supply's drift is not measured here, but it moves the sampling
point as well, so the lane must also be retrained after its supply has moved.
With its codes held, a lane trained at 0.735 V and run at 0.665 V has made bit
errors at ff.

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

The six runs print the interpolator's rows too. Every run meets the three
`pi` rows, with no non-monotonic step and INL from 3.88 to 6.49 ps. The duty
error as the bench reads it, with each code held two periods, runs from
2.80 to 10.05 ps.

## 8 Not covered

The supply's drift, the slicer's own clock-to-sampling delay, the transmit
side and the spread between the 16 bits' interpolators are not measured. The
processes run only at their own corner's supply and resistor and capacitor
scale.
