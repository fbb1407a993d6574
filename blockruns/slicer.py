# ----------------------------------------------------------------------------
# slicer.py   slicer block runs: calibration, offset, transfers, timing
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import slicer as measure
from spice import Deck, SimulationError, run

PERIOD     = 250e-12       # 4 GHz clock
FIRST_EDGE = 50e-12        # first rising edge of the clock source
EDGE       = 15e-12        # clock and data source edges
READ_AHEAD = 20e-12        # q is read this long before the next source edge
SOURCE_OHM = 25            # pad seen through the 50 ohm termination and the line
STAGES     = 4             # span moves before a search gives up
TRIM_BITS  = 6
SCAN_BITS  = 7

# Each DAC's bias diodes, code inverters and source gates are off in the
# first operating-point guess. A nodeset puts those nodes near their settled
# levels, 50 mV inside the rails and 20 mV apart across each pass switch,
# because the model returns no conductance at exactly zero drain voltage.
BIAS    = "{vdd-0.3}"
GATE    = "{vdd-0.32}"
HIGH    = "{vdd-0.05}"
LOW     = "0.05"

# ngspice still reports a singular matrix at times, on a switch or on a
# device's thermal node, and a time step can stall (the trim DAC at code 63
# at ff, a mismatch seed at tt, a trim staircase at ff that stalled under the
# first three sets and ran under a tighter abstol). A deck that fails either
# way is run again with the next set of solver options, and fails once all of
# them have.
OPTIONS = ("gmin=1e-8", "pivrel=1e-9 rshunt=1e9", "gmin=1e-9", "gmin=1e-8 abstol=1e-13")
RETRIED = re.compile(r"(?i)singular matrix|timestep too small")


# The stacks of eight of the lower bits and of their diode start out with no
# current and a singular matrix, and the scan DAC's operating point then fell
# through gmin stepping to source stepping. Each stack node is set at its
# drop below vdd at tt, and a stack that carries no current 5 mV a device.
STACK_NODES = "abcdefg"
STACK_DROP  = (0.008, 0.016, 0.025, 0.036, 0.049, 0.067, 0.097)
IDLE_DROP   = 0.005
LOW_BITS    = 3


def stack_nodesets(code, bits):
    """Nodes of the diode stack and of each lower bit's stack, trim DAC stacks per side."""
    nodes = [(f"low{node}", f"{{vdd-{drop:g}}}") for node, drop in zip(STACK_NODES, STACK_DROP)]
    for bit in range(LOW_BITS):
        high = (code >> bit) & 1
        if bits == TRIM_BITS:
            sides = (("stackp", high), ("stackn", not high))
        else:
            sides = (("stack", True),)
        for prefix, carrying in sides:
            for index, node in enumerate(STACK_NODES):
                drop = STACK_DROP[index] if carrying else IDLE_DROP * (index + 1)
                nodes.append((f"{prefix}{bit}{node}", f"{{vdd-{drop:g}}}"))
    return nodes


# The clock chain and the slicer, with ck low, leave the tail, tp and tn on
# leakage alone, and every operating point fell to dynamic gmin stepping,
# 600 to 1,400 iterations and 30 to 45 % of a search's analysis time. A
# nodeset puts ck low, the latch's internal nodes in reset and the tail 20 mV
# above vref, and the operating point then converges in 10 to 25 iterations
# on the same levels. q and qb get none, since a nodeset at their balanced
# level changed the run's transient.
TAIL_ABOVE_VREF = 0.02
RESET_DRAIN     = 0.025


def clock_nodesets(copies):
    nodes = [("clockin", "0"), ("clockmid", "{vdd}")] + [(f"ck{k}", "0") for k in range(copies)]
    return " ".join(f"v({node})={value}" for node, value in nodes)


def slicer_nodesets(k, vref):
    nodes = [(f"xslicer{k}.ckn", "{vdd}"), (f"xslicer{k}.tail", f"{vref + TAIL_ABOVE_VREF:.4g}"),
             (f"tp{k}", f"{RESET_DRAIN:g}"), (f"tn{k}", f"{RESET_DRAIN:g}"),
             (f"xslicer{k}.ap", "0"), (f"xslicer{k}.am", "0"),
             (f"xslicer{k}.apb", "{vdd}"), (f"xslicer{k}.amb", "{vdd}")]
    return " ".join(f"v({node})={value}" for node, value in nodes)


def dac_nodesets(instance, code, bits):
    nodes = [("reference", "0.25"), ("biashigh", BIAS), ("biaslow", BIAS)]
    for bit in range(bits):
        high = (code >> bit) & 1
        nodes += [(f"codeb{bit}", LOW if high else HIGH),
                  (f"gatep{bit}", GATE if high else HIGH),
                  (f"gaten{bit}", HIGH if high else GATE)]
    nodes += stack_nodesets(code, bits)
    return " ".join(f"v({instance}.{node})={value}" for node, value in nodes)


# ============================================================================
# Setup
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Setup:
    vref:       float                 # volts at the vref input of calsw
    dvt:        float = 0.0           # threshold shift of the inp device, volts
    mismatch:   tuple = ()            # (parameter, volts) pairs for the other devices
    trim_code:  int = 32
    scan_code:  int | None = None     # None leaves the scan DAC out
    cal:        bool = False


def edge_time(index):
    """Rising edge of the clock source, counted from 0."""
    return FIRST_EDGE + index * PERIOD


def code_sources(prefix, code, bits):
    lines = []
    for bit in range(bits):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {level}")
    return lines


def slicer_parameters(setup):
    """dvt, then the mismatch pairs, a mismatch value of dvt adding to the stated one."""
    values = {"dvt": setup.dvt}
    for name, value in setup.mismatch:
        values[name] = values.get(name, 0.0) + value
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


# ============================================================================
# Deck text
# ============================================================================

def clock_chain(copies):
    """PULSE behind a resistor, a shared inverter and one inverter for each copy."""
    shared = max(2, copies)
    lines = [f"Vclock clocksource 0 PULSE(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4g} {EDGE:.4g} {EDGE:.4g} "
             f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
             "Rclock clocksource clockin {100*rscale}",
             f"Nclockp clockmid clockin vdd vdd pmos_lvt l=20n nfin={2 * shared}",
             f"Nclockn clockmid clockin 0   0   nmos_lvt l=20n nfin={2 * shared}",
             "Cw_clockmid clockmid 0 {0.15f*wire*cscale}"]
    for k in range(copies):
        lines += [f"Nbufp{k} ck{k} clockmid vdd vdd pmos_lvt l=20n nfin=4",
                  f"Nbufn{k} ck{k} clockmid 0   0   nmos_lvt l=20n nfin=4"]
    return lines + [".nodeset " + clock_nodesets(copies)]


def copy_lines(k, setup, pad_source):
    """One slicer with its input switch, DACs and a latch input on each output."""
    lines = [f"Vpad{k} padsource{k} 0 {pad_source}",
             f"Rpad{k} padsource{k} pad{k} {{{SOURCE_OHM}*rscale}}",
             f"Vref{k} refsource{k} 0 {setup.vref:.6g}",
             f"Rref{k} refsource{k} ref{k} {{{SOURCE_OHM}*rscale}}",
             f"Xswitch{k} pad{k} ref{k} cal inp{k} inm{k} vdd 0 calsw",
             f"Xslicer{k} inp{k} inm{k} ck{k} tp{k} tn{k} q{k} qb{k} vdd 0 slicer {slicer_parameters(setup)}",
             f"Xtrim{k} " + " ".join(f"trim{b}" for b in reversed(range(TRIM_BITS))) + f" tp{k} tn{k} vdd 0 trimdac"]
    lines.append(".nodeset " + slicer_nodesets(k, setup.vref))
    lines.append(".nodeset " + dac_nodesets(f"xtrim{k}", setup.trim_code, TRIM_BITS))
    if setup.scan_code is not None:
        lines.append(f"Xscan{k} " + " ".join(f"scan{b}" for b in reversed(range(SCAN_BITS)))
                     + f" tp{k} tn{k} vdd 0 scandac")
        lines.append(".nodeset " + dac_nodesets(f"xscan{k}", setup.scan_code, SCAN_BITS))
    # latch input devices as the next stage
    for net in (f"q{k}", f"qb{k}"):
        lines += [f"Nloadp_{net} load_{net} {net} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nloadn_{net} load_{net} {net} 0   0   nmos_lvt l=20n nfin=2"]
    return lines


def common_lines(setup, copies):
    lines = ["Vdd vdd 0 {vdd}", f"Vcal cal 0 {'{vdd}' if setup.cal else '0'}"]
    lines += code_sources("trim", setup.trim_code, TRIM_BITS)
    if setup.scan_code is not None:
        lines += code_sources("scan", setup.scan_code, SCAN_BITS)
    return lines + clock_chain(copies)


def decision_deck(name, setup, pad_sources, reads):
    """Copies of the slicer with the given pad sources, q read before each given edge."""
    lines = common_lines(setup, len(pad_sources))
    measures = []
    for k, source in enumerate(pad_sources):
        lines += copy_lines(k, setup, source)
    stop = edge_time(max(reads))
    for k in range(len(pad_sources)):
        for edge in reads:
            label = f"q{k}_{edge}"
            lines.append(f".meas tran {label} FIND v(q{k}) AT={edge_time(edge) - READ_AHEAD:.6g}")
            measures.append(label)
    # Thresholds and sampling instants at a 2 ps step match those at 1 ps to
    # 0.1 ps and the search's resolution at 60 % of the cost.
    lines.append(f".tran 2p {stop:.6g} 0 2p")
    return Deck(name, "\n".join(lines), measures=tuple(measures), stop=stop, vectors=("v(q0)",), options=OPTIONS[0])


def shares(result, copies, reads, vdd):
    return [measure.fraction_high([result.measures[f"q{k}_{edge}"] for edge in reads], vdd)
            for k in range(copies)]


# ============================================================================
# Sequences in one transient
# ============================================================================

# The StrongARM resets every cycle, so one transient can try a level or a
# step time each cycle. The first two decisions after the operating point can
# differ from later ones at the same level by a few mV, so each run rests two
# cycles before its first level or step is read.
WARM_CYCLES   = 2
SPAN_POINTS   = 5             # levels of a span check, its ends among them
STAIR_POINTS  = 3             # levels or step times a run, inside the bracket
STAIR_RUNS    = 12            # runs inside the bracket before a search gives up
LEVEL_CHANGE  = 150e-12       # pad level change after a source edge, with ck low
RETURN        = 150e-12       # a timing pulse returns this long after its source edge
SETTLE        = 10e-12        # quiet pad between one source ramp and the next

# The slicer's threshold follows how firmly its last decision was made, since
# the trim DAC's stacks keep charge from the time that tp and tn spent high.
# At C4 the threshold after a low decision was 0.20 mV higher after a level
# 0.1 mV from the threshold than after one 5 mV away, and 0.10 mV lower
# again after one 100 mV away. Each read level therefore follows a preset
# level PRESET_MV outside its bracket, as each bit of the lane follows a data
# bit. 50 mV is half the lane's least eye height at the data phase, 99.4 mV
# at ff, and a preset there leaves the threshold within 0.05 mV of one at
# 100 mV.
PRESET_MV     = 50.0

# A 4 ps step halves a cycle's cost, but stalled on the clock input's edge
# in some runs whatever the solver options or integration method, so the
# step stays at 2 ps.
SEQUENCE_STEP = 2e-12


def events_source(initial, events):
    """PWL that holds each level until an event's time, then ramps to its level over one edge."""
    points, level, free = [(0.0, initial)], initial, 0.0
    for time, target in events:
        if time < free:
            raise SimulationError(f"pad event at {time * 1e12:.1f} ps overlaps the ramp before it")
        if target != level:
            points += [(time, level), (time + EDGE, target)]
            level, free = target, time + EDGE + SETTLE
    return "PWL(" + " ".join(f"{time:.6g} {value:.7g}" for time, value in points) + ")"


def sequence_deck(name, setup, source, cycles, vectors=("v(q0)",)):
    """One slicer whose pad follows the given source, run over the given clock cycles."""
    lines = common_lines(setup, 1) + copy_lines(0, setup, source)
    stop = edge_time(cycles)
    lines.append(f".tran {SEQUENCE_STEP:g} {stop:.6g} 0 {SEQUENCE_STEP:g}")
    return Deck(name, "\n".join(lines), stop=stop, vectors=tuple(vectors), options=OPTIONS[0])


def staircase_deck(name, setup, levels_mv):
    """Pad at vref plus each level in turn, one a clock cycle, changed while ck is low."""
    volts = [setup.vref + level * 1e-3 for level in levels_mv]
    events = [(edge_time(index - 1) + LEVEL_CHANGE, volts[index]) for index in range(1, len(volts))]
    return sequence_deck(name, setup, events_source(volts[0], events), len(volts))


def decision_reads(first, count):
    """Instants at which q holds the decisions on source edges first to first + count - 1."""
    return [edge_time(first + index + 1) - READ_AHEAD for index in range(count)]


def staircase_decisions(result, count, vdd):
    """Decision on every source edge of a staircase deck, as 0 or 1."""
    levels = measure.values_at(result.scale, result.vectors["v(q0)"], decision_reads(0, count))
    return [int(value) for value in measure.decisions(levels, vdd)]


# ============================================================================
# Threshold search
# ============================================================================

THRESHOLD_READS = (1, 2)    # decisions on source edges 0 and 1, read before edges 1 and 2


def run_round(corner, folder, decks, jobs=None):
    """Decks side by side, each singular-matrix failure run again with the next options."""
    results = [None] * len(decks)
    pending = list(range(len(decks)))
    for attempt, options in enumerate(OPTIONS):
        batch = [dataclasses.replace(decks[i], options=options) for i in pending]
        workers = max(1, min(len(batch), jobs or int(os.environ.get("MAULINK_JOBS", "4"))))
        with ThreadPoolExecutor(workers) as pool:
            outcomes = list(pool.map(lambda deck: attempt_run(deck, corner, folder), batch))
        retry = []
        for index, outcome in zip(pending, outcomes):
            if isinstance(outcome, SimulationError):
                if not RETRIED.search(str(outcome)) or attempt == len(OPTIONS) - 1:
                    raise outcome
                retry.append(index)
            else:
                results[index] = outcome
        pending = retry
        if not pending:
            break
    return results


def attempt_run(deck, corner, folder):
    try:
        return run(deck, corner, folder)
    except SimulationError as error:
        return error


def preset_sequence(rising, falling, below, above):
    """Levels of one run and the indices of its read levels, each read level after a preset.

    The run rests WARM_CYCLES cycles at the lower preset, then reads each
    rising level after a cycle at that preset, so that it follows a firm low
    decision, and each falling level after a cycle at the upper preset, so
    that it follows a firm high one.
    """
    levels = [below if rising else above] * (WARM_CYCLES - 1)
    reads = []
    for preset, group in ((below, rising), (above, falling)):
        for level in group:
            levels.append(preset)
            reads.append(len(levels))
            levels.append(level)
    return levels, reads


def threshold_sequence(bounds, count_low, count_high):
    """Levels and read indices of one run, which rises through the first bracket and falls through the second.

    The presets lie PRESET_MV below the bracket of the threshold after a low
    decision and PRESET_MV above the bracket of the threshold after a high
    decision.
    """
    (low_low, low_high), (high_low, high_high) = bounds
    rising = measure.stage_points(low_low, low_high, count_low) if count_low else []
    falling = measure.stage_points(high_low, high_high, count_high)[::-1] if count_high else []
    return preset_sequence(rising, falling, low_low - PRESET_MV, high_high + PRESET_MV)


def span_sequence(low, high):
    """Levels and read indices of a span check, SPAN_POINTS levels rising and falling, ends included."""
    points = measure.stage_points(low, high, SPAN_POINTS, ends=True)
    return preset_sequence(points, points[::-1], low - PRESET_MV, high + PRESET_MV)


def threshold_bands(corner, folder, name, setups, spans, resolution_mv=0.2, jobs=None):
    """Threshold in mV of each setup after a low and after a high decision, each to resolution_mv.

    The pad is stepped around vref with inm at vref, as in the lane, one level
    a clock cycle in one transient, each level changed while ck is low, and
    each read level follows a preset (preset_sequence). Every decision after
    the first WARM_CYCLES bounds the threshold that its last decision selects,
    and a preset's own decision lies far outside every bracket. A first run
    rises and falls through SPAN_POINTS levels
    across the span, ends included, and a span without both flips moves by its
    own width, STAGES times at most. Each later run tries up to STAIR_POINTS
    levels inside each bracket that is still wider than resolution_mv. The
    searches of all setups run side by side.
    """
    infinite = [[-math.inf, math.inf], [-math.inf, math.inf]]
    bounds = {key: [list(side) for side in infinite] for key in setups}
    span = {key: list(spans[key]) for key in setups}
    checked = set()
    for stage in range(STAGES):
        pending = [key for key in setups if key not in checked]
        if not pending:
            break
        plans = {key: span_sequence(*span[key]) for key in pending}
        decks = [staircase_deck(f"{name}_{key}_span{stage}", setups[key], plans[key][0]) for key in pending]
        for key, result in zip(pending, run_round(corner, folder, decks, jobs)):
            levels, reads = plans[key]
            decided = staircase_decisions(result, len(levels), corner.vdd)
            found = measure.history_bounds(levels, decided, WARM_CYCLES, infinite)
            read = [decided[index] for index in reads]
            low, high = span[key]
            if all(math.isfinite(value) for side in found for value in side):
                bounds[key] = found
                checked.add(key)
            elif not any(read):
                span[key] = [high, high + (high - low)]
            elif all(read):
                span[key] = [low - (high - low), low]
            else:
                raise SimulationError(f"{name}: {key} flips inside the span after one last decision only")
    if len(checked) != len(setups):
        raise SimulationError(f"{name}: no flip inside {STAGES} spans")

    def open_count(key, side):
        low, high = bounds[key][side]
        return 0 if high - low <= resolution_mv else measure.interior_count(high - low, resolution_mv, STAIR_POINTS)

    for stage in range(STAIR_RUNS):
        pending = [key for key in setups if open_count(key, 0) or open_count(key, 1)]
        if not pending:
            break
        levels = {key: threshold_sequence(bounds[key], open_count(key, 0), open_count(key, 1))[0] for key in pending}
        decks = [staircase_deck(f"{name}_{key}_stair{stage}", setups[key], levels[key]) for key in pending]
        for key, result in zip(pending, run_round(corner, folder, decks, jobs)):
            decided = staircase_decisions(result, len(levels[key]), corner.vdd)
            bounds[key] = measure.history_bounds(levels[key], decided, WARM_CYCLES, bounds[key],
                                                 tolerance=resolution_mv / 2)
    if any(open_count(key, side) for key in setups for side in (0, 1)):
        raise SimulationError(f"{name}: threshold not resolved in {STAIR_RUNS} runs")
    return {key: tuple(sum(bounds[key][side]) / 2 for side in (0, 1)) for key in setups}


def threshold_searches(corner, folder, name, setups, spans, resolution_mv=0.2, jobs=None):
    """Input differential in mV at which each setup's decision flips, midway between its two thresholds.

    In random data each decision follows a low or a high one, so the figure
    is the mean of the thresholds after each.
    """
    bands = threshold_bands(corner, folder, name, setups, spans, resolution_mv=resolution_mv, jobs=jobs)
    return {key: (after_low + after_high) / 2 for key, (after_low, after_high) in bands.items()}


# ============================================================================
# Calibration and offset
# ============================================================================

def calibrate_many(corner, folder, cases, vref, name="calibrate", jobs=None):
    """Trim codes and flags of several (dvt, mismatch) cases, searched side by side.

    Each case runs the offset calibration that the logic runs, with cal high
    so that both inputs see vref, one trim bit a round.
    """
    codes = [0] * len(cases)
    for bit in reversed(range(TRIM_BITS)):
        decks = []
        for index, (dvt, mismatch) in enumerate(cases):
            trial = codes[index] | (1 << bit)
            setup = Setup(vref=vref, dvt=dvt, mismatch=tuple(mismatch), trim_code=trial, cal=True)
            decks.append(decision_deck(f"{name}{index}_{trial}", setup, [f"{vref:.6g}"], THRESHOLD_READS))
        for index, result in enumerate(run_round(corner, folder, decks, jobs)):
            share = shares(result, 1, THRESHOLD_READS, corner.vdd)[0]
            codes[index] = measure.approximation_step(codes[index], bit, share)
    return [(code, measure.end_of_range(code, TRIM_BITS)) for code in codes]


def calibrate(corner, folder, dvt, vref, mismatch=(), name="calibrate"):
    """Trim code and flag from the offset calibration that the logic runs."""
    return calibrate_many(corner, folder, [(dvt, mismatch)], vref, name=name)[0]


# A span of 12.8 mV is the offsets' resolution of 0.2 mV times 4 to the third,
# so that the span run's quarters and two runs of three levels end at it.
# Offsets after trim and untrimmed offsets about the stated dvt lie inside,
# and the span check moves a span that misses.
OFFSET_SPAN_MV = 6.4


def offset_mv(corner, folder, dvt, code, vref, mismatch=(), name="offset", span_mv=OFFSET_SPAN_MV):
    """Input-referred offset in mV with the given trim code, input switch in normal state."""
    setup = Setup(vref=vref, dvt=dvt, mismatch=tuple(mismatch), trim_code=code)
    return threshold_searches(corner, folder, name, {"code": setup},
                              {"code": (-span_mv, span_mv)})["code"]


def offsets_mv(corner, folder, cases, vref, name="offsets", span_mv=OFFSET_SPAN_MV, jobs=None, resolution_mv=0.2):
    """Offsets of several (dvt, code, mismatch) cases, searched side by side.

    An untrimmed slicer's threshold lies near its stated dvt, so the span of
    a case at the middle trim code is centred there, which spares a span run
    at 40 mV. The span check still moves a span that holds no flip.
    """
    setups = {index: Setup(vref=vref, dvt=dvt, mismatch=tuple(mismatch), trim_code=code)
              for index, (dvt, code, mismatch) in enumerate(cases)}
    middle = 1 << (TRIM_BITS - 1)
    centres = {index: dvt * 1e3 if code == middle else 0.0 for index, (dvt, code, _) in enumerate(cases)}
    spans = {index: (centres[index] - span_mv, centres[index] + span_mv) for index in setups}
    found = threshold_searches(corner, folder, name, setups, spans, resolution_mv=resolution_mv, jobs=jobs)
    return [found[index] for index in sorted(found)]


# ============================================================================
# DAC transfers
# ============================================================================

def trim_lsb(corner, folder, vref, name="trim", jobs=None, span_mv=128.0, resolution_mv=0.5):
    """Trim DAC mV per code from thresholds at codes 0 and 63, the model's one figure of the DAC.

    Code 0 lowers the threshold and code 63 raises it, so each span covers
    one side of zero. The width is the resolution times 4 to the fourth, so
    that the span run's quarters and three runs of three levels end at it.
    """
    top = (1 << TRIM_BITS) - 1
    setups = {code: Setup(vref=vref, trim_code=code) for code in (0, top)}
    spans = {0: (-span_mv, 0.0), top: (0.0, span_mv)}
    thresholds = threshold_searches(corner, folder, name, setups, spans, resolution_mv=resolution_mv, jobs=jobs)
    return measure.per_code(0, top, thresholds)


def scan_transfer(corner, folder, vref, name="scan", jobs=None, span_mv=240.0, resolution_mv=1.0):
    """Scan DAC mV per code and span, trim DAC at code 32 on the same nodes, to a millivolt."""
    top = (1 << SCAN_BITS) - 1
    codes = (0, top // 2, top // 2 + 1, top)
    setups = {code: Setup(vref=vref, trim_code=1 << (TRIM_BITS - 1), scan_code=code) for code in codes}
    spans = {code: (-span_mv, span_mv) if code in (0, top) else (-span_mv / 8, span_mv / 8) for code in codes}
    thresholds = threshold_searches(corner, folder, name, setups, spans, resolution_mv=resolution_mv, jobs=jobs)
    return measure.transfer(codes, thresholds) | {"thresholds": thresholds}


# ============================================================================
# Timing
# ============================================================================

CLOCK_DELAY = 14e-12        # ck's mid-rail rise after the source's, tt, centres the window

# Near the instant the slicer's kickback bends the step at inp, and the
# measured step time moves 1.2 to 1.7 ps a ps of source time. The first run
# therefore tries six times, 32 ps apart across 160 ps, each later run
# spaces its pulses for three quarters of the resolution, and a run that
# can close its bracket with one pulse more than STAIR_POINTS takes it.
# Five times 40 ps apart, spaced for the resolution itself, left 0.2 ps or
# more after four runs and needed a sixth run of one pulse.
VERNIER_POINTS = 6
AIM            = 0.75


def vernier_deck(name, setup, amplitude, blocks):
    """Blocks of pulses, one pulse a clock cycle, each step at its own time after its source edge.

    Each block is (rising, times). A rising block rests low and each pulse
    rises at its time and falls back RETURN after its source edge, while ck is
    low; a falling block is the mirror. The first block rests WARM_CYCLES
    cycles before its first pulse. The times run from late to early, so that the
    decision before each step is the old state, as in a single step, up to
    the first step decided in its new state. A later block rests one cycle,
    since only the first decisions of a run stray.
    """
    low, high = setup.vref - amplitude, setup.vref + amplitude
    schedule = []
    for rising, times in blocks:
        base = low if rising else high
        rest = WARM_CYCLES if not schedule else 1
        schedule += [(base, None)] * rest + [(base, time) for time in sorted(times, reverse=True)]
    events = []
    for cycle, (base, time) in enumerate(schedule):
        if time is not None:
            pulse = high if base == low else low
            events.append((edge_time(cycle) + time - EDGE / 2, pulse))
        following = schedule[cycle + 1][0] if cycle + 1 < len(schedule) else base
        events.append((edge_time(cycle) + RETURN, following))
    deck = sequence_deck(name, setup, events_source(schedule[0][0], events), len(schedule),
                         vectors=("v(q0)", "v(inp0)", "v(ck0)"))
    return deck, schedule


def vernier_readings(result, schedule, vref, vdd):
    """(rising, source time, step after ck's mid-rail rise in ps, 1 for the old state) of every pulse."""
    time, q = result.scale, result.vectors["v(q0)"]
    readings = []
    for cycle, (base, step) in enumerate(schedule):
        if step is None:
            continue
        edge = edge_time(cycle)
        rising = base < vref
        clock = measure.crossing_near(time, result.vectors["v(ck0)"], vdd / 2, True, edge - 20e-12, edge + 80e-12)
        crossing = measure.crossing_near(time, result.vectors["v(inp0)"], vref, rising,
                                         edge + step - 20e-12, edge + step + 40e-12)
        decided = int(measure.decisions(measure.values_at(time, q, decision_reads(cycle, 1)), vdd)[0])
        readings.append((rising, step, (crossing - clock) * 1e12, int(decided != rising)))
    return readings


def sampling_instants(corner, folder, vref, amplitude=0.04, name="sampling", window_ps=80.0, resolution_ps=0.2,
                      jobs=None, scan_dac=False):
    """Instant after ck's mid-rail rise at which a pad step is effectively sampled.

    A step earlier than the instant is decided in its new state. The step time
    is its crossing of vref at inp, after the input switch, so the delay of the
    switch is inside the figure. The result is the mean of a rising and a
    falling step. Each run slides a pulse a cycle across the bracket of each
    direction, the rising block first, and the bracket closes on the measured
    step times of its ends, as a bisection on the step time would. With
    scan_dac the scan DAC at its zero code shares tp and tn with the trim
    DAC, as on the scan slicer.
    """
    setup = Setup(vref=vref, scan_code=(1 << (SCAN_BITS - 1)) if scan_dac else None)
    kinds = (True, False)
    label = {True: "rise", False: "fall"}
    window = (CLOCK_DELAY - window_ps * 1e-12, CLOCK_DELAY + window_ps * 1e-12)
    # (source time, measured ps, old state decided) of each bracket end
    brackets, found = {}, {}
    for stage in range(STAIR_RUNS + 1):
        pending = [rising for rising in kinds if rising not in found]
        if not pending:
            break
        tried = {}
        for rising in pending:
            if stage == 0:
                tried[rising] = measure.stage_points(*window, VERNIER_POINTS, ends=True)
            else:
                low, high = brackets[rising]
                count = measure.interior_count(high[1] - low[1], AIM * resolution_ps, STAIR_POINTS + 2)
                if count > STAIR_POINTS + 1:
                    count = STAIR_POINTS
                tried[rising] = measure.stage_points(low[0], high[0], count)
        deck, schedule = vernier_deck(f"{name}_{stage}", setup, amplitude, [(rising, tried[rising]) for rising in pending])
        result = run_round(corner, folder, [deck], jobs)[0]
        readings = vernier_readings(result, schedule, vref, corner.vdd)
        for rising in pending:
            # A pulse after a new-state decision starts from the other state
            # and can be sampled a few tenths of a ps apart, so each block is
            # read up to its first new state, late to early as it ran.
            own = [reading[1:] for reading in readings if reading[0] == rising]
            own = sorted(own[:measure.through_first([old for _, _, old in own], 0)])
            if stage == 0:
                if not (own[0][2] == 0 and own[-1][2] == 1):
                    raise SimulationError(f"{name}: the {label[rising]} step is not sampled "
                                          f"inside +-{window_ps} ps of the clock edge")
            else:
                own = [brackets[rising][0]] + own + [brackets[rising][1]]
            lower, upper = measure.rising_bracket([step for step, _, _ in own], [old for _, _, old in own])
            brackets[rising] = (own[lower], own[upper])
            if own[upper][1] - own[lower][1] <= resolution_ps:
                found[rising] = (own[lower][1] + own[upper][1]) / 2
    if len(found) != 2:
        raise SimulationError(f"{name}: sampling instant not resolved in {STAIR_RUNS} runs")
    return {"sampling_ps": (found[True] + found[False]) / 2, "rising_ps": found[True], "falling_ps": found[False]}


def sampling_instant_ps(corner, folder, vref, **options):
    """Mean sampling instant of a rising and a falling step, ps after ck's mid-rail rise."""
    return sampling_instants(corner, folder, vref, **options)["sampling_ps"]


# ============================================================================
# Mismatch
# ============================================================================

DEVICE = re.compile(r"(?im)^\s*N\w+\s.*?\bnfin\s*=\s*(\d+).*?\bdelvtrand\s*=\s*\{(\w+)\}")


def subcircuit_text(netlist, cell, depth=3):
    """Body of a subcircuit in a netlist file or in the files that it includes."""
    path = Path(netlist)
    text = path.read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if match:
        return match[1]
    if depth > 0:
        for include in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", text):
            child = Path(include) if Path(include).is_absolute() else path.parent / include
            if child.is_file():
                body = subcircuit_text(child, cell, depth - 1)
                if body is not None:
                    return body
    return None


def slicer_devices(netlist):
    """(parameter, fins) of every device in the slicer subcircuit of a netlist file."""
    body = subcircuit_text(netlist, "slicer")
    if body is None:
        raise SimulationError(f"no slicer subcircuit in {netlist}")
    devices = [(name, int(fins)) for fins, name in DEVICE.findall(body)]
    device_lines = re.findall(r"(?im)^\s*N\w+\s", body)
    if not devices or len(devices) != len(device_lines):
        raise SimulationError(f"{len(device_lines)} slicer devices, {len(devices)} with a delvtrand parameter")
    return devices

