# ----------------------------------------------------------------------------
# blockruns/link.py   step responses of driver, pads, trace and termination
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

from blockruns import sources
from spice import Deck, run

STEP_WINDOW = 2.5e-9             # each step settles for this long before the next
CLOCK_DELAY = 100e-12            # first rising edge of the TX clock source
SETTLE      = 1.0e-9             # quiet lines before the first step
SAMPLE_STEP = 1.0e-12            # grid of the step responses handed to the model


@dataclasses.dataclass
class StepResponses:
    """Responses at the even slicer's input, time from the launching clock edge at the source."""
    time:      np.ndarray        # s, from the launching clock edge
    rise:      np.ndarray        # victim 0 to 1
    fall:      np.ndarray        # victim 1 to 0
    neighbour: dict              # {1: (rise, fall), 3: (rise, fall)}, deviation from the quiet level
    low:       float             # settled levels at the slicer input
    high:      float
    vref:      float             # mid-swing threshold that the bench sets


# ============================================================================
# Deck
# ============================================================================

# Launch plan: each line toggles once up and once down, one line at a time.
# A step is launched by e and o together, so it leaves the mux on ck's falling
# edge (e is selected while ck is low).
EVENTS = (("victim", 0), ("victim", 1), ("neighbour1", 0), ("neighbour1", 1),
          ("neighbour3", 0), ("neighbour3", 1))


def launch_edge(index):
    """Source falling edge that launches event index, mid-rail."""
    cycles = round((SETTLE + index * STEP_WINDOW) / sources.CLOCK_PERIOD)
    return CLOCK_DELAY + cycles * sources.CLOCK_PERIOD + sources.CLOCK_PERIOD / 2 + sources.EDGE / 2


def line_bits(line, cycles):
    """Per-cycle level of a line's e and o inputs: high between its rising and falling events."""
    levels = np.zeros(cycles, dtype=int)
    up, down = [i for i, (name, _) in enumerate(EVENTS) if name == line]
    first = round((SETTLE + up * STEP_WINDOW) / sources.CLOCK_PERIOD)
    last = round((SETTLE + down * STEP_WINDOW) / sources.CLOCK_PERIOD)
    levels[first:last] = 1
    return levels


def deck(corner):
    stop = SETTLE + len(EVENTS) * STEP_WINDOW + 0.2e-9
    cycles = int(stop / sources.CLOCK_PERIOD) + 2
    # e changes 40 ps after ck rises and o 40 ps after it falls, each while the
    # mux passes the other, so every bit leaves on a clock edge.
    start_even = CLOCK_DELAY + 40e-12
    start_odd = start_even + sources.CLOCK_PERIOD / 2
    lines = [sources.clock("txck", "txck_in", corner.vdd, CLOCK_DELAY),
             "Xtxbuf txck_in txck vdd 0 clkbuf",
             sources.supply("dd", "vdd")]
    pads = {"victim": "tx2", "neighbour1": "tx1", "neighbour3": "tx3"}
    for line, pad in pads.items():
        bits = line_bits(line, cycles)
        lines.append(sources.digital(f"{line}_e", f"{line}_e", bits, start_even, sources.CLOCK_PERIOD,
                                     corner.vdd))
        lines.append(sources.digital(f"{line}_o", f"{line}_o", bits, start_odd, sources.CLOCK_PERIOD, corner.vdd))
        lines.append(f"X{line}tx {line}_e {line}_o txck {pad} vdd vdd 0 txdata")
    lines += ["Xtrace tx1 tx2 tx3 rx1 rx2 rx3 0 trace3",
              "Xpad1 rx1 0 pad", "Xterm1 rx1 0 term",
              "Xpad3 rx3 0 pad", "Xterm3 rx3 0 term",
              "Xfront rx2 vref 0 inp inme inpo inmo inps inms vdd 0 rxfront",
              # Slicers held in reset load the input switches as in the lane.
              "Rckoff ckoff 0 100",
              "Xse inp inme ckoff tpe tne qe qbe vdd 0 slicer",
              "Xso inpo inmo ckoff tpo tno qo qbo vdd 0 slicer",
              "Xss inps inms ckoff tps tns qs qbs vdd 0 slicer",
              "Vref vref_source 0 {vdd/4}", "Rref vref_source vref 1k",
              f".tran {SAMPLE_STEP:g} {stop:g} 0 {SAMPLE_STEP:g}"]
    return Deck("link_steps", "\n".join(lines), vectors=("v(inp)",), stop=stop,
                includes=("channel/trace3.sp", "analog/txdata.sp", "analog/rxfront.sp"))


# ============================================================================
# Responses
# ============================================================================

def responses(corner, folder):
    result = run(deck(corner), corner, folder)
    time, volts = result.scale, result.vectors["v(inp)"]
    grid = np.arange(0.0, STEP_WINDOW, SAMPLE_STEP)

    def window(index):
        return np.interp(launch_edge(index) + grid, time, volts)

    rise, fall = window(0), window(1)
    low, high = float(np.median(window(0)[:20])), float(np.median(window(1)[:20]))
    neighbour = {}
    for line, first in ((1, 2), (3, 4)):
        quiet = float(np.median(window(first)[:20]))
        neighbour[line] = (window(first) - quiet, window(first + 1) - quiet)
    return StepResponses(grid, rise, fall, neighbour, low, high, (low + high) / 2)
