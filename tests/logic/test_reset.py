# ----------------------------------------------------------------------------
# test_reset.py   no unknown bit after reset release
# ----------------------------------------------------------------------------

import json

import cocotb
from cocotb.handle import ArrayObject, HierarchyArrayObject, HierarchyObject, LogicArrayObject, LogicObject
from cocotb.triggers import FallingEdge

from cosim import harness

RESET_CYCLES   = 8
SETTLE_CYCLES  = 16


def unknown_bits(value):
    text = str(value)
    return sum(1 for character in text if character not in "01")


def walk(handle, path, found, visited):
    """Unknown bits of every signal and memory word under handle, by hierarchical name."""
    for child in handle:
        name = f"{path}.{child._name}"
        if isinstance(child, (HierarchyObject, HierarchyArrayObject)):
            walk(child, name, found, visited)
            continue
        if isinstance(child, ArrayObject):
            values = [(f"{name}[{index}]", element.value) for index, element in enumerate(child)]
        elif isinstance(child, (LogicObject, LogicArrayObject)):
            values = [(name, child.value)]
        else:
            continue
        for label, value in values:
            visited.append(len(value))
            if unknown_bits(value):
                found[label] = unknown_bits(value)
    return found


@cocotb.test()
async def reset_release(dut):
    """Outputs and every register of the design are 0 or 1 with the divided clocks stopped."""
    bench = harness.Bench(dut)
    design = dut.logic_under_test
    dut.reset_n.value = 0
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    for _ in range(SETTLE_CYCLES):
        await FallingEdge(dut.clk)

    stopped = [int(dut.rx_data_clock.value), int(dut.rx_scan_clock.value), int(dut.tx_clock.value)]
    dividers = (str(dut.rx_divider_reset.value), str(dut.tx_divider_reset.value))
    outputs = {}
    for name, width in harness.OUTPUTS.items():
        value = getattr(design, name).value
        assert len(value) == width, f"{name} is {len(value)} bits wide, datasheet {width}"
        if unknown_bits(value):
            outputs[name] = unknown_bits(value)
    visited = []
    inside = walk(design, "link_logic", {}, visited)
    dut._log.info(f"{len(visited)} signals and memory words of {sum(visited)} bits walked")
    (harness.folder() / harness.RESET_FIGURE).write_text(json.dumps({
        "output_bits": harness.OUTPUT_BITS, "unknown_output_bits": sum(outputs.values()), "outputs": outputs,
        "unknown_signals": inside}))
    for name, count in sorted(inside.items()):
        dut._log.info(f"unknown: {name} ({count} bits)")

    dut._log.info(f"divider resets {dividers}, divided clocks {stopped}")
    assert not outputs, f"unknown output bits {outputs}"
    assert sum(visited) > 2 * harness.OUTPUT_BITS, f"the walk reached only {sum(visited)} bits"
    assert not inside, f"{len(inside)} signals hold unknown bits, first {sorted(inside)[:8]}"
    await bench.reset()
