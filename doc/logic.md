# Logic of the data slice

## 1 Design

The logic trains and runs the 16 bits of the slice. It is synthesisable
SystemVerilog in `rtl/`, one module a file, clocked at 500 MHz on 16-bit words
for every bit. Each bit's data and scan demux outputs enter the logic through
a small FIFO written on that demux's own 1 GHz clock, and the transmit words
leave through a FIFO read on ser8's 1 GHz clock `ck1`. Every divided-clock
domain is reset asynchronously by the divider reset that also stops its clock.

Each end sends on its own transmit schedule of fixed windows, and its
receiver trains on what the far end sends in the same windows. A start stops
this end's forwarded clock for a time, and then the transmitter sends PRBS7
in the calibration and deskew windows, the alignment word in the alignment
window and CONTROL's source after it. The sequencer runs divider reset, clock
detect and offset calibration in the first window, deskew in the second and
word alignment in the third, each from a guard after its window opens, then
mission mode. A step that has not ended a guard before its window closes
times out, sets its status bit and stops the sequencer in the state `FAILED`,
with the calibration switches open and every code held, while the
transmitter keeps its schedule. An end whose receive clock stops leaves any
state and restarts its own schedule when the clock returns, so that a start
of either end restarts both.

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
| `clock_enable` | out | 1 | `d1` of the clock lane's mux in `txclk`, low stops the forwarded clock |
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

`clock_enable` drives the port `en` of the clock lane's transmitter `txclk`,
which its mux selects while the 4 GHz clock is high, so the pad stays low
while it is low. It changes on `clk`, at any phase of the 4 GHz clock, and
a change while that clock is high shortens one pulse. The block deck
`blk_txclk` drives `en` through 100 ohm with 15 ps edges, low at 4.1 ns and
high at 6.1 ns, both while the clock is high (`signoff sim
benches/blocks/design.toml blk_txclk --corner tt`, transistors). Its figures
at the far end of the trace on commit c10d9e7, and those of the deck of
commit 9ef1757, whose mux took vdd in place of `en`, are given in the
following table. The figures with `en` high agree with those of 9ef1757
within 0.001 ps and 0.001 mW.

| figure, far end | 9ef1757, 3 to 4 ns | `en` high, 3 to 4 ns | 2 ns after the return, 8.1 to 9.1 ns |
|---|---|---|---|
| swing | 180.213 mV | 180.213 mV | 180.135 mV |
| high time | 127.314 ps | 127.315 ps | 127.114 ps |
| period | 249.971 ps | 249.971 ps | 249.956 ps |
| duty error | 2.329 ps | 2.329 ps | 2.136 ps |
| predriver and driver power | 1.531 mW | 1.531 mW | - |

While `en` is low the far end stays at or below 9.69 mV, against a mid-swing
of 115.4 mV, from 4.6 ns until the return. The first rise after the return
crosses mid-swing 105.2 ps after `en` does.

The lane deck and the `blk_rxclk_lane` block deck hold `en` high through
100 ohm from a static source. At tt `blk_rxclk_lane` read a quadrature
spacing error of 1.473 ps and a pad swing of 177.79 mV on commit e3dd1ea,
against 1.474 ps and 177.79 mV with the deck of 9ef1757. The lane transient
alone on commit e3dd1ea (`make lane-transient CORNER=tt
CODES=18,46,32,14,14`, transistors) compared 136 bits with no error and read
an eye height of 125.1 mV, an eye width of 0.8222 UI and 0.3401 pJ/bit, the
figures of the README's tt column.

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
| `seq` | training sequencer, each step inside its window, receive clock loss and return |
| `txsched` | transmit schedule of windows on this end's own timer, forwarded clock stop |
| `ofscal` | offset calibration of the 48 slicers by successive approximation, one controller for all bits, flag at the end of range |
| `deskew` | edge search with the scan slicer of all bits in lock step, data code at the circular midpoint of the even and odd eyes |
| `deskew_bit` | PRBS7 checker, walk and edge state of one bit in deskew |
| `deskew_centre` | edge, centre and data code of the bit that deskew serves |
| `align` | word alignment over all 16 bit offsets on the alignment word, one search serving the bits in turn |
| `prbs_generator` | PRBS7 and PRBS31, 16 bits a cycle |
| `prbs_checker` | PRBS7 and PRBS31 checker, 8 or 16 bits a cycle, one count a wrong bit, one 16-bit checker on the bit that PRBS_SELECT names |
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

The generator puts out the word of the current cycle from a history of 31
bits, which both orders keep, so a change of order continues the stream
without a restart. The checker seeds on the first 7 or 31 bits after a reset
or a `restart`, and a restart in the cycle of a valid word takes that word as
the first of the seed. The bits of the seeding word that follow the seed are
checked. `locked` is high after 4 valid words in a row without error, the word
that completes the seed counting. A `clear` drops the count so far, and the
errors of the word in its own cycle still count. `errors`, `seeded` and
`locked` change on the clock edge of their valid word.

### 3.3 Offset calibration

With `cal` high both inputs of all three slicers of a bit sit on Vref. A
higher trim code raises the slicer's threshold, so the search sets the bits
of the code from the most significant down and keeps a bit while the slicer
still decides high on at least half of the counted decisions. A final code of
0 or 63 flags the slicer as beyond trim range.

One `ofscal` calibrates every bit. It holds the slicer in turn, the bit of
the code under trial and the settle and count timers, and each bit keeps one
counter of ones. The bits calibrate their even, odd and scan slicers one
after the other, all 16 bits in lock step. The trial code is written into the
slicer's trim register of section 4, which drives the trim DAC, so the
register always holds the code in use.

The even slicer's decisions are bits 0, 2, ..., 14 of the bit's data FIFO
word, the odd slicer's bits 1, 3, ..., 15, and the scan slicer's the 8 bits of
its scan FIFO word. A slicer's turn starts with one cycle that sets its code
to 32. After each trial code `ofscal` waits 16 `clk` cycles for the FIFO and
the trim DAC, then counts the ones of 64 decisions and keeps the bit on 32 or
more. The counter of ones stops at 32. The six trials of a slicer take 156
cycles, and the three slicers 471 cycles. A slicer keeps its code until its
turn, 32 before the first calibration. Host writes of the trim codes are
ignored while calibration runs. The scan DAC sits at 64 while the slicers are
calibrated.

### 3.4 Deskew

Deskew steps the scan interpolator of every bit and checks its scan stream
with an 8-bit PRBS7 checker, so it needs neither the data slicer nor word
alignment. Each bit locks at the first of codes 0, 8, ..., 56 whose window has
no error. From the lock it steps one code at a time, modulo 64, left and right
to the first failing code, never more than 31 codes out. A failing code whose
next code out counts no error lies inside the eye, because one noise error
there would otherwise end the side next to a lock at the eye's edge, and the
search goes on from that next code. A side without a failing code has its
edge at 31.5 codes from the lock. With E1 errors at the first failing code f
and E2 at the code beyond it, the edge is f - d (E1 / (E2 - E1)), d the step's
sign, held between the last passing and the first failing code, and put
halfway where E2 is not above E1. Edges are kept in quarter codes. The centre
is L + ((R - L) mod 64) / 2. The second eye is locked at codes 32 on from the
first centre, tried in the order 0, -4, +4, -8, +8, -12, +12 about it. The
data code is the circular mean of the first centre and the second less 32
codes, rounded once, and the scan code is set to it.

All bits run in lock step under one controller. Every bit's scan code is its
own base code plus a step offset that all bits share. The base and the offset
of each phase are given in the following table.

| phase | base of a bit | shared offset |
|---|---|---|
| lock attempts of the first eye | 0 | 0, 8, ..., 56 |
| lock attempts of the second eye | 32 codes on from the bit's first centre | 0, -4, +4, -8, +8, -12, +12 |
| edge search | the bit's lock | the distance out, negative on the left |
| walk to the data code | the data code | 0 |

A bit that locks holds its code while the others try later codes. All bits
step together, and a side ends when every bit has found its edge or the walk
has reached 31 codes. A bit whose side has ended walks on with the others and
counts nothing. A bit that fails holds its code, and the others go on.

The parts of deskew are given in the following table.

| module | instances | holds |
|---|---|---|
| `deskew` | 1 | state machine, lock attempt, eye and side, distance out, settle and word counters, the bit served by the arithmetic |
| `deskew_bit` | one a bit | PRBS7 checker, error count of one window, scan code, base code, lock and side state, E1 and the failing distance, left edge, first centre, `done` and `failed` |
| `deskew_centre` | 1 | no state, the edge, centre, opposite code and data code of the bit served |

At every code of an edge search the scan interpolators move one code and
settle for 16 `clk` cycles, and the count starts 4 cycles later, after the
scan FIFO's latency. It clears the error count of every bit still searching
and counts the errors of 128 decisions, 16 scan words, in cycles where each
of those bits' FIFOs holds a valid word, so that every bit counts the same
decisions. A code of an edge search takes 40 cycles. A bit that stops
counting keeps its last count, which is E2, or E1 for a failing code 31 out.

A lock attempt recentres the scan FIFO of each bit not yet locked, waits 16
cycles, restarts those bits' checkers, waits until they have seeded and 16
cycles more, and counts. A locked bit is neither recentred nor restarted,
because a recentre drops or repeats decisions and its free-running checker
would then fail at every code. A window holding a word of eight zeros fails
the attempt, because a stream of zeros seeds the checker with zeros and then
counts no error. Between counts the codes walk one code a step with 16 cycles
of settling after each, and after the left edge every bit walks back to its
lock before the right side, so that no checker sees a jump of phase.

After each side the controller gives the bits to the edge and centre
arithmetic one a cycle, 16 cycles a side. After the left side a bit keeps its
left edge. After the right side the arithmetic gives the eye's centre, which
a bit keeps after the first eye, taking 32 codes on from it as its base. After
the second eye the bit takes the data code as its base. The edge needs no
divider. With n the number of the values 1, 3, 5 and 7 times E2 - E1 that 8 E1
reaches, the left edge is 4f + n quarter codes. With n the number that 8 E1
passes, the right edge is 4f - n. Both are the model's rounding of the edge x
to floor(4x + 1/2) on unwrapped codes. Centres are kept in eighth codes and
the mean in sixteenth codes, so nothing is rounded before the data code.

A bit fails when no lock attempt of an eye passes or when neither side of an
eye has a failing code. A failed bit raises `failed` with `done` at once and
holds its scan code. The other bits walk to their data codes and raise `done`
together. Each phase lasts as long as its slowest bit. By the state
machine's cycle counts a step with every lock attempt used and every side
walked to 31 codes takes about 10,900 `clk` cycles. The engines before the
lock step took about 12,000 at most.

The length and size of deskew are given in the following table. The lengths
are those of the DESKEW state on the logic bench's training case, 16 bits on
the tt model, which `sequence_order` logs from its STATUS reads to within 3
cycles (`make logic`, RTL in Icarus around the model). The figure of 9ef1757
comes from a copy of it with the logging of 88f39a7. The cells come from
Yosys with `read_slang`, `synth`, `dfflibmap` and `abc` on the asap7 SS RVT
Liberty of the stock flow, which maps the whole logic of 9ef1757 to 69,149
cells with 10,495 flip-flops.

| figure | 16 engines, 9ef1757 | lock step, 88f39a7 |
|---|---|---|
| DESKEW on the training case | 4,680 cycles | 5,082 cycles |
| cells of deskew, 16 bits | 16 x 1,254 = 20,064 | 7,642 |
| flip-flops of deskew, 16 bits | 16 x 139 = 2,224 | 1,105 |
| area of deskew, 16 bits | 2,744 um2 | 1,110 um2 |
| one `deskew_bit` alone | - | 473 cells, 67 flip-flops |
| `deskew_centre` alone | - | 422 cells |
| `link_logic` | 69,149 cells | 56,312 cells |

### 3.5 Word alignment

During alignment the transmitter sends the alignment word 0x0F35 in every
cycle. Its 16 rotations all differ. One search in `align` serves the 16 bits
in turn from bit 0. It looks for the bit offset r, 0 to 15, at which bits r to
r + 15 of the bit's last two received words equal the word, and needs 8 words
in a row at one offset. The offset covers the divider start state, the FIFO
half and the eye parity, since all of them shift the serial stream by whole
bits. Alignment runs after every code change of the data interpolator.

A word that matches at no offset, or at another offset than the words before
it, hands the search to the next bit not yet aligned, so that a bit without
the alignment word holds up no other bit. Alignment of 16 bits that receive
the word takes 128 cycles.

The alignment word overlaps no shift of itself, so one pair of words matches
at one offset at most. On the clock edge of the eighth matching word the
search writes the offset into the bit's ALIGN register and raises the bit's
`done`. Each bit keeps its last word and a barrel shift, which frames the
bit's words at the offset in its ALIGN register in every state. `aligned_word`
and `aligned_valid` are registered and follow their valid word by one cycle.

### 3.6 Margin scan

The scan engine maps the eye of one bit while the data slicers run. For every
scan phase it recentres the scan FIFO, then compares scan decisions with the
data slicer's decisions at each of the candidate frame offsets with the scan
DAC at mid-eye, and keeps the offset with the fewest disagreements, because a
full turn of the scan phase costs the scan divider one 4 GHz cycle. It then
counts disagreements at every threshold of the scan for that phase. Each
point's count goes into a result queue of four entries that the host reads
through SCAN_POINT and SCAN_RESULT.

The engine drives the selected bit's scan code and scan threshold while
SCAN_CONTROL reads busy. It walks the scan code one code a step from the bit's
scan code in CODES to the first code, upward to the last, and back at the end,
with 16 `clk` cycles of settling after every step, recentre and threshold.
The thresholds of a phase run upward from the first to the last, and a last
below the first gives the first alone.

The frame offsets are 0 to 63. The engine holds the selected bit's data
words of the two cycles before and its scan words of this cycle and the three
before. Offset 16w + s, with w from 0 to 3 and s from 0 to 15, compares scan
decision i of the scan word of w cycles before with bit s + 2i of the two data
words, the earlier in bits 0 to 15. Offset r thus pairs scan decision i with
bit 2i + r - 32 of the data word of the scan word's own cycle, and the 64
offsets cover both eye parities and a scan word from 32 bits late to 31 bits
early against the data word. Each offset is compared over 64 decisions at
threshold 64, one offset after the other, and a tie goes to the lower offset.
The comparison needs traffic that differs from its own shifts, which a
scrambled or PRBS stream gives.

The offset chosen for a scan word whose decisions are the even bits of one
data word is given in the following table, by the cycle of that data word.
The held words move on every cycle, since a FIFO keeps its words valid from a
recentre to the next divider reset, and a point counts only the cycles in
which both FIFO words are valid.

| data word matching the scan word | scan word against the data word | frame offset |
|---|---|---|
| one cycle before the scan word's | one word, 16 bits, late | 16 |
| the scan word's cycle | same cycle | 32 |
| one cycle after the scan word's | one word early | 48 |

Each point counts the disagreements of SCAN_WINDOW decisions, rounded up to
whole scan words of 8 and one word at least, and the count saturates at
0xFFFF. The data decisions are the raw FIFO words, so the scan needs no word
alignment. A start clears the result queue. A start during a training step is
ignored, and a training start stops a running scan.

The points in the result queue belong to one phase and share its scan code
and frame offset, and their thresholds follow each other. The engine waits
while the queue is full, and the first point of the next phase waits until
the host has emptied the queue, so a scan of more than one phase needs the
host to read the results while it runs. The points of the last phase stay in
the queue after the scan ends.

### 3.7 FIFOs

Each `rxfifo` holds `DEPTH` entries, a power of two of at least 8, and reads
two of them in every `clk` cycle. Its write pointer reaches `clk` in Gray code
through two registers, so the synchronised pointer lags the write pointer by
the 4 entries written in those two cycles. A recentre puts the read pointer
`DEPTH / 2` entries behind the write pointer itself, which is `4 - DEPTH / 2`
entries from the synchronised pointer and none at `DEPTH = 8`. The first pair
leaves one cycle after the recentre with `read_valid`. The divider reset
`write_reset` also clears the read side, so `read_valid` stays low from a
divider reset to the next recentre and `write_seen` to the next move of the
write pointer.

The read margins follow from the write times. Entry e is written at e + d ns,
d the phase of the write clock against `clk` between 0 and 1 ns, and `clk`
rises at every even nanosecond. A recentre at edge n takes the pointer that
the synchroniser sampled at edge n - 2, which counts 2n - 4 entries, or one
more when a write falls on that edge. With the read pointer K entries ahead of
that count, the pair read at edge n + j holds entries 2n - 4 + K + 2j - 2 and
the one after it. The later entry is then 5 - K - d ns old and the earlier
one is written again D + K - 6 + d ns after the read, D being the depth. The
margins at the worst phase are given in the following table.

| depth | K | read after the write | read before the next write |
|---|---|---|---|
| 8 | 0 | at least 4 ns | at least 2 ns |
| 4 | 3, the best split | at least 1 ns | at least 1 ns |

The two margins add up to D - 2 ns at any K. The read side must hold the read
path from the storage flip-flops through the read multiplexer, taken here as
0.2 ns at ss until the flow times it. Both sides must hold the move of the
write clock after a recentre, up to 125 ps from a host write of a data code
(half a turn of the interpolator) and about 15 ps from temperature, and the
difference between the insertion delays of the divided clocks and `clk`. The
left-over for that difference is given in the following table.

| depth | left for the insertion delays, read side | left, write side |
|---|---|---|
| 8 | 3.66 ns | 1.86 ns |
| 4 | 0.66 ns | 0.86 ns |

The insertion delays are not known before the flow places the clock trees,
so no margin can be stated for depth 4, and both FIFOs stay at depth 8.
Reads keep any pair of entries, because a read of even-aligned pairs gives up
1 ns at half the write clock's phases.

The synchronised pointer of a running write clock moves in every `clk`
cycle, and `write_moving` is high in each cycle in which it moved.

`txfifo` holds 4 words. After `tx_reset` falls, `ck1` fills a two-register
synchroniser of the write pointer on its first two edges, places the read side
2 words behind the write pointer on its third, and launches bits 7:0 of that
word on its fourth. `tx_data` is 0 until then. At every start phase a word is
read at least 3 ns after its write and at least 2 ns before its place is
written again.

### 3.8 Transmit schedule

`txsched` sends each end's training traffic on its own timer, whatever its
receiver does. A start holds `clock_enable` low for STOP cycles, which stops
the forwarded clock at the clock lane's mux while the data lanes keep
running, and resets ser8's divider in its first 16 cycles. The windows open
when the sequencer opens them, at the end of STOP or later (section 3.9), and
follow each other without a gap. Their lengths are given in the following
table. WINDOW_CAL, WINDOW_DESKEW, WINDOW_ALIGN and GUARD are taken at every
start and at every opening of the windows, so that a host write during an
attempt changes only the next.

| window | length | transmitter sends | receive steps |
|---|---|---|---|
| 0 calibration | WINDOW_CAL x 16 | PRBS7 | divider reset, clock detect, FIFO recentre, offset calibration |
| 1 deskew | WINDOW_DESKEW x 16 | PRBS7 | deskew of all bits |
| 2 alignment | WINDOW_ALIGN x 16 | alignment word 0x0F35 | settle, data FIFO recentre, settle, word alignment |
| 3 mission | without end | CONTROL's tx_source | mission mode |

From a start to the opening of window 0 the transmitter sends PRBS7. Before
the first start, and in every window with `code_override` set, it sends
CONTROL's source. The first step of each window starts GUARD cycles after the
window opens, and a step that has not ended when GUARD cycles are left in its
window times out. Mission mode starts GUARD cycles after window 3 opens,
when the far end sends core words too.

### 3.9 Start, loss and return

A start is a host write of CONTROL.start, or an automatic retry after a
time-out while CONTROL.retry is set, at most RETRY.retries times after the
last host start. The sequencer takes a host start in IDLE, MISSION, FAILED
and CLOCK_LOST. A start goes to STOP, which stops this end's forwarded clock
and resets the receive dividers in its first 16 cycles.

The receive clock is judged from the receive FIFOs of the data slicers,
whose write clocks the forwarded clock drives. While `rx_divider_reset` is
low, from 4 cycles after it falls, the clock is lost when no bit's
synchronised write pointer has moved for 8 cycles (LOSS), and present again
once one has moved in 8 cycles in a row (RETURN). While the dividers are
held, and for those 4 cycles, the clock is neither lost nor present. A lost
clock sends every step and mission mode to CLOCK_LOST, with `rx_valid` low,
while the transmitter keeps its schedule. In CLOCK_LOST a return opens the
windows again from window 0, with the receive steps from divider reset, and
this end's forwarded clock keeps running. The wait ends as a clock detect
time-out after WINDOW_CAL x 16 - GUARD cycles. FAILED stays on a present
clock and restarts on a return after a loss.

During its own STOP an end only records whether its receive clock is
present. At STOP's end it opens its windows if the clock is present, and
otherwise waits in CLOCK_LOST for the return, so it opens them at the later
of STOP's end and the return. A wait that times out with the windows not yet
open opens them, so that the transmitter still ends in window 3.

The two ends' windows therefore open within a start skew S of each other,
counted here from the edge E on which one end's STOP ends and its
`clock_enable` rises. That end's receive clock, from the far end, runs, so
it opens its windows on edge E + 1. The far end's clock path takes 254 to
492 ps from the pad and its ÷4 divider at most 1 ns more, so its first write
clock edge falls before edge E + 1, or before E + 2 when it meets that edge.
The Gray pointer then crosses two synchroniser registers (E + 2), the
sequencer registers the move (E + 3), counts RETURN = 8 moves in a row
(E + 11) and opens its windows on the next edge (E + 12). S is therefore
11 cycles, 12 when the first write clock edge misses edge E + 1. Two ends
whose STOPs overlap each wait for the other's return, and the one whose
STOP ends later opens on its own STOP's end or on the return, whichever is
later, so their skew stays within the same bound. The datasheet states S as
16 cycles, and GUARD's reset value of 64 cycles holds it four times over.

### 3.10 Shortest windows

A step starts one cycle after GUARD cycles of its window and must end a
cycle before GUARD cycles are left, so a window of W cycles holds a step of
L cycles when W >= 2 x GUARD + L + 1. The benches write their windows at
every start from one table, `WINDOWS` in `cosim/harness.py`, and the
registers' reset values hold the longest steps of today's engines.

The steps' lengths were counted on the RTL in Icarus around the model by
`python3 benches/step_cycles.py` on the merge of the schedule, the lock-step
deskew, the shared offset calibration and alignment search and the scan
engine (1cf43db), with the reset windows, on the logic bench's training case
at tt and on the model bench's 16 grid skews and the lane bench's 16 bits
without skew at tt and ff. The repository holds no model case of ss, whose
eyes were not counted. The worst length of each step and the windows are
given in the following table.

| window | step | worst length | bench of the worst | shortest window | benches' window |
|---|---|---|---|---|---|
| calibration | divider reset to the last trim code | 496 cycles | all five alike | 625 cycles | 40 units, 640 cycles |
| deskew | deskew's start to the codes' load | 5,525 cycles | crosswise retry | 5,654 cycles | 376 units, 6,016 cycles |
| alignment | first settle to the last offset | 259 cycles | all five alike | 388 cycles | 25 units, 400 cycles |

From reset every scan code starts at 0, and the deskew step took at most
5,122 cycles on the five trainings above. A restart or a retry starts from
the codes that the last training left, and the scan codes first walk to the
lock candidates one code a step, so the crosswise bench's restart in mission
mode and retry after a time-out took 5,406 and 5,525 cycles (logic bench's
crosswise groups on 06eac41 with a deskew window of 420 units). The deskew
window keeps 362 cycles beyond the shortest, because a retrain can start
from any code and the deskew length moved by tens of cycles between runs
whose noise fell on other decisions, and the ss eyes were not counted. With
these windows every one of the five trainings reached mission mode
(`python3 benches/step_cycles.py --windows benches`).

A training from the start to mission mode takes STOP + 1 + 16 x (WINDOW_CAL
+ WINDOW_DESKEW + WINDOW_ALIGN) + GUARD + 1 cycles whatever the eyes, 7,250
cycles (14.5 us) at the benches' windows. On the logic bench's training case
the sequencer of commit 9ef1757, whose steps followed each other without
windows, took 5,001 cycles (10.0 us) from leaving IDLE to MISSION, counted by
the same script on its own tree.

## 4 Registers

The registers are 16 bits wide and listed in the following table. Fields not
named read 0.

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CONTROL | rw | 0 start (writes 1 start training, reads 0), 1 prbs_check enable, 3:2 tx_source, 4 rx_order31, 5 code_override, 6 retry |
| 0x01 | STATUS | ro | 3:0 state, 4 trained, 5 failed, 11:8 time-out of clock detect, offset calibration, deskew, alignment, 12 receive clock present, 13 windows open, 15:14 transmit window |
| 0x02 | RETRY | rw | 3:0 retries after time-outs, reset 3, 11:8 retries made since the last host start (ro) |
| 0x03 | CLOCKS_SEEN | ro | bit b set when `wd` and `ws` of bit b were seen running |
| 0x04 | FLAG_EVEN | ro | even slicer of bit b beyond trim range |
| 0x05 | FLAG_ODD | ro | odd slicer beyond trim range |
| 0x06 | FLAG_SCAN | ro | scan slicer beyond trim range |
| 0x07 | DESKEW_FAIL | ro | bit b found no lock or no edge, or did not finish |
| 0x08 | ALIGN_FAIL | ro | bit b found no offset |
| 0x0A | WINDOW_CAL | rw | 9:0 calibration window in units of 16 `clk` cycles, reset 64 |
| 0x0B | WINDOW_DESKEW | rw | 9:0 deskew window in units of 16 `clk` cycles, reset 768 |
| 0x0C | WINDOW_ALIGN | rw | 9:0 alignment window in units of 16 `clk` cycles, reset 32 |
| 0x0D | GUARD | rw | 7:0 guard at both ends of a window in `clk` cycles, reset 64 |
| 0x0E | STOP | rw | 7:0 forwarded clock stop at a start in `clk` cycles, reset 128 |
| 0x10 + b | CODES | rw | 5:0 data code, 13:8 scan code of bit b, reset 0x0000 |
| 0x20 + b | TRIM_DATA | rw | 5:0 even trim, 13:8 odd trim of bit b, driving the trim DACs, reset 0x2020 |
| 0x30 + b | TRIM_SCAN | rw | 5:0 scan trim, driving the trim DAC, 14:8 scan threshold of bit b, reset 0x4020 |
| 0x40 + b | ALIGN | rw | 3:0 bit offset of bit b, framing its received words |
| 0x50 | PRBS_ERRORS | rw | error count of the bit that PRBS_SELECT names, a write clears it |
| 0x51 | PRBS_SELECT | rw | 3:0 bit whose aligned words the checker checks, a write seeds the checker on that bit again and clears PRBS_ERRORS |
| 0x60 | SCAN_CONTROL | rw | 3:0 bit, 4 start (reads busy), 5 done |
| 0x61 | SCAN_PHASE | rw | 5:0 first code, 13:8 last code, swept upward modulo 64, reset 0x3F00 |
| 0x62 | SCAN_LEVEL | rw | 6:0 first threshold, 14:8 last threshold, reset 0x7F00 |
| 0x63 | SCAN_WINDOW | rw | decisions compared at each point, reset 0x0400 |
| 0x64 | SCAN_POINT | ro | 5:0 scan code, 14:8 scan threshold of the result at the head of the result queue, 15 head valid |
| 0x65 | SCAN_RESULT | rw | disagreements of the head result, saturating, a write takes the head off the queue |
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
| 8 | STOP |
| 9 | CLOCK_LOST |

A training goes from IDLE through STOP, DIVIDER_RESET, CLOCK_DETECT, OFFSET,
DESKEW and ALIGN to MISSION. `rx_divider_reset` is high from reset to the
first start, in the first 16 cycles of STOP and for 16 cycles in
DIVIDER_RESET, which starts GUARD cycles after window 0 opens.
`tx_divider_reset` is high from reset to the first start and in the first 16
cycles of STOP. CLOCK_DETECT waits until the write clocks of all 32 receive
FIFOs were seen, recentres every FIFO and waits for every `read_valid`.
OFFSET follows at once, raises `cal` on all bits and runs the three
calibrations of every bit. DESKEW starts the deskew of all bits GUARD cycles after window 1
opens. ALIGN applies the codes from deskew at once, and from GUARD cycles
after window 2 opens it waits 64 cycles, recentres every data FIFO, waits 64
cycles more and starts the alignment search. The data FIFOs are recentred
there because a jump of the data code can slip the data divider by a clock
cycle. A step that ends early waits in the state of the next, and the
sequencer goes to MISSION GUARD cycles after window 3 opens. `rx_valid` is
high in MISSION only.

A step times out when GUARD cycles are left in its window or its window has
closed. It then sets its bit of STATUS and goes to FAILED, or to STOP for a
retry. Offset calibration writes each trial code into its trim register and
word alignment each offset into its ALIGN register as it finds it. The
registers take the deskew codes in the last cycle of DESKEW, on a time-out
too once deskew has started, so that FAILED holds every code with `cal` low. A bit whose deskew failed holds
DESKEW until its time-out, which sets its DESKEW_FAIL bit, and a bit not
aligned at the time-out sets its ALIGN_FAIL bit. A flagged slicer does not
stop training. A start and every opening of the windows clear the time-out
bits, DESKEW_FAIL and ALIGN_FAIL.

The transmit sources of `tx_source` and `tx_pattern` are given in the
following table. The transmit schedule selects PRBS7 from a start to the
alignment window and the alignment word in it (section 3.8), and CONTROL's
field before the first start, in the mission window and with
`code_override` set.

| value | source |
|---|---|
| 0 | core words `tx_word` |
| 1 | PRBS7 |
| 2 | PRBS31 |
| 3 | alignment word |

Outside the training steps CODES, TRIM_DATA, TRIM_SCAN and ALIGN drive the
slice and the framing, and a host write takes effect at once. Training loads
them with its results, so they read the codes in use. With `code_override`
set, every bit's words are valid at the offset in ALIGN, no training step
drives the slice, and a start skips offset calibration, deskew and alignment
and goes to MISSION after clock detect.
Every slice control leaves the logic from a register, so that no
combinational glitch reaches a DAC or an interpolator. The trim registers
drive the trim DACs themselves. The interpolator selects and weights and the
scan threshold, which training and the margin scan switch, leave through
registers of their own.

The error count of PRBS_ERRORS is kept by one checker on the aligned words of
the bit that PRBS_SELECT names. The checker seeds again on a write of
PRBS_SELECT, when `prbs_check` is set and when `rx_order31` changes, so that
the bits are checked one after the other, each seeded while its decisions
are right.

## 5 Logic bench

The logic bench runs `link_logic` under Icarus with cocotb in two benches.
The single-end bench holds one `link_logic` against an emulation of its 16
receive bits and ser8, whose far end is the logic's own transmitter. The
crosswise bench holds two, ends A and B, each receiving what the other sends
(section 5.2). `make logic` and the sign-off bench `logic` run both, and
print `failures`, `passed`, `reset_unknowns`, `cells`, `flops`, `area_um2`
and `cpu_minutes`. The cases run in six Icarus processes side by side, four
of the single-end bench and two of the crosswise bench, or as many as
`MAULINK_JOBS` allows. The training cases of the single-end bench share one
slice trained by the first of them, and each crosswise process trains its
link in its first case.

The cell count maps `link_logic` with Yosys on the asap7 SS RVT cells as the
stock flow's synthesis does at `CORNER = WC`, with its adder, latch and
flip-flop maps, its cells that must not be used and its ABC script at a
2000 ps period (`rtl/cells.tcl`, `make cells`). It runs beside the cases in
the first process that a case group leaves. A synthesis that fails, or a
latch among the cells, fails the bench.

### 5.1 Lane emulation

The emulation takes a model case and a skew for each bit. For every bit,
slicer and interpolator code it holds the slicer input at 127 samples of a
PRBS7 pattern sent from the far end, with the crosstalk of two neighbours
sending their own PRBS7. It decodes each interpolator code from the select
lines and weights, and a turn of the code circle moves the samples by a
clock period. A decision within six noise sigmas of its threshold takes
Gaussian noise of 2 mV rms.

The transmitted stream reaches the receive bits through ser8 and a loopback
of 24 to 39 bits, different for each bit. Its bits pass through the same
tables at the code in use, so the alignment, PRBS and core-word cases see
the bit errors of a data code off the eye centre as silicon would. A
decision of serial bit k takes the window of bits k - 5 to k + 1. Every
window of seven bits except seven zeros occurs once in a PRBS7 period, so
the table sample whose pattern holds the same window gives the slicer input.
Seven zeros take the settled low level. The bit that a slicer decides moves
with the code as the table's samples do.

Each net turn of the data interpolator code moves the decided bits two bits
closer to those that ser8 has just written, against a loopback of at least 24
bits. The cases keep the net turn within one either way, and the bench has no
check of it.

The source of each bit's received decisions is given in the following table.
The bench's `loopback` control is low unless a case sets it. Its `scan_lead`
control, 0 unless a case sets it, gives every scan decision the pattern bit
that many 4 GHz periods later, so that the scan word leads the data word.

| condition | received decisions |
|---|---|
| `cal` high | both inputs on Vref, the slicer's residual offset against its trim |
| PRBS7 selected, `loopback` low | far-end PRBS7 through the tables, as in deskew and the margin scan |
| alignment word, core words or PRBS31 selected | transmitted stream through the tables |
| PRBS7 selected, `loopback` high | transmitted stream through the tables |

PRBS7 from the transmitter sees exactly the tables' slicer inputs. Other
traffic sees the intersymbol interference of its seven-bit window and the
crosstalk at the pattern position that holds the window, not the link
model's waveform for that traffic.

The receive clocks run while the transmitting end's `clock_enable` is high
and the bench's `forward_hold` is low, and stop with the forwarded clock. A
return starts the receive dividers in the start states of a divider reset's
release. Silicon keeps their states over a stop, but an end resets its
dividers before it trains again (section 3.9). In the single-end bench the
emulation's `clock_enable` is tied high, because the far end that the
logic's own transmitter stands for keeps its forwarded clock running through
this end's start, as a real far end does.

### 5.2 Crosswise bench

The crosswise bench `crosswise_bench` holds two ends, `end_a` and `end_b`,
each a `link_logic` with its own 500 MHz `clk` and host side. B's `clk` rises
700 ps after A's. Two lane emulations are wired crosswise, as the following
table gives, and each reads its tables from a folder of its own.

| emulation | ser8, `tx_clock` and `clock_enable` of | receive bits and their controls of | tables |
|---|---|---|---|
| `lane_ab` | end A | end B | `ab` |
| `lane_ba` | end B | end A | `ba` |

Both emulations run with `loopback` high, so every decision, deskew's PRBS7
included, is the far end's transmitted stream through the tables, and a
start of one end stops the other end's receive clocks. Both use the tt model
case with the skews of the single-end training case. Bit 6's left eye edge
lies on the code wrap there, so its lock at code 0 falls next to its eye's
left edge. Each emulation takes the training lane's settings, drawn with
seed 7 for `lane_ab` and 8 for `lane_ba`.

The bench holds A's clock from B by raising `forward_hold` of `lane_ab`.
Each case writes the benches' windows at every start (section 3.10), and
reads `trained` and `failed` of both ends every 0.25 us until both have held
MISSION or FAILED for three reads in a row.

### 5.3 Cases

The cases of the single-end bench and their checks are given in the
following table. The training cases run on the tt model case with skews that
put eyes across the code wrap, and those after the first use the slice that
it trained.

| case | check |
|---|---|
| `sequence_order` | training passes through every state from IDLE to MISSION with no time-out |
| `deskew_centring` | every data code within 12 ps of the model's eye centre and within a code of the model's deskew |
| `word_alignment` | core words received as sent through the tables, the 16 bits at the 16 bit offsets |
| `prbs7_errors`, `prbs31_errors` | each bit in turn through PRBS_SELECT, no error at the trained codes through the tables, and each injected error counted once |
| `prbs7_off_centre` | each bit in turn through PRBS_SELECT, errors of the model's closed eye at a data code held off centre, none at the trained codes |
| `margin_scan_across_wrap` | open and closed scan points where the model is sure, opening within 2 codes of the model's width |
| `margin_scan_frame` | frame offset within 8 of 32 for the words of one cycle, 16 higher with the scan word a word early and 16 lower with it a word late, no disagreement at the trained code |
| `clock_detect_timeout`, `offset_timeout`, `deskew_timeout`, `align_timeout` | each step's time-out stops the sequencer in FAILED with its own bit |
| `offset_calibration` | every trim code within a code of the model's calibration |
| `offset_beyond_range` | an even, an odd and a scan slicer beyond trim range on each side, on six bits, each flagged in its own register and held at code 0 or 63, the other slicers within a code of the model, while training goes on |
| `registers` | reset values and fields of the register map |
| `transmit_phases` | serial bits equal to the core words at 8 ser8 start phases |
| `reset_release` | every output and register 0 or 1 after reset with the divided clocks stopped |

The loop delays of the training lane take up the move of each bit's
decisions at its trained code, found by the model's deskew, so that the
16 bits still reach the 16 bit offsets.

The cases of the crosswise bench are given in the following table. A link
is trained when both ends end in MISSION with no time-out bit, no DESKEW_FAIL
bit and no unreadable code or control in either emulation, every bit of both
ends within 12 ps of the model's eye centre, and 64 core words sent from each
end's `tx_word` received by every bit of the far end with 32 in a row equal
to those sent. `restart_in_mission` and `skew_beyond_guard` run on the link
that `started_a_first` trained, and `retry_after_timeout` on the link that
`started_b_first` trained.

| case | start | check |
|---|---|---|
| `started_a_first` | A, then B 16 clk cycles later, S of section 3.9 | link trained |
| `started_b_first` | B, then A 16 clk cycles later | link trained |
| `restart_in_mission` | A while B is in mission mode | B leaves mission mode, link trained |
| `retry_after_timeout` | A with CONTROL.retry set, RETRY 1 and a deskew window of 16 units, lengthened to the benches' once A's windows are open | A stops its forwarded clock twice, at the start and at the retry after its deskew time-out, link trained |
| `skew_beyond_guard` | both, with A's clock held from B from A's stop until G + 32 cycles after it ends | schedules open more than G apart, at least one end in FAILED with a time-out bit, and an end in MISSION receives the far end's core words |

The windows are taken again where an end's windows open after its STOP
(section 3.8), so the retry case lengthens the deskew window only once the
first attempt's windows are open.

### 5.4 Data code off centre

`prbs7_off_centre` writes CODES of 8 bits in mission mode, which the
logic cannot tell from a mis-trained code. For each bit it holds the
nearest code to the trained one that decides the same bits and at which at
least 4 even and odd samples of a PRBS7 period are wrong by more than three
noise sigmas on the model. The 8 bits are the first in bit order that have
such a code. A bit whose eye closes only where one slicer has already moved
on to the next bit has none, because its checker would count a slip and
not the eye. Each slicer decides every window once a PRBS7 period, so over
n periods the count lies between the sure errors times n - 1 and the
decisions not sure to be right times n + 1. The other 8 bits stay at their
trained codes and count no error while all 8 held bits are off centre, and all
16 count none once the trained codes are back.

The one checker counts one bit at a time, so every bit is counted in turn
over the same 4 or 16 PRBS7 periods as before. A held bit is selected and
seeded at its trained code, then held off centre, counted and set back, since
a checker seeded on wrong decisions would count about half of all bits.

### 5.5 Results

The crosswise cases ran in the sign-off bench `logic` of commit faa1ab2
(`LOGIC_PROCESSES=2 signoff sim signoff/maulinkmargin.toml logic`) on the tt
model case, from the model. All 21 cases passed, with no unknown output bit
after reset. The crosswise cases' results are given in the following table.
Times are in clk cycles from the case's first forwarded clock stop, and the
skew is the distance between the two ends' last openings of their windows.
The worst centring is that of the worst of an end's 16 bits.

| case | skew | windows open, A and B | end, A and B | worst centring, A and B |
|---|---|---|---|---|
| `started_a_first` | 9.65 | 154, 144 | MISSION at 6,075 and 6,065 | 4.05 ps, 8.07 ps |
| `started_b_first` | 10.35 | 144, 154 | MISSION at 6,065 and 6,075 | 8.07 ps, 8.07 ps |
| `restart_in_mission` | 10.35 | 129, 139 | MISSION at 6,050 and 6,060 | 4.05 ps, 4.10 ps |
| `retry_after_timeout` | 10.35 | 771, 781 | MISSION at 6,692 and 6,702 | 4.60 ps, 4.60 ps |
| `skew_beyond_guard` | 97.35 | 139, 236 | MISSION at 6,060, FAILED at 6,029 | - |

The skew of the four trainings started within S is 10 cycles of each end's
own `clk`, which B's phase of 0.35 cycles moves to 9.65 or 10.35 on A's. In
`restart_in_mission` B left mission mode for CLOCK_LOST 11 cycles after A's
stop. In `retry_after_timeout` A's first deskew step timed out in its
16-unit window, A stopped its clock again at cycle 642, and B, which had
opened its windows on A's first return, went to CLOCK_LOST at 653 and
opened them again at 781. In `skew_beyond_guard` B opened its windows 97
cycles after A, G + 33. B's deskew step ended at cycle 5,534, before A's
alignment word began at 5,707. Its word alignment compares words from 128
cycles after its step starts, about cycle 5,996, while A's alignment window
closed at 5,995 and A sent its core words from then on. It found no 8
matching words in a row and timed out at 6,029, 64 cycles before its
window's end. B ended in FAILED with STATUS 0xF827, the alignment time-out,
while A reached mission mode and received B's core words as sent.

The logic bench took 13.7 CPU minutes on faa1ab2, of which the two
crosswise processes ran 372 and 259 s of the same command's wall time, two
processes at a time, and 13.0 on c10d9e7, whose crosswise cases read every
bit's registers. The 16 single-end cases took 2.71 CPU minutes on commit
13af880, before the two-end schedule, by the same command. With the logic
fault's patch applied to faa1ab2, the bench took 11.4 CPU minutes and failed 12
cases, the 7 training cases of the single-end bench and all 5 crosswise
cases. Every crosswise training ended with both ends in FAILED, and end A
of each process's first training read STATUS 0xF827, the alignment
time-out. This session's Icarus is CI's. Architecture section 6 gives the
unit tests, slicer, mismatch and its fault, channel, logic and its fault 40
CPU minutes. The bench and its fault take 25.1 of them here, and the other
parts took about 14 in the clean-clone run of ab0d434 (README section 2), so
the share holds with about 1 CPU minute to spare, less than the spread of
one run's CPU time with the machine's load.

The figures below come from the model, in the sign-off bench
`logic` run of commit b4b0bd8 on the tt model case. All 16 cases passed,
with no unknown output bit after reset, in 5.29 CPU minutes. The 15 cases
of commit c43acfd, with the transmitted stream on a digital loopback, took
6.08 CPU minutes in a run of `python3 benches/logic.py`.

The counts of the held bits over about 570 ns each are given in the
following table, with the range that the model allows.

| bit | trained code | held code | errors | model range |
|---|---|---|---|---|
| 0 | 12 | 27 | 189 | 136 to 300 |
| 1 | 12 | 27 | 192 | 136 to 300 |
| 2 | 62 | 50 | 265 | 102 to 440 |
| 3 | 63 | 51 | 208 | 68 to 340 |
| 4 | 0 | 14 | 314 | 255 to 480 |
| 5 | 1 | 15 | 266 | 187 to 320 |
| 6 | 13 | 1 | 79 | 68 to 260 |
| 7 | 8 | 23 | 286 | 221 to 360 |

In a trial run with the emulation's data decisions taken straight from the
transmitted bits again, the same case counted no error on any held bit and
failed.

The tt model case was written again from the model bench of 78e47e5, whose
model places the odd slicer on ckb's settled rise. On it bit 7's eye closes
only where its odd slicer has moved on to the next bit, so the case held
bits 0 to 6 and 8 (`signoff sim signoff/maulinkmargin.toml logic` on that
case, 16 of 16 cases passed, 3.58 CPU minutes). Bits 0 to 3 went from codes
62 and 63 to 48 and 49, bits 4 and 5 from codes 0 and 1 to 13 and 14, bit 6
from 12 to 27 and bit 8 from 17 to 31, and each count lay within the range
of the model.

A run of `benches/logic.py` on commit fdeb1fc, with its pool held to two
Icarus processes, passed all 17 cases with no unknown output bit after
reset. In `margin_scan_frame` the scan of bit 6 at its trained code 12 chose
frame offset 32, and 48 and 16 with the scan word one word early and one
word late, with no disagreement at any of them.

With one offset calibration, one alignment search and one PRBS checker, the
sign-off bench `logic` on commit 0e1ba7d (`signoff sim
signoff/maulinkmargin.toml logic` with CI's stock build selected by
`FARM_NGSPICE=0` and `MAULINK_JOBS=2`) passed all 16 cases with no unknown
output bit after reset and printed 56,936 cells, 7,484 flip-flops and
7,452 um2, in 5.24 CPU minutes with the cell count's synthesis. The same
command on 9ef1757, whose bench has no cell count, took 2.54 CPU minutes. The
training on the tt case took 5,421 `clk` cycles from the start's write to the
STATUS read of MISSION, against 5,214 on 9ef1757. The held bits' counts over
512 ns each are given in the following table, with the range that the model
allows.

| bit | trained code | held code | errors | model range |
|---|---|---|---|---|
| 0 | 63 | 49 | 298 | 150 to 576 |
| 1 | 63 | 49 | 316 | 150 to 576 |
| 2 | 62 | 48 | 172 | 60 to 342 |
| 3 | 63 | 49 | 192 | 75 to 396 |
| 4 | 0 | 14 | 523 | 390 to 702 |
| 5 | 1 | 15 | 420 | 300 to 540 |
| 6 | 12 | 27 | 137 | 75 to 288 |
| 8 | 17 | 31 | 245 | 105 to 396 |
