# ----------------------------------------------------------------------------
# test_registers.py   register block against the datasheet's map
# ----------------------------------------------------------------------------

import cocotb

from cosim import harness
from cosim.harness import Bench

# Writable bits of every rw register, Logic datasheet section 4. CONTROL's
# start bit and SCAN_CONTROL's start bit are strobes and are left out.
RW = {harness.CONTROL: 0x007E, harness.RETRY: 0x000F, harness.WINDOW_CAL: 0x03FF,
      harness.WINDOW_DESKEW: 0x03FF, harness.WINDOW_ALIGN: 0x03FF, harness.GUARD: 0x00FF, harness.STOP: 0x00FF,
      harness.SCAN_CONTROL: 0x000F, harness.SCAN_PHASE: 0x3F3F, harness.SCAN_LEVEL: 0x7F7F,
      harness.SCAN_WINDOW: 0xFFFF}
for bit in range(harness.BITS):
    RW[harness.CODES + bit] = 0x3F3F
    RW[harness.TRIM_DATA + bit] = 0x3F3F
    RW[harness.TRIM_SCAN + bit] = 0x7F3F
    RW[harness.ALIGN + bit] = 0x000F

READ_ONLY = (harness.STATUS, harness.CLOCKS_SEEN, harness.FLAG_EVEN, harness.FLAG_ODD, harness.FLAG_SCAN,
             harness.DESKEW_FAIL, harness.ALIGN_FAIL, harness.SCAN_POINT, harness.SCAN_RESULT,
             harness.SCAN_FRAME)

# Values after reset that the datasheet states
RESET = {harness.CONTROL: 0x0000, harness.STATUS: 0x0000, harness.RETRY: 0x0003, harness.WINDOW_CAL: 0x0040,
         harness.WINDOW_DESKEW: 0x0300, harness.WINDOW_ALIGN: 0x0020, harness.GUARD: 0x0040, harness.STOP: 0x0080,
         harness.CLOCKS_SEEN: 0x0000, harness.FLAG_EVEN: 0x0000, harness.FLAG_ODD: 0x0000,
         harness.FLAG_SCAN: 0x0000, harness.DESKEW_FAIL: 0x0000, harness.ALIGN_FAIL: 0x0000,
         harness.SCAN_CONTROL: 0x0000, harness.SCAN_POINT: 0x0000}
for bit in range(harness.BITS):
    RESET[harness.PRBS_ERRORS + bit] = 0x0000

STROBES  = {harness.CONTROL: harness.START, harness.SCAN_CONTROL: 1 << 4}
UNNAMED  = (0x09, 0x0F, 0x67, 0x70, 0xFF)
PATTERNS = (0xFFFF, 0x5555, 0xAAAA, 0x0000)


@cocotb.test()
async def registers(dut):
    bench = Bench(dut)
    await bench.reset()
    faults = []

    for address, value in RESET.items():
        found = await bench.read(address)
        if found != value:
            faults.append(f"0x{address:02x} reads 0x{found:04x} after reset, datasheet 0x{value:04x}")

    for address, mask in RW.items():
        for pattern in PATTERNS:
            pattern &= ~STROBES.get(address, 0)
            await bench.write(address, pattern)
            found = await bench.read(address)
            if found != pattern & mask:
                faults.append(f"0x{address:02x} wrote 0x{pattern:04x}, reads 0x{found:04x}, "
                              f"fields 0x{mask:04x}")

    # A write clears the error count
    for bit in range(harness.BITS):
        await bench.write(harness.PRBS_ERRORS + bit, 0xFFFF)
        found = await bench.read(harness.PRBS_ERRORS + bit)
        if found != 0:
            faults.append(f"PRBS_ERRORS of bit {bit} reads 0x{found:04x} after a write")

    for address in READ_ONLY:
        before = await bench.read(address)
        await bench.write(address, ~before & 0xFFFF)
        found = await bench.read(address)
        if found != before:
            faults.append(f"read-only 0x{address:02x} changed from 0x{before:04x} to 0x{found:04x}")

    for address in UNNAMED:
        await bench.write(address, 0xFFFF)
        found = await bench.read(address)
        if found != 0:
            faults.append(f"unnamed address 0x{address:02x} reads 0x{found:04x}")

    # The start strobe reads 0 and leaves IDLE
    assert await bench.state() == "IDLE", "a register write started the sequencer"
    await bench.write(harness.CONTROL, harness.control(start=True, override=True))
    found = await bench.read(harness.CONTROL)
    if found != harness.CODE_OVERRIDE:
        faults.append(f"CONTROL reads 0x{found:04x} after a start")
    if await bench.state() == "IDLE":
        faults.append("a start left the sequencer in IDLE")
    await bench.reset()
    assert not faults, "\n".join(faults)
