# Offset search stopped at C4 on the trace of a near decision

**Block.** `slicer` with `trimdac` and `calsw`, in the offset search of the model and lane benches (`threshold_bands` in `blockruns/slicer.py`).

**Seen.** The model bench at the crossed corner C4 (`signoff sim benches/blocks/crossed.toml model --corner c4`) stopped in the offset search of the dvt 0 slicer on ebf972b, 48ce3f1 and 9316629, with "decisions after a low decision flip both ways between -1.4 and -1.2". The same search, called as `block_runs` calls it, stopped the same way on d4e26d7. Its second narrowing run stepped the pad through the levels of the following table, in mV from Vref. The decisions at -1.4 mV and at -1.2 mV each follow a low decision, and they cross by 0.2 mV against the search's tolerance of 0.1 mV.

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| level, mV | -3.6 | -3.6 | -1.4 | -1.2 | -1.0 | +1.2 | -1.0 | -1.2 | -1.4 |
| decision | low | low | high | low | high | high | low | low | high |

The low decision at -1.0 mV in cycle 6 was near. Its latch nodes ap and am sat at 320 to 325 mV from 70 to 110 ps after the source edge, and q fell 141.5 ps after it, once ck had begun to fall. The -1.2 mV of cycle 7 follows that decision.

**Cause.** The threshold after a decision moves with how firmly that decision was made, and the trim DAC holds that trace. The runs below came from a script outside the tree, started by `signoff sim` from a scratch configuration with the corners c4 and ss and the slicer bench's cells, on d4e26d7 (transistors). Each read level followed a firm high decision at +6 mV and one preceding level, and 21 to 29 read levels 0.05 mV apart gave the threshold after a low decision. The thresholds at C4 are given in the following table.

| level before the read, mV | -100 | -50 | -25 | -6 | -4 | -2.5 | -2.0 | -1.3 | -1.2 | -1.1 |
|---|---|---|---|---|---|---|---|---|---|---|
| its decision, ps after the source edge | 68.5 | 72.5 | 76.5 | 84.5 | 88.5 | 92.5 | 94.5 | 102.5 | 106.4 | 114.6 |
| threshold after it, mV | -1.775 | -1.725 | -1.725 | -1.675 | -1.625 | -1.625 | -1.575 | -1.525 | -1.475 | -1.425 |

The threshold after a high decision moved the same way, from -1.175 mV after +100 mV to -1.075 mV after +6 mV and -0.925 mV after -1.0 mV. At ss the threshold after a low decision was -1.375 mV after -6 mV and -1.175 mV after -0.9 mV, whose decision came 123.6 ps after the edge, so the trace is there too. Three preset levels of ±6 mV before each read showed no dependence on the second and third decisions back, within 0.1 mV.

Each candidate node was read 2 ps before the next source edge, after a near low decision and after a firm one at the same read level. The pad, Vref behind its 20 ohm and the clock chain up to ck agreed within 0.1 uV, and inp and inm within 3.3 uV. The slicer's tp, tn and tail lay 0.11, 0.50 and 0.79 mV lower after the near decision. In the trim DAC the node above the switched device of bit 2's stack on tn lay 2.0 mV lower, biaslow 0.30 mV higher and the source gates about 0.2 mV higher.

A stand-in of the same deck with the trim DAC as two ideal currents of 6.0 and 5.66 uA and 1.5 fF on tp and tn, a diagnosis outside the benches, gave a threshold after a low decision of 2.925 mV after every preceding level from -100 mV to 0.1 mV short of the threshold after a high decision. Read at 0.2 mV steps, its two thresholds lay 0.2 mV apart, against 0.6 mV with the real DAC. Every decision drives tp and tn to vdd, which takes the voltage off the stacks of eight of the DAC's lower bits, and their nodes then release charge into tp and tn in the next cycle, as much as the time that tp and tn spent high. With 1 pF on every stack node the two thresholds lay 0.15 mV apart, and with 1 pF on the bias nodes or on the source gates alone 0.55 and 0.65 mV. Such capacitors make the threshold follow the decisions of many cycles, so they only point to the node. The memory is in the stacks of the trim DAC.

**Fix.** In the lane every decision of a data slicer follows a data bit tens of mV from Vref, so the offset that the model reads is the threshold after a firm decision. Each read level of a threshold search now follows a preset cycle PRESET_MV outside the span or bracket, below it for a read after a low decision and above it for a read after a high one (`preset_sequence`). PRESET_MV is 50 mV, half the lane's least eye height at the data phase, 99.4 mV at ff, and the thresholds after a preceding level of 50 mV and of 100 mV lie within 0.05 mV. The tolerance of half the resolution is unchanged, and a decision history that is not monotonic after the presets still fails, as a unit test checks. A span run now takes 21 cycles in place of 12, and a narrowing run 13 in place of 9.

**Checked.** The untrimmed offsets of the three slicers, read by the same script as `block_runs` reads them, are given in the following table before the fix (d4e26d7) and after it (d282df2), in mV.

| corner | even, before | even, after | odd, before | odd, after | scan, before | scan, after |
|---|---|---|---|---|---|---|
| tt | 38.875 | 38.875 | -40.175 | -40.175 | -0.500 | -0.600 |
| ss | 38.550 | 38.250 | -40.575 | -40.775 | -0.925 | -1.200 |
| ff | 39.600 | 39.600 | -39.475 | -39.475 | 0.125 | 0.125 |
| C4 | stopped | 38.000 | stopped | -40.975 | stopped | -1.400 |

The model bench at tt on both commits gave the same trim codes (18, 46 and 32), data and scan codes (13), model eye (127 mV, 0.8084 UI), deskew error (8.073 ps), off-grid deskew error (7.212 ps) and timing margin (0.6538 UI). Only the RTL's deskew error of its 16 bits moved, from 5.396 to 5.311 ps. At ss both commits gave the same codes (19, 45 and 32, data code 9) and model eye (129.6 mV, 0.8017 UI), and the deskew error moved from 6.864 to 6.914 ps and the timing margin from 0.6445 to 0.6454 UI (`signoff sim signoff/maulinkmargin.toml model --corner ss`). The offset search at tt simulated 37.3 ns in 11 runs against 24.55 ns, and the trim DAC search 30.4 ns in 8 runs against 19.9 ns. `FARM_NGSPICE=0 MAULINK_JOBS=1 signoff sim benches/blocks/design.toml block_profile --corner tt` on both commits side by side, on CI's stock ngspice build, gave the same trim DAC step of 2.80556 mV, and the trim DAC and offset searches took 0.544 and 0.691 CPU minutes against 0.350 and 0.441, 0.44 CPU minutes more a corner in each model and lane bench. `signoff sim signoff/maulinkmargin.toml slicer --corner tt --at dvt=-0.04,0.04` on d282df2 printed offsets after trim of -2.525 and +0.925 mV at codes 46 and 17, as before.

**Not taken.** Two slicer changes were tried on the C4 deck of the table above. A 2-fin nmos across tp and tn on ckn left a threshold 0.10 to 0.15 mV higher after a near low decision than after a firm one, and 4-fin resets of tp and tn 0.10 mV. Neither removes the trace, which lives in the trim DAC, and a DAC whose stacks keep their voltage while tp and tn are high would change the trim DAC's transfer and every row that reads it. So the circuit stays as it is, and the trace of a near decision, 0.20 to 0.25 mV at ss and C4, is listed among the finds of `signoff/pending`.
