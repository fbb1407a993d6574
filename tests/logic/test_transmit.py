# ----------------------------------------------------------------------------
# test_transmit.py   transmit FIFO at every ser8 start phase
# ----------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

import logic_cases
from cosim import harness, tables
from cosim.harness import Bench

PHASES    = 8           # ck1 restarts 0 to 7 periods of 4 GHz later, a whole clk period
WORDS     = 48
MATCHED   = 32          # words in a row on the serial stream
LIMIT_US  = 20


async def serial_bits(dut, words):
    """ser8's inputs at each falling ck1 edge while the core words are driven, d0 first."""
    captured = []

    async def capture():
        while True:
            await FallingEdge(dut.tx_clock)
            value = dut.tx_data.value
            if value.is_resolvable:
                captured.extend((value.to_unsigned() >> k) & 1 for k in range(8))
            else:
                captured.extend([None] * 8)

    task = cocotb.start_soon(capture())
    for word in words:
        await FallingEdge(dut.clk)
        dut.tx_word.value = word
    for _ in range(16):
        await FallingEdge(dut.clk)
    task.cancel()
    return captured


@cocotb.test()
async def transmit_phases(dut):
    """Serial bits equal to the words written, ck1 at every phase against clk after tx reset."""
    bench = Bench(dut)
    generator = np.random.default_rng(logic_cases.SEED)
    faults = []
    for phase in range(PHASES):
        lane = tables.Lane.draw(logic_cases.SEED)
        lane.tx_start = phase
        await bench.load(logic_cases.synthetic_case(), np.zeros(tables.BITS), lane)
        await bench.reset()
        await bench.start(override=True, tx_source=harness.CORE_WORDS)
        state = await bench.wait_finish(LIMIT_US)
        if state != "MISSION":
            faults.append(f"phase {phase}: sequencer ended in {state}")
            continue

        # The receive clocks are not needed here, so they stop to save simulation
        bench.lane.data_clock_stop.value = (1 << tables.BITS) - 1
        bench.lane.scan_clock_stop.value = (1 << tables.BITS) - 1
        words = [int(word) for word in generator.integers(0, 1 << 16, WORDS)]
        serial = await serial_bits(dut, words)
        sent = [(word >> k) & 1 for word in words[:MATCHED] for k in range(16)]
        starts = [start for start in range(len(serial) - len(sent) + 1)
                  if serial[start:start + len(sent)] == sent]
        dut._log.info(f"phase {phase}: words start at serial bit {starts}")
        if not starts:
            faults.append(f"phase {phase}: the words written never appear on the serial stream")
    assert not faults, "\n".join(faults)
