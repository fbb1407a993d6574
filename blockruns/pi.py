# ----------------------------------------------------------------------------
# blockruns/pi.py   interpolator delay at each code through the clock lane
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

from measure import clock_path
from spice import Deck, SimulationError, run, run_many

CODES    = 64
PERIOD   = 250e-12
EDGE     = 15e-12          # TX clock source edges
SETTLE   = 4.5e-9          # start-up of the AC couplings, the averaged quadrature chains at ss last


# ============================================================================
# Code mapping
# ============================================================================

# Unit j carries the phase that the quadrant blends towards when j >= 16 - step,
# so units 15, 14 and on switch first in every quadrant.
QUADRANTS = (               # sel3 sel2 sel1 sel0, line that the quadrant blends towards
    ((0, 1, 0, 1), "b"),    # i to q
    ((0, 1, 1, 0), "a"),    # q to ib
    ((1, 0, 1, 0), "b"),    # ib to qb
    ((1, 0, 0, 1), "a"),    # qb to i
)


def controls(code):
    """Levels of sel3..sel0 and wt15..wt0 for a 6-bit code, as the subckt comment of pi states."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"interpolator code {code!r} is not an integer from 0 to 63")
    select, towards = QUADRANTS[code // 16]
    step = code % 16
    levels = {f"sel{3 - n}": bit for n, bit in enumerate(select)}
    for j in range(16):
        moved = j >= 16 - step
        levels[f"wt{j}"] = int(moved == (towards == "a"))
    return levels


def pins(code, high="vdd", low="0"):
    """sel3..sel0 wt15..wt0 tied to the rails, in the port order of pi."""
    levels = controls(code)
    names = [f"sel{n}" for n in range(3, -1, -1)] + [f"wt{j}" for j in range(15, -1, -1)]
    return " ".join(high if levels[name] else low for name in names)


# ============================================================================
# Clock lane deck
# ============================================================================

# The neighbours of the clock line are terminated and quiet, so the curve holds
# no crosstalk; the lane adds the clock line's crosstalk jitter on its own.
FRONT = """
* TX clock, buffered, through the clock lane transmitter
Vtx   txs   0     PULSE(0 {vdd} 0 15p 15p 110p 250p)
Rtx   txs   txa   100
Xtxb  txa   txck  vdd 0  clkbuf
Xtx   txck  npad  vdd vdrv 0  txclk

* Channel, clock on line 2, quiet neighbours terminated at both ends
Xch   n1 npad n3 f1 f2 f3 0  trace3
Xn1t  n1  0  term
Xn1p  n1  0  pad
Xn3t  n3  0  term
Xn3p  n3  0  pad
Xf1t  f1  0  term
Xf1p  f1  0  pad
Xf3t  f3  0  term
Xf3p  f3  0  pad
"""

FRONT_INCLUDES = ("analog/txclk.sp", "channel/trace3.sp")

# The pi bench's cell list holds neither slicer nor div2, so their files come in
# as includes wherever the corner's netlist lacks them.
LOAD_CELLS = ("slicer", "div2")

LANE = """
* Supplies
Vdd   vdd_source   0  {vdd}
Rdd   vdd_source   vdd  10m
Vdrv  vdrv_source  0  {vdd}
Rdrv  vdrv_source  vdrv 10m
{front}
* Clock lane receiver, every interpolator of the tree a stand-in load
Xrx   f2  i q ib qb  vdd 0  rxclk near={near}

* The limiter chains idle at their trip point, where Newton finds no
* operating point, so the first stage of each is held low for the start.
.ic v(xrx.xquad.i1)=0 v(xrx.xquad.q1)=0 v(xrx.xquad.iv1)=0 v(xrx.xquad.qv1)=0

.tran 0.5p {stop} 0 {max_step}
{measures}
"""

# The ports carry the 16 near interpolators as stand-ins, the far buffers 16 more.
NEAR = 16


# Each interpolator of a code run carries the slicer and divider loads that it has in rxbit.
def interpolator(index, code):
    return "\n".join([
        f"Xpd{index}  i q ib qb {pins(code)}  ckd{index}  ckbd{index}  vdd 0  pi",
        f"Xse{index}  0 vdd ckd{index}   tpe{index} tne{index} qe{index} qbe{index}  vdd 0  slicer",
        f"Xso{index}  0 vdd ckbd{index}  tpo{index} tno{index} qo{index} qbo{index}  vdd 0  slicer",
        f"Xdd{index}  ckd{index}  0  dd{index}  ddb{index}  vdd 0  div2"])


def load_includes(corner):
    text = corner.netlist.read_text().lower()
    return tuple(f"analog/{cell}.sp" for cell in LOAD_CELLS if f".subckt {cell} " not in text)


# ============================================================================
# Clock lane phases
# ============================================================================

# The clock lane runs once with all 32 interpolators of the tree as stand-in
# loads, and one settled period of i, q, ib and qb is kept for the code runs.
PHASES = ("i", "q", "ib", "qb")

# Receive clock path to the ck rise at code 0, node and edge, pad first.
# clkrx inverts once, quad's buffer and first limiter six times, the phase
# average not at all, the averaged limiter five times, the tree not at all,
# and pi six times (line, blend, output stage, two trim stages and driver).
# The averaged limiter takes i from the falling edges of the first limiters,
# so the path starts on the pad's rising edge.
PAD_PATH   = (("v(f2)", "rise"), ("v(xrx.ck)", "fall"), ("v(xrx.xquad.ia)", "fall"),
              ("v(xrx.xquad.is)", "fall"), ("v(xrx.i1)", "rise"), ("v(i)", "rise"))
PI_PATH    = (("v(i)", "rise"), ("v(xpd0.la)", "fall"), ("v(xpd0.mix)", "rise"))
PATH_NAMES = ("clkrx", "quad", "average", "limiter", "tree")

# clkrx, quad and the averaged limiter each hold coupling capacitors, whose
# lead at 4 GHz can exceed the stage's own lag, so their output may cross up to
# a quarter period before the input; clkrx's does at tt. A CMOS stage and the
# phase average only lag.
PAD_LEADS = (PERIOD / 4, PERIOD / 4, 0.0, PERIOD / 4, 0.0)

# A CMOS stage read on a wrapped edge shows as nearly a period.
LONGEST = 3 * PERIOD / 4


def phases_deck(corner, front=FRONT, front_includes=FRONT_INCLUDES, max_step="1p", path=False):
    half = corner.vdd / 2
    stop = SETTLE + 2 * PERIOD
    measures_lines = [f".meas tran rise_{phase} when v({phase})={half:.4f} rise=1 td={SETTLE:.4g}" for phase in PHASES]
    measures_lines.append(f".meas tran supply avg i(vdd) from={SETTLE:.4g} to={SETTLE + PERIOD:.4g}")
    body = LANE.format(vdd=f"{corner.vdd:g}", front=front, near=NEAR,
                       stop=f"{stop:.6g}", max_step=max_step, measures="\n".join(measures_lines))
    names = tuple(line.split()[2] for line in measures_lines)
    vectors = tuple(f"v({phase})" for phase in PHASES)
    if path:
        vectors += tuple(node for node, _ in PAD_PATH[:-1])
    return Deck(name="pi_phases", body=body, measures=names, stop=stop, vectors=vectors,
                includes=("analog/rxclk.sp",) + tuple(front_includes))


@dataclasses.dataclass
class Phases:
    time:     np.ndarray      # s, one period from 0, the source's edges at n periods
    waves:    dict            # V, each phase over that period
    rises:    np.ndarray      # ps, mid-rail rise of i, q, ib and qb after the source edge
    supply:   float           # A, mean supply current of the clock lane
    path:     tuple = ()      # ps, (stage, delay) from the pad to i, pad first
    pad:      float = 0.0     # ps, pad crossing of the path after the source edge


def settled_period(result):
    """The last whole period of each phase, on time from 0, ends made equal."""
    time = result.scale
    start = SETTLE + PERIOD
    if time[-1] < start + PERIOD * (1 - 1e-6):
        raise SimulationError(f"pi_phases: run ended at {time[-1]:.4g} s")
    inside = (time > start) & (time < start + PERIOD)
    local = np.concatenate([[0.0], time[inside] - start, [PERIOD]])
    waves = {}
    for phase in PHASES:
        values = result.vectors[f"v({phase})"]
        first, last = np.interp([start, start + PERIOD], time, values)
        # Judge the drift against the kept period's swing, since the whole run's
        # swing grows with the settling time and would hide a slow drift.
        if abs(last - first) > 0.05 * np.ptp(values[inside]):
            raise SimulationError(f"pi_phases: {phase} moved {abs(last - first) * 1e3:.1f} mV in a period, "
                                  "the clock lane has not settled")
        waves[phase] = np.concatenate([[first], values[inside], [first]])
    return local, waves


def clock_phases(corner, folder, front=FRONT, front_includes=FRONT_INCLUDES, max_step="1p", path=False):
    """The settled clock lane's four phases, their rises, its supply current and, if asked, the pad's path stages."""
    result = run(phases_deck(corner, front, front_includes, max_step, path), corner, folder)
    time, waves = settled_period(result)
    origin = EDGE / 2 * 1e12
    rises = np.mod(np.array([result.measures[f"rise_{p}"] for p in PHASES]) * 1e12 - origin, PERIOD * 1e12)
    phases = Phases(time=time, waves=waves, rises=rises, supply=-result.measures["supply"])
    if path:
        phases.path, phases.pad = pad_path(result)
    return phases


def node_crossings(result, node, edge, start, stop):
    """Crossings in ps of a written node at its mid-swing over [start, stop] in s."""
    time = result.scale
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise SimulationError(f"{node}: nothing written from {start:.4g} to {stop:.4g} s")
    level = clock_path.mid_level(result.vectors[node][inside], node)
    return clock_path.crossings(time * 1e12, result.vectors[node], level, edge)


def pad_path(result):
    """Stages from the pad to i, back from the settled period's i rise, and the pad crossing's phase."""
    start = SETTLE + PERIOD
    period = PERIOD * 1e12
    times = {node: node_crossings(result, node, edge, start, start + PERIOD) for node, edge in PAD_PATH}
    ends = times["v(i)"][(times["v(i)"] >= start * 1e12) & (times["v(i)"] < start * 1e12 + period)]
    if ends.size != 1:
        raise SimulationError(f"pi_phases: i rises {ends.size} times in the settled period")
    chain = [(name, times[node], lead * 1e12)
             for name, (node, _), lead in zip(PATH_NAMES[::-1], PAD_PATH[-2::-1], PAD_LEADS[::-1])]
    try:
        stages = clock_path.stages_back(ends[0], chain, period, LONGEST * 1e12)
    except ValueError as error:
        raise SimulationError(f"pi_phases: {error}") from None
    pad = ends[0] - sum(delay for _, delay in stages)
    return tuple(stages), float(np.mod(pad - EDGE / 2 * 1e12, period))


# ============================================================================
# Stepped codes
# ============================================================================

# Each interpolator steps through neighbouring codes as the logic steps them,
# holding each for two periods and reading the edges in the last. The phases
# are replayed by behavioural sources, which set no breakpoint at each sample,
# so the time step stays the analysis's own. The duty loop settles over
# several periods, so its settled duty needs longer holds (make duty-held).
HOLD  = 2 * PERIOD
START = 16 * PERIOD          # the output coupling and the duty loop settle first, the loop last at ss


def replay_sources(phases):
    lines = []
    for phase in PHASES:
        points = ", ".join(f"{time:.6g}, {value:.6g}" for time, value in zip(phases.time, phases.waves[phase]))
        lines.append(f"B{phase} {phase} 0 V = pwl(time - {PERIOD:g}*floor(time/{PERIOD:g}), {points})")
    return lines


def stepped_sources(index, codes, vdd, hold=HOLD):
    """PWL sources behind the bench's source impedance on one interpolator's sel and wt pins."""
    names = [f"sel{n}" for n in range(3, -1, -1)] + [f"wt{j}" for j in range(15, -1, -1)]
    lines, nodes = [], []
    for name in names:
        levels = [controls(code)[name] * vdd for code in codes]
        points = [(0.0, levels[0])]
        for step in range(1, len(codes)):
            if levels[step] != levels[step - 1]:
                time = START + step * hold - PERIOD / 2
                points += [(time, levels[step - 1]), (time + EDGE, levels[step])]
        node = f"p{index}_{name}"
        lines.append(f"V{node} {node}_source 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
        lines.append(f"R{node} {node}_source {node} 100")
        nodes.append(node)
    return lines, " ".join(nodes)


CODE_RUN = """
* Supplies
Vdd   vdd_source   0  {vdd}
Rdd   vdd_source   vdd  10m

* Clock lane phases of the settled lane, one period repeated
{phases}

{interpolators}

* The output stage idles at its trip point, where Newton finds no operating
* point, so it is held low for the start. The duty loop's control starts at
* mid-rail, because from the rail it needs some 20 periods at ss to settle.
.ic {output_ics}

.tran 0.5p {stop} 0 {max_step}
{measures}
"""


def stepped_deck(name, groups, corner, phases, max_step="1p", path=False, hold=HOLD):
    half = corner.vdd / 2
    blocks, measures_lines = [], []
    for index, codes in enumerate(groups):
        lines, nodes = stepped_sources(index, codes, corner.vdd, hold)
        blocks += lines
        blocks.append(interpolator(index, codes[0]).replace(pins(codes[0]), nodes, 1))
        for step in range(len(codes)):
            start = START + step * hold + hold - 3 * PERIOD / 2
            measures_lines.append(f".meas tran ckrise{step}_{index} when v(ckd{index})={half:.4f} rise=1 td={start:.6g}")
            measures_lines.append(f".meas tran ckfall{step}_{index} when v(ckd{index})={half:.4f} fall=1 td={start:.6g}")
    stop = START + max(len(codes) for codes in groups) * hold + PERIOD / 2
    body = CODE_RUN.format(vdd=f"{corner.vdd:g}", phases="\n".join(replay_sources(phases)),
                           interpolators="\n".join(blocks),
                           output_ics=" ".join(f"v(xpd{i}.mixb)=0 v(xpd{i}.dc)={half:.4f}" for i in range(len(groups))),
                           stop=f"{stop:.6g}", max_step=max_step, measures="\n".join(measures_lines))
    names = tuple(line.split()[2] for line in measures_lines)
    vectors = tuple(node for node, _ in PI_PATH) if path and groups[0][0] == 0 else ()
    return Deck(name=name, body=body, measures=names, stop=stop, vectors=vectors, includes=load_includes(corner))


def pi_path(result, phases):
    """Stages from i to the ck rise at code 0, back from that rise, after the pad's stages."""
    period = PERIOD * 1e12
    end = result.measures["ckrise0_0"] * 1e12
    times = {node: node_crossings(result, node, edge, START, START + PERIOD) for node, edge in PI_PATH}
    chain = [(node, times[node], 0.0) for node, _ in PI_PATH[::-1]]
    try:
        parts = clock_path.stages_back(end, chain, period, LONGEST * 1e12)
    except ValueError as error:
        raise SimulationError(f"pi_codes0: {error}") from None
    return phases.path + (("pi", sum(delay for _, delay in parts)),)


def stepped_figures(result, groups, phases, path=False):
    """Delay and duty error of every code of a stepped run, in ps."""
    found = result.measures
    origin = EDGE / 2 * 1e12
    period = PERIOD * 1e12
    figures = {}
    for index, codes in enumerate(groups):
        for step, code in enumerate(codes):
            rise = found[f"ckrise{step}_{index}"] * 1e12
            fall = found[f"ckfall{step}_{index}"] * 1e12
            figures[code] = {"delay": float(np.mod(rise - origin, period)),
                             "duty": float(np.mod(fall - rise, period) - period / 2),
                             "phases": phases.rises, "supply": phases.supply}
    if path and groups[0][0] == 0:
        figures[0]["path"] = pi_path(result, phases)
        figures[0]["pad"] = phases.pad
    return figures


# Four runs of one interpolator and 16 codes each, side by side, cost about
# what one run of all four would and finish four times sooner on free cores.
RUN_CODES = 16


def measure_stepped(corner, folder, max_step="1p", front=FRONT, front_includes=FRONT_INCLUDES, jobs=None, path=False,
                    hold=HOLD):
    """All 64 codes: the clock lane's phases once, then the codes on those phases, each held for hold.

    With path, code 0 also carries the receive clock path's stages as "path"
    and the pad crossing's phase after the source edge as "pad".
    """
    phases = clock_phases(corner, folder, front, front_includes, max_step, path)
    runs = [[list(range(first, first + RUN_CODES))] for first in range(0, CODES, RUN_CODES)]
    decks = [stepped_deck(f"pi_codes{first // RUN_CODES}", groups, corner, phases, max_step, path, hold)
             for first, groups in zip(range(0, CODES, RUN_CODES), runs)]
    figures = {}
    for groups, result in zip(runs, run_many(decks, corner, folder, jobs=jobs)):
        figures |= stepped_figures(result, groups, phases, path)
    return [figures[code] for code in sorted(figures)]


def curve(corner, folder, max_step="1p"):
    """The 64 delays (ps, wrapped to one period) and the worst ck duty error (ps)."""
    figures = measure_stepped(corner, folder, max_step=max_step)
    delays = np.array([entry["delay"] for entry in figures])
    duty = max((entry["duty"] for entry in figures), key=abs)
    return delays, duty
