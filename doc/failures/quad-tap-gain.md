# Tap limiter outputs short of the rails at ss

**Block.** `quad`, tap limiter chains ahead of the phase average (review M13).

**Seen.** With the clock lane's own transmitter and trace, the pad swings 170.2 mV at ss and 135.6 mV at C4, and the tap limiter outputs `ia`, `iba`, `qa` and `qba` reach 80.5 to 81.7 % of the rail at ss and 76.1 to 77.5 % at C4. At ss `ia` runs from 0.046 to 0.589 V. The spacing error at the interpolator inputs is 7.00 ps at ss and 7.39 ps at C4.

**Cause.** The chains limit. The splitter output `i4m`, one inverter ahead of `ia`, swings 102 to 104 % of the rail at tt, ss, ff and C4. The output inverter of 6 fins drives two 8 kohm averaging resistors into a node near mid-rail, which holds its levels off the rails, at C4 more since the resistors are 20 % low there. The four outputs stay equal within 1.5 % of the rail at each corner, so the phase average still sees inputs of equal amplitude. The spacing error follows the chains' duty errors (failure note on the phase average's duty at ss), which neither more gain nor a fuller swing removes.

**Fix.** Not taken. Four changes were tried, and none lowers the spacing error at every corner (section 2). The circuit stays as it is.

## 1 Runs

Every figure comes from transistors, ngspice on the ASAP7 models before layout, on the block deck `benches/blocks/rxclk_lane.sp` of c7da0ab. The deck drives the clock pad from the clock lane's transmitter and trace, as the lane does, and loads the tree with 32 interpolators. The circuit before is that of 84963d7. The attempts ran on edited copies of `analog/` through copies of the design and crossed configurations, and were not committed. The commands are `signoff sim benches/blocks/design.toml blk_rxclk_lane --corner C` at tt, ss and ff, and `signoff sim benches/blocks/crossed.toml blk_rxclk_lane --corner c4` at C4 (slow devices at 0.665 V and 110 C, resistors and capacitors 20 % low).

The attempts are given in the following table.

| attempt | change in each of the four paths |
|---|---|
| 1 | two more 2-fin inverters between the second and third gain stages of both chains, so every path is two stages deeper |
| 2 | output inverters `ia`, `iba`, `qa` and `qba` of 12 fins in place of 6 |
| 3 | averaging resistors of 16 kohm and their capacitors of 10 fF, the same 80 ps |
| 4 | attempts 1 and 2 together |

## 2 Results

The swing of the four tap outputs, as the least and most share of the rail, and the spacing at the interpolator inputs are given in the following table.

| corner | circuit | pad swing | tap outputs | `i4m` | i to q | q to ib | ib to qb | qb to i | spacing error |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 177.8 mV | 85.7 to 86.7 % | 103.8 % | 63.71 ps | 61.03 ps | 61.52 ps | 63.75 ps | 1.47 ps |
| tt | attempt 1 | 177.8 mV | 85.9 to 86.8 % | 104.2 % | 63.79 ps | 60.96 ps | 61.65 ps | 63.60 ps | 1.54 ps |
| tt | attempt 4 | 177.8 mV | 92.7 to 93.2 % | 103.4 % | 63.78 ps | 61.01 ps | 61.45 ps | 63.76 ps | 1.49 ps |
| ss | before | 170.2 mV | 80.5 to 81.7 % | 102.6 % | 60.75 ps | 61.49 ps | 58.26 ps | 69.50 ps | 7.00 ps |
| ss | attempt 1 | 170.2 mV | 81.0 to 81.9 % | | 61.03 ps | 61.26 ps | 58.56 ps | 69.15 ps | 6.65 ps |
| ss | attempt 2 | 170.2 mV | 89.1 to 90.1 % | 102.2 % | 60.75 ps | 61.65 ps | 57.86 ps | 69.74 ps | 7.24 ps |
| ss | attempt 3 | 170.2 mV | 89.7 to 91.1 % | 102.6 % | 60.10 ps | 62.05 ps | 57.09 ps | 70.77 ps | 8.27 ps |
| ss | attempt 4 | 170.2 mV | 89.6 to 90.2 % | 102.7 % | 61.07 ps | 61.39 ps | 58.16 ps | 69.39 ps | 6.89 ps |
| ff | before | 179.5 mV | 88.3 to 89.4 % | 103.8 % | 63.31 ps | 62.56 ps | 61.84 ps | 62.29 ps | 0.81 ps |
| ff | attempt 1 | 179.5 mV | 88.8 to 89.5 % | 104.7 % | 62.74 ps | 63.12 ps | 61.35 ps | 62.79 ps | 1.15 ps |
| ff | attempt 4 | 179.5 mV | 94.5 to 95.0 % | 103.7 % | 62.24 ps | 63.65 ps | 60.74 ps | 63.37 ps | 1.76 ps |
| C4 | before | 135.6 mV | 76.1 to 77.5 % | 102.2 % | 69.27 ps | 55.11 ps | 64.72 ps | 60.90 ps | 7.39 ps |
| C4 | attempt 1 | 135.6 mV | 76.7 to 78.3 % | 103.5 % | 68.58 ps | 55.77 ps | 64.24 ps | 61.42 ps | 6.74 ps |
| C4 | attempt 4 | 135.6 mV | 87.0 to 88.0 % | 102.9 % | 68.15 ps | 56.27 ps | 63.82 ps | 61.76 ps | 6.23 ps |

The run of attempt 1 at ss was made before the deck read `i4m`. The spacing errors before agree with the pi bench of the clean-clone run within 0.07 ps at tt and ff, and read 7.00 against 6.51 ps at ss. The same deck with the duty loop of 7a6e70e gives the same figures at C4, since only the interpolator at the ports changed.

Attempt 1 adds gain and leaves the outputs where they were, which shows that the chains limit without it. It lowers the spacing error by 0.35 ps at ss and 0.65 ps at C4 and raises it by 0.07 ps at tt and 0.34 ps at ff, and adds two stages of delay to the receive clock path. Attempts 2 to 4 bring the outputs to about 90 % of the rail at ss. Attempts 2 and 3 raise the spacing error there. Attempt 4, the gain and the stronger outputs together, reaches 87 to 95 % of the rail at every corner and lowers the spacing error by 1.16 ps at C4 and 0.11 ps at ss, but raises it from 0.81 to 1.76 ps at ff, where the interpolator's INL is the largest of the three corners.
