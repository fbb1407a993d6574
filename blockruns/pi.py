# ----------------------------------------------------------------------------
# blockruns/pi.py   interpolator delay at each code through the clock lane
# ----------------------------------------------------------------------------

import numpy as np

from spice import Deck, run

CODES    = 64
PERIOD   = 250e-12
EDGE     = 15e-12          # TX clock source edges
SETTLE   = 2.5e-9          # start-up of the AC couplings, 6 time constants of the q tap coupling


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
* Clock lane receiver, the tree's other loads lowered by the interpolators here
Xrx   f2  i q ib qb  vdd 0  rxclk near={near}

{interpolators}

* The limiter chains and the interpolator's output stage idle at their trip
* point, where Newton finds no operating point, so the first stage of each is
* held low for the start.
.ic v(xrx.xquad.i1)=0 v(xrx.xquad.q1)=0 {output_ics}

.tran 0.5p {stop} 0 {max_step}
{measures}
"""

# One run carries eight data interpolators, each with the slicer and divider
# loads that it has in rxbit.
GROUP = 8
NEAR  = 16 - GROUP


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
# Stepped codes
# ============================================================================

# Each of eight interpolators steps through eight neighbouring codes, as the
# logic steps them, holding each for three periods and reading the edge
# 1.5 to 2.5 periods after the step.
# One run then gives the curve at a third of the cost of eight static runs.
HOLD = 3 * PERIOD


def stepped_sources(index, codes, vdd):
    """PWL sources behind the bench's source impedance on one interpolator's sel and wt pins."""
    names = [f"sel{n}" for n in range(3, -1, -1)] + [f"wt{j}" for j in range(15, -1, -1)]
    lines, nodes = [], []
    for name in names:
        levels = [controls(code)[name] * vdd for code in codes]
        points = [(0.0, levels[0])]
        for step in range(1, len(codes)):
            if levels[step] != levels[step - 1]:
                time = SETTLE + step * HOLD - PERIOD / 2
                points += [(time, levels[step - 1]), (time + EDGE, levels[step])]
        node = f"p{index}_{name}"
        lines.append(f"V{node} {node}_source 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
        lines.append(f"R{node} {node}_source {node} 100")
        nodes.append(node)
    return lines, " ".join(nodes)


def stepped_deck(groups, corner, front=FRONT, front_includes=FRONT_INCLUDES, max_step="1p"):
    vdd, half = corner.vdd, corner.vdd / 2
    blocks, measures_lines = [], []
    for index, codes in enumerate(groups):
        lines, nodes = stepped_sources(index, codes, vdd)
        blocks += lines
        blocks.append(interpolator(index, codes[0]).replace(pins(codes[0]), nodes, 1))
        for step in range(len(codes)):
            start = SETTLE + step * HOLD + PERIOD
            measures_lines.append(f".meas tran ckrise{step}_{index} when v(ckd{index})={half:.4f} rise=1 td={start:.6g}")
            measures_lines.append(f".meas tran ckfall{step}_{index} when v(ckd{index})={half:.4f} fall=1 td={start:.6g}")
    for phase in ("i", "q", "ib", "qb"):
        measures_lines.append(f".meas tran rise_{phase} when v({phase})={half:.4f} rise=1 td={SETTLE:.4g}")
    measures_lines.append(f".meas tran supply avg i(vdd) from={SETTLE:.4g} to={SETTLE + HOLD:.4g}")
    stop = SETTLE + max(len(codes) for codes in groups) * HOLD + PERIOD / 2
    body = LANE.format(vdd=f"{vdd:g}", front=front, near=NEAR + GROUP - len(groups),
                       interpolators="\n".join(blocks),
                       output_ics=" ".join(f"v(xpd{i}.mixb)=0" for i in range(len(groups))),
                       stop=f"{stop:.6g}", max_step=max_step, measures="\n".join(measures_lines))
    names = tuple(line.split()[2] for line in measures_lines)
    return Deck(name="pi_stepped", body=body, measures=names, stop=stop,
                includes=("analog/rxclk.sp",) + tuple(front_includes) + load_includes(corner))


def stepped_figures(result, groups):
    """Delay and duty error of every code of a stepped run, in ps, in code order."""
    found = result.measures
    origin = EDGE / 2 * 1e12
    period = PERIOD * 1e12
    phases = np.mod(np.array([found[f"rise_{p}"] for p in ("i", "q", "ib", "qb")]) * 1e12 - origin, period)
    figures = {}
    for index, codes in enumerate(groups):
        for step, code in enumerate(codes):
            rise = found[f"ckrise{step}_{index}"] * 1e12
            fall = found[f"ckfall{step}_{index}"] * 1e12
            figures[code] = {"delay": float(np.mod(rise - origin, period)),
                             "duty": float(np.mod(fall - rise, period) - period / 2),
                             "phases": phases, "supply": -found["supply"]}
    return [figures[code] for code in sorted(figures)]


def measure_stepped(corner, folder, max_step="1p", front=FRONT, front_includes=FRONT_INCLUDES):
    """All 64 codes in one clock lane run of eight stepping interpolators."""
    groups = [list(range(first, first + GROUP)) for first in range(0, CODES, GROUP)]
    result = run(stepped_deck(groups, corner, front, front_includes, max_step), corner, folder)
    return stepped_figures(result, groups)


def curve(corner, folder, max_step="1p"):
    """The 64 delays (ps, wrapped to one period) and the worst ck duty error (ps)."""
    figures = measure_stepped(corner, folder, max_step=max_step)
    delays = np.array([entry["delay"] for entry in figures])
    duty = max((entry["duty"] for entry in figures), key=abs)
    return delays, duty
