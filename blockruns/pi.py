# ----------------------------------------------------------------------------
# blockruns/pi.py   interpolator curve behind the real clock tree
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

from blockruns import link as link_runs
from measure import clock_path
from model import link as link_model
from spice import Deck, SimulationError, run_many

CODES         = 64
PERIOD        = 250e-12
EDGE          = 15e-12          # TX clock source edge, 0 to 100 %
HOLD          = 2 * PERIOD      # each code held, read in its last period
LINE_OHMS     = 50              # clock line's source impedance at the pad
PAD_TOLERANCE = 0.25e-3         # V, largest error of the far-end clock's harmonics
MAX_STEP      = "1p"            # 2 ps moves the receive clock path by up to 0.5 ps
SETTLED       = 4               # periods read before the first code change, the duty loop settled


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


PINS = tuple(f"sel{n}" for n in range(3, -1, -1)) + tuple(f"wt{j}" for j in range(15, -1, -1))


# ============================================================================
# Clock at the pad
# ============================================================================

# The TX clock source rises through mid-rail at EDGE / 2 and falls half a
# period later, and every delay of the curve is read from that rise.
ORIGIN = EDGE / 2


def far_end_clock(steps, points=1000):
    """One settled period of the 4 GHz clock at the far end, from the link's step responses.

    The clock lane is the data lane's mux, driver and trace carrying 1010, so
    its far end is the sum of the rising responses launched at each source
    rise and the falling ones at each fall. Returns time from 0 to a period
    and volts, the ends equal.
    """
    link = link_model.Link(np.asarray(steps.time), np.asarray(steps.rise), np.asarray(steps.fall),
                           unit_interval=PERIOD / 2)
    time = np.linspace(0.0, PERIOD, points + 1)[:-1]
    volts = np.full(time.size, link.low)
    # Every pair of edges older than the responses' window adds nothing, so
    # the sum stops one period past it.
    for older in range(int(np.ceil(link.time[-1] / PERIOD)) + 2):
        volts += link.step(link.rise, time - ORIGIN + older * PERIOD)
        volts += link.step(link.fall, time - ORIGIN - PERIOD / 2 + older * PERIOD)
    return np.append(time, PERIOD), np.append(volts, volts[0])


def harmonics(time, volts, tolerance=PAD_TOLERANCE, most=40):
    """Mean, then amplitude and phase (degrees, of a sine) of the fewest harmonics within tolerance of one period.

    time and volts hold one period on an even grid, the ends equal.
    """
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.size < 8 or volts.shape != time.shape:
        raise ValueError("harmonics need one period of eight points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("harmonics need finite time and volts")
    spacing = np.diff(time)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing[0] or abs(volts[-1] - volts[0]) > tolerance:
        raise ValueError("harmonics need an even grid over one closed period")
    period = time[-1] - time[0]
    samples = volts[:-1]
    spectrum = np.fft.rfft(samples) / samples.size
    angle = 2 * np.pi * (time[:-1] - time[0]) / period
    waves = np.full(samples.size, spectrum[0].real)
    for count in range(1, min(most, spectrum.size - 1) + 1):
        waves += 2 * np.abs(spectrum[count]) * np.cos(count * angle + np.angle(spectrum[count]))
        if np.max(np.abs(waves - samples)) <= tolerance:
            terms = [(2 * float(np.abs(spectrum[n])), float(np.degrees(np.angle(spectrum[n]))) + 90.0)
                     for n in range(1, count + 1)]
            return float(spectrum[0].real), terms
    raise ValueError(f"{most} harmonics miss the period by more than {tolerance * 1e3:.2f} mV")


def pad_source(time, volts, name="line", node="clkpad"):
    """Twice the far-end clock behind the line's 50 ohm, as a mean and sine sources in series.

    The pad's own 50 ohm termination halves the source, so the pad swings as
    the far end of the terminated line does. Sines set no breakpoint, where a
    PWL of the same period cut ngspice's step at each of its 31 corners and
    cost a fifth more.
    """
    mean, terms = harmonics(time, volts)
    lines = [f"V{name}0  {name}1  0  {2 * mean:.6g}"]
    for count, (amplitude, phase) in enumerate(terms, start=1):
        lines.append(f"V{name}{count}  {name}{count + 1}  {name}{count}  "
                     f"SIN(0 {2 * amplitude:.6g} {count / PERIOD:.6g} 0 0 {phase:.6g})")
    lines.append(f"R{name}  {name}{len(terms) + 1}  {node}  {LINE_OHMS}")
    return "\n".join(lines)


# ============================================================================
# Deck
# ============================================================================

# The tree's near ports carry 16 interpolators, the measured ones and piload
# stand-ins for the rest, and the far buffers carry 16 stand-ins more.
NEAR = 16

# A bench's cell list may lack the load cells, so their files come in as
# includes wherever the corner's netlist lacks them.
LOAD_CELLS = ("slicer", "div2", "latch")


def load_includes(corner):
    return link_runs.missing_cells(corner, LOAD_CELLS)


def interpolator(index, nodes):
    """One interpolator with the loads that it has in rxbit on ck and ckb."""
    n = index
    return "\n".join([
        f"Xpd{n}     i q ib qb {nodes}  ck{n} ckb{n}  vdd 0  pi",
        f"Xse_{n}    0 vdd ck{n}   tpe{n} tne{n} qe{n} qbe{n}  vdd 0  slicer",
        f"Xso_{n}    0 vdd ckb{n}  tpo{n} tno{n} qo{n} qbo{n}  vdd 0  slicer",
        f"Xd2_{n}    ck{n}  0  c2_{n} c2b_{n}  vdd 0  div2",
        f"Xre_{n}    qe{n}     ckb{n}  ye_{n}   vdd 0  latch",
        f"Xrc1_{n}   0         ck{n}   rc1_{n}  vdd 0  latch",
        f"Xrc2_{n}   rc1_{n}   ckb{n}  rc2_{n}  vdd 0  latch",
        f"Xrc3_{n}   rc2_{n}   ck{n}   rc3_{n}  vdd 0  latch",
        f"Xrc4_{n}   rc3_{n}   ckb{n}  rc4_{n}  vdd 0  latch"])


def change_time(step, start, hold):
    """Control change into measured step (0 first), half a period before its hold starts."""
    return start + step * hold - PERIOD / 2


def read_time(step, start, hold):
    """Start of the last period of measured step's hold, where its edges are read."""
    return start + (step + 1) * hold - 3 * PERIOD / 2


def settled_read_time(period, start):
    """Start of one of the settled periods before the first code change, 0 the latest.

    The latest period read ends a period before the change, so that no edge
    that it pairs reaches the change.
    """
    return start - PERIOD / 2 - (period + 2) * PERIOD


def stepped_sources(index, codes, vdd, start, hold):
    """PWL sources behind 100 ohm on one interpolator's pins, holding codes[0] to start, then each code for hold."""
    lines, nodes = [], []
    for name in PINS:
        levels = [controls(code)[name] * vdd for code in codes]
        points = [(0.0, levels[0])]
        for step in range(1, len(codes)):
            if levels[step] != levels[step - 1]:
                time = change_time(step - 1, start, hold)
                points += [(time, levels[step - 1]), (time + EDGE, levels[step])]
        node = f"p{index}_{name}"
        lines.append(f"V{node} {node}_source 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
        lines.append(f"R{node} {node}_source {node} 100")
        nodes.append(node)
    return lines, " ".join(nodes)


# Receive clock path to the ck rise at code 0, node and edge, pad first.
# clkrx inverts once, quad's buffer and first limiter six times, the phase
# average not at all, the averaged limiter five times, the tree not at all,
# and pi six times (line, blend, output stage, two trim stages and driver).
# The averaged limiter takes i from the falling edges of the first limiters,
# so the path starts on the pad's rising edge.
PAD_PATH   = (("v(clkpad)", "rise"), ("v(xrx.ck)", "fall"), ("v(xrx.xquad.ia)", "fall"),
              ("v(xrx.xquad.is)", "fall"), ("v(xrx.i1)", "rise"), ("v(i)", "rise"))
PATH_NAMES = ("clkrx", "quad", "average", "limiter", "tree")
PHASES     = ("i", "q", "ib", "qb")


def pi_path_nodes(index):
    return (("v(i)", "rise"), (f"v(xpd{index}.la)", "fall"), (f"v(xpd{index}.mix)", "rise"))


CURVE_RUN = """
* Supplies
Vdd   vdd_source   0  {vdd}
Rdd   vdd_source   vdd  10m

* Far end of the clock line
{pad}

* Clock lane receiver and tree
Xrx   clkpad  i q ib qb  vdd 0  rxclk near={near}

* Measured interpolators and their loads
{interpolators}

* The operating point of the tree and its interpolators fails or takes
* thousands of iterations, so the run starts from zero with uic. Each duty
* loop's control starts at mid-rail, which it leaves in fewer periods than it
* would leave a rail.
.ic {control_ics}

.tran 0.5p {stop} 0 {max_step} uic
{measures}
"""


@dataclasses.dataclass
class Plan:
    """Codes of one run, one list an interpolator, and when they are held."""
    groups: list                 # codes of each interpolator, the first held while the run settles
    start:  float                # s, first measured code's hold starts
    hold:   float = HOLD         # s, each measured code

    @property
    def steps(self):
        return max(len(codes) for codes in self.groups) - 1

    @property
    def stop(self):
        return self.start + self.steps * self.hold + PERIOD / 2


def after_read(name, node, level, edge, read):
    """A crossing's time after read. ngspice prints a time to six digits, a tenth of a ps past 10 ns."""
    return (f".meas tran {name} trig at={read:.9g} "
            f"targ v({node}) val={level:.4f} {edge} td={read:.9g}")


def curve_deck(name, plan, corner, far_end, path_index=None, max_step=MAX_STEP):
    """The tree fed at its pad with the plan's interpolators on its near ports.

    With path_index, the deck writes the receive clock path's nodes through
    that interpolator.
    """
    if not 0 < len(plan.groups) < NEAR:
        raise ValueError(f"{len(plan.groups)} measured interpolators, the near ports take 1 to {NEAR - 1}")
    half = corner.vdd / 2
    blocks, measures_lines = [], []
    for index, codes in enumerate(plan.groups):
        lines, nodes = stepped_sources(index, codes, corner.vdd, plan.start, plan.hold)
        blocks += lines
        blocks.append(interpolator(index, nodes))
        for step in range(len(codes) - 1):
            read = read_time(step, plan.start, plan.hold)
            measures_lines.append(after_read(f"ckrise{step}_{index}", f"ck{index}", half, "rise=1", read))
            for count in (1, 2):
                measures_lines.append(after_read(f"ckfall{step}_{index}_{count}", f"ck{index}", half,
                                                 f"fall={count}", read))
        # ckb's rise after ck's, with the first code held and the loop settled
        for period in range(SETTLED):
            read = settled_read_time(period, plan.start)
            measures_lines.append(after_read(f"ckset{period}_{index}", f"ck{index}", half, "rise=1", read))
            for count in (1, 2):
                measures_lines.append(after_read(f"ckbset{period}_{index}_{count}", f"ckb{index}", half,
                                                 f"rise={count}", read))
    for step in range(plan.steps):
        read = read_time(step, plan.start, plan.hold)
        for phase in PHASES:
            measures_lines.append(after_read(f"{phase}rise{step}", phase, half, "rise=1", read))
    body = CURVE_RUN.format(vdd=f"{corner.vdd:g}", pad=pad_source(*far_end),
                            near=NEAR - len(plan.groups), interpolators="\n".join(blocks),
                            control_ics=" ".join(f"v(xpd{i}.dc)={half:.4f}" for i in range(len(plan.groups))),
                            stop=f"{plan.stop:.6g}", max_step=max_step, measures="\n".join(measures_lines))
    names = tuple(line.split()[2] for line in measures_lines)
    vectors = ()
    if path_index is not None:
        vectors = tuple(node for node, _ in PAD_PATH[:-1] + pi_path_nodes(path_index))
    return Deck(name=name, body=body, measures=names, stop=plan.stop, vectors=vectors,
                includes=("analog/rxclk.sp",) + load_includes(corner))


# ============================================================================
# Figures of a run
# ============================================================================

def first_fall_after(rise, falls):
    """The first of the falls after rise, in the same unit."""
    later = [fall for fall in falls if fall is not None and np.isfinite(fall) and fall > rise]
    if not later:
        raise SimulationError(f"no fall of ck follows its rise at {rise:.4g}")
    return min(later)


def run_figures(result, plan):
    """Delay and duty error of each code read in a run, and the four phases' rises at its read, in ps.

    Each measure is the crossing's time after its read time.
    """
    found = result.measures
    origin = ORIGIN * 1e12
    period = PERIOD * 1e12
    figures = {}
    for index, codes in enumerate(plan.groups):
        for step, code in enumerate(codes[1:]):
            read = read_time(step, plan.start, plan.hold) * 1e12
            rise = read + found[f"ckrise{step}_{index}"] * 1e12
            falls = [read + found[f"ckfall{step}_{index}_{count}"] * 1e12 for count in (1, 2)]
            fall = first_fall_after(rise, falls)
            phases = np.array([found[f"{phase}rise{step}"] for phase in PHASES]) * 1e12
            figures[code] = {"delay": float(np.mod(rise - origin, period)),
                             "duty": float(fall - rise - period / 2),
                             "phases": np.mod(read + phases - origin, period), "rise": rise}
    return figures


def settled_spacing(result, plan):
    """ckb's rise after ck's rise less half a period, in ps, each interpolator and settled period.

    The odd slicer samples on ckb's rise, which the duty loop does not sense,
    and a code held for the whole run lets the loop settle, as the lane holds
    its trained code.
    """
    found = result.measures
    period = PERIOD * 1e12
    spacing = []
    for index in range(len(plan.groups)):
        for settled in range(SETTLED):
            rise = found[f"ckset{settled}_{index}"] * 1e12
            later = [found[f"ckbset{settled}_{index}_{count}"] * 1e12 for count in (1, 2)]
            later = [edge for edge in later if edge is not None and np.isfinite(edge) and edge > rise]
            if not later:
                raise SimulationError(f"no rise of ckb{index} follows ck{index}'s settled rise {settled}")
            spacing.append(min(later) - rise - period / 2)
    return np.array(spacing)


def node_crossings(result, node, edge, start, stop):
    """Crossings in ps of a written node at its mid-swing over [start, stop] in s."""
    time = result.scale
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise SimulationError(f"{node}: nothing written from {start:.4g} to {stop:.4g} s")
    level = clock_path.mid_level(result.vectors[node][inside], node)
    # After a breakpoint ngspice restarts with steps below the written time's
    # ten digits, so the first of each repeated time is kept.
    kept = np.concatenate(([True], np.diff(time) > 0))
    return clock_path.crossings(time[kept] * 1e12, result.vectors[node][kept], level, edge)


# clkrx, quad and the averaged limiter each hold coupling capacitors, whose
# lead at 4 GHz can exceed the stage's own lag, so their output may cross up to
# a quarter period before the input; clkrx's does at tt. A CMOS stage and the
# phase average only lag.
PAD_LEADS = (PERIOD / 4, PERIOD / 4, 0.0, PERIOD / 4, 0.0)

# A CMOS stage read on a wrapped edge shows as nearly a period.
LONGEST = 3 * PERIOD / 4


def receive_path(result, index, end, window):
    """Stages from the pad to ck's rise at end (ps), back through interpolator index, and the pad's phase.

    The nodes are read over window (s, start and stop), the period that holds
    the rise. Returns ((stage, ps), ...) pad first and the pad crossing's
    phase after the source edge in ps.
    """
    period = PERIOD * 1e12
    nodes = PAD_PATH[:-1] + pi_path_nodes(index)
    start, stop = window[0] - PERIOD, window[1]
    times = {node: node_crossings(result, node, edge, start, stop) for node, edge in nodes}
    pi_chain = [(node, times[node], 0.0) for node, _ in pi_path_nodes(index)[::-1]]
    try:
        pi_parts = clock_path.stages_back(end, pi_chain, period, LONGEST * 1e12)
        i_rise = end - sum(delay for _, delay in pi_parts)
        pad_chain = [(name, times[node], lead * 1e12)
                     for name, (node, _), lead in zip(PATH_NAMES[::-1], PAD_PATH[-2::-1], PAD_LEADS[::-1])]
        stages = clock_path.stages_back(i_rise, pad_chain, period, LONGEST * 1e12)
    except ValueError as error:
        raise SimulationError(f"receive clock path: {error}") from None
    pad = i_rise - sum(delay for _, delay in stages)
    path = tuple(stages) + (("pi", sum(delay for _, delay in pi_parts)),)
    return path, float(np.mod(pad - ORIGIN * 1e12, period))


# ============================================================================
# Curve
# ============================================================================

# Two runs of two interpolators, 16 codes each, side by side. A time point of
# a run of four costs twice that of a run of two, so one run of four costs a
# twentieth more CPU and ends in twice the time, and four runs of one cost a
# tenth more (Interpolator curve replayed through behavioural sources, section 4.4).
INTERPOLATORS = 2
RUNS          = 2
START         = 5.5e-9          # s, the tree starts and each duty loop settles from zero, the quadrature last at ss


def plans(hold=HOLD, runs=RUNS, interpolators=INTERPOLATORS, start=START):
    """Every code read once, each interpolator stepping through neighbouring codes.

    Each interpolator settles on the code below its first, so that every code
    is read two periods after a step from its neighbour, as the logic steps it.
    """
    count = runs * interpolators
    if CODES % count:
        raise ValueError(f"{count} interpolators do not share {CODES} codes evenly")
    each = CODES // count
    result = []
    for run in range(runs):
        groups = []
        for index in range(interpolators):
            first = (run * interpolators + index) * each
            groups.append([(first - 1) % CODES] + list(range(first, first + each)))
        result.append(Plan(groups=groups, start=start, hold=hold))
    return result


@dataclasses.dataclass
class Curve:
    delays: np.ndarray           # ps, ck rise after the source rise at each code, within a period
    duty:   np.ndarray           # ps, ck high time less half a period at each code
    phases: np.ndarray           # ps, rises of i, q, ib and qb at each code's read, one row a code
    path:   tuple                # (stage, ps), pad to ck at code 0, pad first
    pad:    float                # ps, pad crossing of the path after the source edge
    odd_spacing: np.ndarray = None  # ps, ckb's rise after ck's less half a period, settled, each interpolator and period


def measure(corner, folder, steps, hold=HOLD, jobs=None, max_step=MAX_STEP):
    """All 64 codes behind the real tree, fed at the pad by the far-end clock of steps."""
    far_end = far_end_clock(steps)
    schedule = plans(hold)
    path_run, path_index = next((number, index) for number, plan in enumerate(schedule)
                                for index, codes in enumerate(plan.groups) if 0 in codes[1:])
    decks = [curve_deck(f"pi_curve{number}", plan, corner, far_end,
                        path_index if number == path_run else None, max_step)
             for number, plan in enumerate(schedule)]
    figures, spacing = {}, []
    results = run_many(decks, corner, folder, jobs=jobs)
    for plan, result in zip(schedule, results):
        figures |= run_figures(result, plan)
        spacing.append(settled_spacing(result, plan))
    if sorted(figures) != list(range(CODES)):
        raise SimulationError(f"the curve read {len(figures)} codes of {CODES}")

    # Receive clock path at code 0
    plan = schedule[path_run]
    step = plan.groups[path_index][1:].index(0)
    window = (read_time(step, plan.start, plan.hold), read_time(step, plan.start, plan.hold) + PERIOD)
    path, pad = receive_path(results[path_run], path_index, figures[0]["rise"], window)
    return Curve(delays=np.array([figures[code]["delay"] for code in range(CODES)]),
                 duty=np.array([figures[code]["duty"] for code in range(CODES)]),
                 phases=np.array([figures[code]["phases"] for code in range(CODES)]),
                 path=path, pad=pad, odd_spacing=np.concatenate(spacing))
