# Logic of the data slice

## 1 Design

The logic trains and runs the 16 bits of the slice. It is synthesisable
SystemVerilog in `rtl/`, one module a file, clocked at 500 MHz on 16-bit words
for every bit. Each bit's data and scan demux outputs enter the logic through
a small FIFO written on that demux's own 1 GHz clock, and the transmit words
leave through a FIFO read on ser8's 1 GHz clock `ck1`. Every divided-clock
domain is reset asynchronously by the divider reset that also stops its clock.

The sequencer runs divider reset, clock detect, offset calibration, deskew
and word alignment, then mission mode. Every step has a time-out. A step that
times out sets its status bit and the sequencer stops in the state `FAILED`,
with the calibration switches open and every code held.

Bit order is the same everywhere. Bit 0 of a word is the first in time, a
16-bit word is two ser8 words (bits 7:0 first), and a demux word of four
decisions holds the earliest in bit 0.

## 2 Top level

The top level is `link_logic` with the parameter `BITS = 16`. A bus of `N`
signals a bit holds bit `b` in `[N*b + N-1 : N*b]`. Its ports are given in the
following table.

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | 500 MHz logic clock |
| `reset_n` | in | 1 | asynchronous reset of the `clk` domain, low active |
| `rx_divider_reset` | out | 1 | `rst` of every `rxbit`, high holds the RX dividers and stops `wd` and `ws` |
| `tx_divider_reset` | out | 1 | `rst` of `ser8`, high stops `ck1` |
| `rx_data_clock` | in | BITS | `wd` of each bit, 1 GHz |
| `rx_scan_clock` | in | BITS | `ws` of each bit, 1 GHz |
| `rx_even` | in | 4 x BITS | even demux outputs `e0` to `e3` |
| `rx_odd` | in | 4 x BITS | odd demux outputs `o0` to `o3` |
| `rx_scan` | in | 4 x BITS | scan demux outputs `s0` to `s3` |
| `cal` | out | BITS | `calsw` control, high puts both inputs of all three slicers of the bit on Vref |
| `trim_even`, `trim_odd`, `trim_scan` | out | 6 x BITS | trim DAC codes, offset binary, 32 gives no current |
| `scan_threshold` | out | 7 x BITS | scan DAC code, offset binary, 64 gives no current |
| `data_select`, `scan_select` | out | 4 x BITS | interpolator `sel3` to `sel0` |
| `data_weight`, `scan_weight` | out | 16 x BITS | interpolator `wt15` to `wt0` |
| `tx_clock` | in | 1 | ser8's `ck1`, 1 GHz |
| `tx_word` | in | 16 | core words at 500 MHz in mission mode |
| `tx_data` | out | 8 | ser8 inputs `d0` to `d7`, launched on the rising edge of `ck1` |
| `tx_pattern` | out | 2 | transmit source now selected (table in section 4) |
| `rx_word` | out | 16 x BITS | aligned received words |
| `rx_valid` | out | BITS | `rx_word` of the bit is aligned and valid |
| `trained` | out | 1 | sequencer in mission mode |
| `failed` | out | 1 | sequencer stopped on a time-out |
| `reg_address` | in | 8 | register address |
| `reg_write` | in | 1 | write strobe, one `clk` cycle |
| `reg_write_data` | in | 16 | write data |
| `reg_read_data` | out | 16 | read data of `reg_address`, registered, one cycle late |

ser8 takes its inputs between 50 and 350 ps after the rising edge of `ck1`
and captures them on the falling edge, so `tx_data` is launched from
registers on the rising edge.

Each demux word of a bit holds four consecutive decisions of one slicer. The
data FIFO writes `{o3, e3, o2, e2, o1, e1, o0, e0}` on each rising edge of
`wd`, which is eight consecutive bits in time, and the scan FIFO writes
`{s3, s2, s1, s0}` on each rising edge of `ws`.

## 3 Modules

The modules and their functions are given in the following table.

| module | function |
|---|---|
| `link_logic` | top level, one set of per-bit modules for each of the 16 bits |
| `regs` | register block of section 4 |
| `seq` | training sequencer with a time-out at every step |
| `ofscal` | offset calibration of one slicer by successive approximation, flag at the end of range |
| `deskew` | edge search with the scan slicer, data code at the circular midpoint of the even and odd eyes |
| `align` | word alignment over all 16 bit offsets on the alignment word |
| `prbs_generator` | PRBS7 and PRBS31, 16 bits a cycle |
| `prbs_checker` | PRBS7 and PRBS31 checker, 8 or 16 bits a cycle, one count a wrong bit |
| `scan` | margin scan over scan phase and threshold, counting disagreements with the data slicer |
| `picode` | 6-bit interpolator code to quadrant select and thermometer weights |
| `txfifo` | 16-bit words at 500 MHz to 8-bit ser8 words on `ck1` |
| `rxfifo` | one for each demux, written on its own 1 GHz clock, read at 500 MHz, reports its write clock seen |

### 3.1 picode

The code `k` selects quadrant `k / 16` and step `k mod 16`. The select lines
and the phase that each quadrant blends towards are given in the following
table. Weight unit `j` has moved when `j >= 16 - step`. Towards line a, `wt[j]`
is high when the unit has moved, towards line b when it has not.

| quadrant | codes | sel3 sel2 sel1 sel0 | blend | towards |
|---|---|---|---|---|
| 0 | 0 to 15 | 0 1 0 1 | i to q | b |
| 1 | 16 to 31 | 0 1 1 0 | q to ib | a |
| 2 | 32 to 47 | 1 0 1 0 | ib to qb | b |
| 3 | 48 to 63 | 1 0 0 1 | qb to i | a |

### 3.2 PRBS

PRBS7 is x[n] = x[n-7] xor x[n-6] and PRBS31 is x[n] = x[n-31] xor x[n-28].
The checker seeds its register from the first received bits, needs a run of
words without error to report lock, and then runs free, so that a wrong bit
counts once and a stream at the wrong phase keeps failing. Its 16-bit counter
saturates and clears on a write. A PRBS7 taken every second bit is PRBS7
again, so deskew checks the scan stream with an 8-bit PRBS7 checker.

### 3.3 Offset calibration

With `cal` high both inputs of all three slicers of a bit sit on Vref. A
higher trim code raises the slicer's threshold, so the search sets the bits
of the code from the most significant down and keeps a bit while the slicer
still decides high on at least half of the counted decisions. A final code of
0 or 63 flags the slicer as beyond trim range. The 48 slicers are calibrated
at the same time.

### 3.4 Deskew

Deskew steps the scan interpolator and checks the scan stream with the 8-bit
PRBS7 checker, so it needs neither the data slicer nor word alignment. It
locks at the first of codes 0, 8, ..., 56 whose window has no error. From the
lock it steps one code at a time, modulo 64, left and right to the first
failing code, never more than 31 codes out. A side without a failing code has
its edge at 31.5 codes from the lock. With E1 errors at the first failing
code f and E2 at the code beyond it, the edge is f - d (E1 / (E2 - E1)),
d the step's sign, held between the last passing and the first failing code,
and put halfway where E2 is not above E1. Edges are kept in quarter codes. The
centre is L + ((R - L) mod 64) / 2. The second eye is locked at codes 32 on
from the first centre, tried in the order 0, -4, +4, -8, +8, -12, +12 about
it. The data code is the circular mean of the first centre and the second
less 32 codes, rounded once, and the scan code is set to it.

The checker runs free while the code steps. The scan FIFO is recentred only at
a lock attempt, because a recentre drops or repeats decisions.

### 3.5 Word alignment

During alignment the transmitter sends the alignment word 0x0F35 in every
cycle. Its 16 rotations all differ. `align` looks for the bit offset r, 0 to
15, at which bits r to r + 15 of the last two received words equal the word,
and needs 8 words in a row at one offset. The offset covers the divider start
state, the FIFO half and the eye parity, since all of them shift the serial
stream by whole bits. Alignment runs after every code change of the data
interpolator.

### 3.6 Margin scan

The scan engine maps the eye of one bit while the data slicers run. For every
scan phase it recentres the scan FIFO, then compares scan decisions with the
data slicer's decisions at each of the candidate frame offsets with the scan
DAC at mid-eye, and keeps the offset with the fewest disagreements, because a
full turn of the scan phase costs the scan divider one 4 GHz cycle. It then
counts disagreements at every threshold of the scan for that phase. Each
point's count goes into a result queue of four entries that the host reads
through SCAN_POINT and SCAN_RESULT, and the engine waits while the queue is
full.

## 4 Registers

The registers are 16 bits wide and listed in the following table. Fields not
named read 0.

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CONTROL | rw | 0 start (writes 1 start training, reads 0), 1 prbs_check enable, 3:2 tx_source, 4 rx_order31, 5 code_override |
| 0x01 | STATUS | ro | 3:0 state, 4 trained, 5 failed, 11:8 time-out of clock detect, offset calibration, deskew, alignment |
| 0x02 | TIMEOUT | rw | time-out of every step in units of 256 `clk` cycles, reset 0x0100 |
| 0x03 | CLOCKS_SEEN | ro | bit b set when `wd` and `ws` of bit b were seen running |
| 0x04 | FLAG_EVEN | ro | even slicer of bit b beyond trim range |
| 0x05 | FLAG_ODD | ro | odd slicer beyond trim range |
| 0x06 | FLAG_SCAN | ro | scan slicer beyond trim range |
| 0x07 | DESKEW_FAIL | ro | bit b found no lock |
| 0x08 | ALIGN_FAIL | ro | bit b found no offset |
| 0x10 + b | CODES | rw | 5:0 data code, 13:8 scan code of bit b |
| 0x20 + b | TRIM_DATA | rw | 5:0 even trim, 13:8 odd trim of bit b |
| 0x30 + b | TRIM_SCAN | rw | 5:0 scan trim, 14:8 scan threshold of bit b |
| 0x40 + b | ALIGN | rw | 3:0 bit offset of bit b |
| 0x50 + b | PRBS_ERRORS | rw | error count of bit b, a write clears it |
| 0x60 | SCAN_CONTROL | rw | 3:0 bit, 4 start (reads busy), 5 done |
| 0x61 | SCAN_PHASE | rw | 5:0 first code, 13:8 last code, swept upward modulo 64 |
| 0x62 | SCAN_LEVEL | rw | 6:0 first threshold, 14:8 last threshold |
| 0x63 | SCAN_WINDOW | rw | decisions compared at each point |
| 0x64 | SCAN_POINT | ro | 5:0 phase index, 14:8 threshold index of the result at the head of the result queue, 15 head valid |
| 0x65 | SCAN_RESULT | ro | disagreements of the head result, saturating, a read takes the head off the queue |
| 0x66 | SCAN_FRAME | ro | frame offset chosen at the phase of the head result |

The sequencer states read in STATUS are given in the following table.

| state | name |
|---|---|
| 0 | IDLE |
| 1 | DIVIDER_RESET |
| 2 | CLOCK_DETECT |
| 3 | OFFSET |
| 4 | DESKEW |
| 5 | ALIGN |
| 6 | MISSION |
| 7 | FAILED |

The transmit sources of `tx_source` and `tx_pattern` are given in the
following table. The sequencer selects the PRBS7 during deskew and the
alignment word during alignment, and CONTROL's field in mission mode.

| value | source |
|---|---|
| 0 | core words `tx_word` |
| 1 | PRBS7 |
| 2 | PRBS31 |
| 3 | alignment word |

With `code_override` set, CODES, TRIM_DATA, TRIM_SCAN and ALIGN written by the
host drive the slice, and a start skips offset calibration, deskew and
alignment.
