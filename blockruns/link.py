# ----------------------------------------------------------------------------
# blockruns/link.py   step responses of driver, pads, trace and termination
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

from blockruns import sources
from spice import Deck, SimulationError, run

STEP_WINDOW     = 2.5e-9         # each step settles for this long before the next
CLOCK_DELAY     = 100e-12        # first rising edge of the TX clock source
SETTLE          = 0.25e-9        # one clock period before the first step, see deck()
SAMPLE_STEP     = 1.0e-12        # grid of the step responses handed to the model
SIMULATION_STEP = 1.0e-12        # largest time step of the run


@dataclasses.dataclass
class StepResponses:
    """Responses at the even slicer's input, time from the launching clock edge at the source."""
    time:      np.ndarray        # s, from the launching clock edge
    rise:      np.ndarray        # victim 0 to 1
    fall:      np.ndarray        # victim 1 to 0
    neighbour: dict              # {1: (rise, fall), 3: (rise, fall)}, deviation from the quiet level
    low:       float             # settled levels at the slicer input
    high:      float
    vref:      float             # mid-swing of the DC run's far-end levels


# ============================================================================
# Operating point
# ============================================================================

# With every node starting at zero, the operating point of the step run and
# of each level of the DC run fell to dynamic gmin stepping, about 800 and
# 1,000 iterations. A nodeset puts each transmitter stage at its rail for its
# data bit with ck low, and the three held slicers in reset. The step run's
# operating point then takes about 20 iterations on the same levels. The DC
# run's second level starts from the first one's solution, which the nodeset
# cannot reach, and still steps gmin.
HELD_TAIL = 0.05                 # V, tail of a held slicer, both inputs near or below vref


def transmitter_nodesets(instance, bit):
    """Mux, predriver and driver inputs of one txdata instance, its e and o at bit, ck low."""
    def rail(high):
        return "{vdd}" if high else "0"
    mux = f"{instance}.xmux"
    nodes = [(f"{mux}.ckb", rail(True)), (f"{mux}.ckt", rail(False)), (f"{mux}.n1", rail(False)),
             (f"{mux}.x", rail(not bit)), (f"{mux}.p0", rail(not bit)), (f"{mux}.n0", rail(not bit)),
             (f"{instance}.q", rail(bit))]
    if not bit:
        nodes.append((f"{mux}.p1", rail(True)))
    # The a chain inverts q at each stage into up, the b chain starts in phase.
    for index, node in enumerate(("xpre.a1", "xpre.a2", "xpre.a3", "up")):
        nodes.append((f"{instance}.{node}", rail(bool(bit) == (index % 2 == 1))))
    for index, node in enumerate(("xpre.b0", "xpre.b1", "xpre.b2", "dn")):
        nodes.append((f"{instance}.{node}", rail(bool(bit) == (index % 2 == 0))))
    return nodes


def clock_buffer_nodesets(instance, output):
    """A clkbuf whose input is low."""
    return [(f"{instance}.ab", "{vdd}"), (output, "0")]


def held_slicer_nodesets(instance, tp, tn):
    """A slicer whose ck is held low, in reset."""
    return [(f"{instance}.ckn", "{vdd}"), (f"{instance}.tail", f"{HELD_TAIL:g}"), (tp, "0"), (tn, "0"),
            (f"{instance}.ap", "0"), (f"{instance}.am", "0"),
            (f"{instance}.apb", "{vdd}"), (f"{instance}.amb", "{vdd}")]


def nodeset_line(nodes):
    return ".nodeset " + " ".join(f"v({node})={value}" for node, value in nodes)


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


def deck(corner, vref):
    # The run starts from the operating point with every line quiet, and v(inp)
    # stayed within 1 uV of it through 1 ns of TX clock before the first step
    # at tt, ss and ff, so one clock period serves. The run ends with the last
    # window.
    stop = launch_edge(len(EVENTS) - 1) + STEP_WINDOW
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
              f"Vref vref_source 0 {vref:.6g}", f"Rref vref_source vref {sources.SOURCE_OHMS}"]
    nodes = clock_buffer_nodesets("xtxbuf", "txck")
    for line in pads:
        nodes += transmitter_nodesets(f"x{line}tx", 0)
    for instance, suffix in (("xse", "e"), ("xso", "o"), ("xss", "s")):
        nodes += held_slicer_nodesets(instance, f"tp{suffix}", f"tn{suffix}")
    lines += [nodeset_line(nodes), f".tran {SIMULATION_STEP:g} {stop:g} 0 {SIMULATION_STEP:g}"]
    return Deck("link_steps", "\n".join(lines), vectors=("v(inp)",), stop=stop,
                includes=("channel/trace3.sp", "analog/txdata.sp", "analog/rxfront.sp"))


# ============================================================================
# Vref
# ============================================================================

# The slicer benches list only the slicer's cells, so the transmitter's leaf
# cells come in as includes wherever the corner's netlist lacks them.
LEVEL_CELLS = ("clkbuf", "mux2", "predrv", "drv", "pad", "term")


def missing_cells(corner, cells):
    text = corner.netlist.read_text().lower()
    return tuple(f"analog/{cell}.sp" for cell in cells if f".subckt {cell} " not in text and f"/{cell}.sp" not in text)


def levels_deck(corner):
    """Victim data held low, then high, in a two-point DC sweep, with the neighbours low."""
    vdd = f"{corner.vdd:.6g}"
    lines = [sources.supply("dd", "vdd"),
             sources.static("txck", "txck_in", 0.0),
             "Xtxbuf txck_in txck vdd 0 clkbuf",
             "Vdata data_source 0 0",
             f"Rdata_e data_source victim_e {sources.SOURCE_OHMS}",
             f"Rdata_o data_source victim_o {sources.SOURCE_OHMS}",
             "Xvictimtx victim_e victim_o txck tx2 vdd vdd 0 txdata"]
    for line, pad in (("neighbour1", "tx1"), ("neighbour3", "tx3")):
        lines += [sources.static(f"{line}_e", f"{line}_e", 0.0), sources.static(f"{line}_o", f"{line}_o", 0.0),
                  f"X{line}tx {line}_e {line}_o txck {pad} vdd vdd 0 txdata"]
    lines += ["Xtrace tx1 tx2 tx3 rx1 rx2 rx3 0 trace3"]
    for far in ("rx1", "rx2", "rx3"):
        lines += [f"Xpad_{far} {far} 0 pad", f"Xterm_{far} {far} 0 term"]
    nodes = clock_buffer_nodesets("xtxbuf", "txck")
    for line in ("victim", "neighbour1", "neighbour3"):
        nodes += transmitter_nodesets(f"x{line}tx", 0)
    lines += [nodeset_line(nodes), f".dc Vdata 0 {vdd} {vdd}",
              ".meas dc far_low  find v(rx2) at=0",
              f".meas dc far_high find v(rx2) at={vdd}"]
    return Deck("link_levels", "\n".join(lines), measures=("far_low", "far_high"),
                includes=missing_cells(corner, LEVEL_CELLS) + ("channel/trace3.sp", "analog/txdata.sp"))


@dataclasses.dataclass(frozen=True)
class Levels:
    low:  float                  # V, settled far-end level of a held zero
    high: float                  # V, of a held one

    @property
    def vref(self):
        return 0.5 * (self.low + self.high)


def levels(corner, folder):
    """Settled far-end levels of driver, trace, pad and termination at this corner."""
    found = run(levels_deck(corner), corner, folder).measures
    low, high = found["far_low"], found["far_high"]
    if not (np.isfinite(low) and np.isfinite(high) and high - low > 0.02 * corner.vdd):
        raise SimulationError(f"far-end levels {low * 1e3:.1f} and {high * 1e3:.1f} mV give no swing")
    return Levels(low=low, high=high)


def vref(corner, folder):
    """Mid-swing of the settled far-end levels, the Vref of every bench at this corner."""
    return levels(corner, folder).vref


# ============================================================================
# Responses
# ============================================================================

def responses(corner, folder, vref):
    """Step responses at the even slicer's input, with the slicers' Vref at the DC run's mid-swing."""
    result = run(deck(corner, vref), corner, folder)
    time, volts = result.scale, result.vectors["v(inp)"]
    grid = np.arange(0.0, STEP_WINDOW, SAMPLE_STEP)
    # np.interp holds the last value past the run's end, so a short run fails here.
    if time.size < 2 or launch_edge(len(EVENTS) - 1) + grid[-1] > time[-1]:
        raise SimulationError(f"step run ends at {time[-1] if time.size else 0:.4g} s, "
                              f"before its last window")

    def window(index):
        return np.interp(launch_edge(index) + grid, time, volts)

    rise, fall = window(0), window(1)
    low, high = float(np.median(window(0)[:20])), float(np.median(window(1)[:20]))
    neighbour = {}
    for line, first in ((1, 2), (3, 4)):
        quiet = float(np.median(window(first)[:20]))
        neighbour[line] = (window(first) - quiet, window(first + 1) - quiet)
    return StepResponses(grid, rise, fall, neighbour, low, high, vref)
