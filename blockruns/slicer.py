# ----------------------------------------------------------------------------
# slicer.py   slicer block runs: calibration, offset, transfers, timing
# ----------------------------------------------------------------------------

import dataclasses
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
BISECTIONS = 16            # bisection runs before a search gives up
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
# at ff, a mismatch seed at tt). A deck that fails either way is run again
# with the next set of solver options, and fails once all of them have.
OPTIONS = ("gmin=1e-8", "pivrel=1e-9 rshunt=1e9", "gmin=1e-9")
RETRIED = re.compile(r"(?i)singular matrix|timestep too small")


def dac_nodesets(instance, code, bits):
    nodes = [("reference", "0.25"), ("biashigh", BIAS), ("biaslow", BIAS)]
    for bit in range(bits):
        high = (code >> bit) & 1
        nodes += [(f"codeb{bit}", LOW if high else HIGH),
                  (f"gatep{bit}", GATE if high else HIGH),
                  (f"gaten{bit}", HIGH if high else GATE)]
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
    return lines


def copy_lines(k, setup, pad_source):
    """One slicer with its input switch, DACs and a latch input on each output."""
    lines = [f"Vpad{k} padsource{k} 0 {pad_source}",
             f"Rpad{k} padsource{k} pad{k} {{{SOURCE_OHM}*rscale}}",
             f"Vref{k} refsource{k} 0 {setup.vref:.6g}",
             f"Rref{k} refsource{k} ref{k} {{{SOURCE_OHM}*rscale}}",
             f"Xswitch{k} pad{k} ref{k} cal inp{k} inm{k} vdd 0 calsw",
             f"Xslicer{k} inp{k} inm{k} ck{k} tp{k} tn{k} q{k} qb{k} vdd 0 slicer {slicer_parameters(setup)}",
             f"Xtrim{k} " + " ".join(f"trim{b}" for b in reversed(range(TRIM_BITS))) + f" tp{k} tn{k} vdd 0 trimdac"]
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


def threshold_searches(corner, folder, name, setups, spans, resolution_mv=0.2, jobs=None):
    """Input differential in mV at which each setup's decision flips.

    The pad is swept around vref with inm at vref, as in the lane. A first
    round checks that each span holds the flip and moves a span that does not
    by its own width, STAGES times at most. Bisection with one slicer a deck
    then narrows every span to resolution_mv, the searches running side by side.
    """
    def source(key, millivolts):
        return f"{setups[key].vref + millivolts * 1e-3:.7g}"

    brackets = {key: list(spans[key]) for key in setups}
    checked = set()
    for stage in range(STAGES):
        pending = [key for key in setups if key not in checked]
        if not pending:
            break
        decks = [decision_deck(f"{name}_{key}_span{stage}", setups[key],
                               [source(key, value) for value in brackets[key]], THRESHOLD_READS)
                 for key in pending]
        for key, result in zip(pending, run_round(corner, folder, decks, jobs)):
            low_share, high_share = shares(result, 2, THRESHOLD_READS, corner.vdd)
            low, high = brackets[key]
            if low_share < 0.5 <= high_share:
                checked.add(key)
            elif low_share >= 0.5 and high_share >= 0.5:
                brackets[key] = [low - (high - low), low]
            elif low_share < 0.5 and high_share < 0.5:
                brackets[key] = [high, high + (high - low)]
            else:
                raise SimulationError(f"{name}: decision falls as inp rises for {key}")
    if len(checked) != len(setups):
        raise SimulationError(f"{name}: no flip inside {STAGES} spans")

    found = {}
    for step in range(BISECTIONS):
        pending = [key for key in setups if key not in found]
        if not pending:
            break
        middles = {key: sum(brackets[key]) / 2 for key in pending}
        decks = [decision_deck(f"{name}_{key}_{step}", setups[key], [source(key, middles[key])], THRESHOLD_READS)
                 for key in pending]
        for key, result in zip(pending, run_round(corner, folder, decks, jobs)):
            share = shares(result, 1, THRESHOLD_READS, corner.vdd)[0]
            brackets[key] = measure.narrow(brackets[key], middles[key], share, rising=True)
            low, high = brackets[key]
            if high - low <= resolution_mv:
                found[key] = (low + high) / 2
    if len(found) != len(setups):
        raise SimulationError(f"{name}: threshold not resolved in {BISECTIONS} bisections")
    return found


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


def offset_mv(corner, folder, dvt, code, vref, mismatch=(), name="offset", span_mv=16.0):
    """Input-referred offset in mV with the given trim code, input switch in normal state."""
    setup = Setup(vref=vref, dvt=dvt, mismatch=tuple(mismatch), trim_code=code)
    return threshold_searches(corner, folder, name, {"code": setup},
                              {"code": (-span_mv, span_mv)})["code"]


def offsets_mv(corner, folder, cases, vref, name="offsets", span_mv=16.0, jobs=None):
    """Offsets of several (dvt, code, mismatch) cases, searched side by side."""
    setups = {index: Setup(vref=vref, dvt=dvt, mismatch=tuple(mismatch), trim_code=code)
              for index, (dvt, code, mismatch) in enumerate(cases)}
    spans = {index: (-span_mv, span_mv) for index in setups}
    found = threshold_searches(corner, folder, name, setups, spans, jobs=jobs)
    return [found[index] for index in sorted(found)]


# ============================================================================
# DAC transfers
# ============================================================================

def trim_transfer(corner, folder, vref, name="trim", jobs=None, span_mv=160.0):
    """Trim DAC mV per code and span, from thresholds at codes 0, 31, 32 and 63."""
    top = (1 << TRIM_BITS) - 1
    codes = (0, top // 2, top // 2 + 1, top)
    setups = {code: Setup(vref=vref, trim_code=code) for code in codes}
    spans = {code: (-span_mv, span_mv) if code in (0, top) else (-span_mv / 8, span_mv / 8) for code in codes}
    thresholds = threshold_searches(corner, folder, name, setups, spans, jobs=jobs)
    return measure.transfer(codes, thresholds) | {"thresholds": thresholds}


def trim_lsb(corner, folder, vref, name="trim", jobs=None, span_mv=160.0, resolution_mv=0.5):
    """Trim DAC mV per code from thresholds at codes 0 and 63, the model's one figure of the DAC."""
    top = (1 << TRIM_BITS) - 1
    setups = {code: Setup(vref=vref, trim_code=code) for code in (0, top)}
    spans = {code: (-span_mv, span_mv) for code in setups}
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

SAMPLING_EDGE = 2           # source edge whose decision is read before edge 3


def step_source(vref, amplitude, time, rising):
    start, end = (vref - amplitude, vref + amplitude) if rising else (vref + amplitude, vref - amplitude)
    return (f"PWL(0 {start:.6g} {time - EDGE / 2:.6g} {start:.6g} "
            f"{time + EDGE / 2:.6g} {end:.6g} 1 {end:.6g})")


def sampling_instants(corner, folder, vref, amplitude=0.04, name="sampling", window_ps=80.0, resolution_ps=0.2,
                      jobs=None, scan_dac=False):
    """Instant after ck's mid-rail rise at which a pad step is effectively sampled.

    A step earlier than the instant is decided in its new state. The step time
    is its crossing of vref at inp, after the input switch, so the delay of the
    switch is inside the figure. The result is the mean of a rising and a
    falling step, each found by bisection on the step time. With scan_dac the
    scan DAC at its zero code shares tp and tn with the trim DAC, as on the
    scan slicer.
    """
    setup = Setup(vref=vref, scan_code=(1 << (SCAN_BITS - 1)) if scan_dac else None)
    edge = edge_time(SAMPLING_EDGE)
    reads = (SAMPLING_EDGE + 1,)

    def deck(label, offsets, rising):
        sources = [step_source(vref, amplitude, edge + offset * 1e-12, rising) for offset in offsets]
        deck = decision_deck(label, setup, sources, reads)
        kind = "RISE" if rising else "FALL"
        extra = [f".meas tran clock_edge WHEN v(ck0)={{vdd/2}} RISE={SAMPLING_EDGE + 1}"]
        extra += [f".meas tran step{k} WHEN v(inp{k})={vref:.6g} {kind}=1 FROM={edge + (offset - 20) * 1e-12:.6g}"
                  for k, offset in enumerate(offsets)]
        return dataclasses.replace(deck, body=deck.body + "\n" + "\n".join(extra),
                                   measures=deck.measures + ("clock_edge",)
                                   + tuple(f"step{k}" for k in range(len(offsets))))

    def timed(result, count):
        return [(result.measures[f"step{k}"] - result.measures["clock_edge"]) * 1e12 for k in range(count)]

    # span check
    kinds = (True, False)
    decks = [deck(f"{name}_{'rise' if rising else 'fall'}_span", (-window_ps, window_ps), rising) for rising in kinds]
    brackets, times = {}, {}
    for rising, result in zip(kinds, run_round(corner, folder, decks, jobs)):
        early, late = shares(result, 2, reads, corner.vdd)
        if not ((early > 0.5 > late) if rising else (early < 0.5 < late)):
            raise SimulationError(f"{name}: the {'rising' if rising else 'falling'} step is not sampled "
                                  f"inside +-{window_ps} ps of the clock edge")
        brackets[rising] = [-window_ps, window_ps]
        times[rising] = timed(result, 2)

    # bisection
    found = {}
    for step in range(BISECTIONS):
        pending = [rising for rising in kinds if rising not in found]
        if not pending:
            break
        middles = {rising: sum(brackets[rising]) / 2 for rising in pending}
        decks = [deck(f"{name}_{'rise' if rising else 'fall'}_{step}", (middles[rising],), rising) for rising in pending]
        for rising, result in zip(pending, run_round(corner, folder, decks, jobs)):
            share = shares(result, 1, reads, corner.vdd)[0]
            middle_time = timed(result, 1)[0]
            bracket = measure.narrow(brackets[rising], middles[rising], share, rising=not rising)
            times[rising] = [middle_time, times[rising][1]] if bracket[0] == middles[rising] \
                else [times[rising][0], middle_time]
            brackets[rising] = bracket
            if times[rising][1] - times[rising][0] <= resolution_ps:
                found[rising] = sum(times[rising]) / 2
    if len(found) != 2:
        raise SimulationError(f"{name}: sampling instant not resolved in {BISECTIONS} bisections")
    return {"sampling_ps": (found[True] + found[False]) / 2, "rising_ps": found[True], "falling_ps": found[False]}


def sampling_instant_ps(corner, folder, vref, **options):
    """Mean sampling instant of a rising and a falling step, ps after ck's mid-rail rise."""
    return sampling_instants(corner, folder, vref, **options)["sampling_ps"]


def clock_to_q(corner, folder, vref, amplitude=0.03, name="clk_to_q"):
    """Delay from ck's mid-rail rise to q or qb's, the slower of a high and a low decision.

    The pad is low for the decisions on source edges 0 to 1, high for edge 2 and
    low again for edge 3. The supply current of the slicer and its trim DAC is
    averaged over edges 2 and 3 as their power.
    """
    setup = Setup(vref=vref)
    rise_at, fall_at = edge_time(1) + PERIOD / 2, edge_time(2) + PERIOD / 2
    low, high = vref - amplitude, vref + amplitude
    source = (f"PWL(0 {low:.6g} {rise_at:.6g} {low:.6g} {rise_at + EDGE:.6g} {high:.6g} "
              f"{fall_at:.6g} {high:.6g} {fall_at + EDGE:.6g} {low:.6g} 1 {low:.6g})")
    deck = decision_deck(name, setup, [source], (3, 4))
    stop = edge_time(4)
    text = deck.body.replace("vdd 0 slicer", "vdds 0 slicer").replace("vdd 0 trimdac", "vdds 0 trimdac")
    text = re.sub(r"\.tran .*", f".tran 1p {stop:.6g} 0 1p", text)
    text += "\n" + "\n".join([
        "Vdds vdds 0 {vdd}",
        f".meas tran edge_high WHEN v(ck0)={{vdd/2}} RISE=3",
        f".meas tran edge_low  WHEN v(ck0)={{vdd/2}} RISE=4",
        f".meas tran q_rise    WHEN v(q0)={{vdd/2}}  RISE=1 FROM={edge_time(2):.6g}",
        f".meas tran qb_rise   WHEN v(qb0)={{vdd/2}} RISE=1 FROM={edge_time(3):.6g}",
        f".meas tran supply    AVG i(Vdds) FROM={edge_time(2):.6g} TO={edge_time(4):.6g}"])
    deck = dataclasses.replace(deck, body=text, stop=stop,
                               measures=("edge_high", "edge_low", "q_rise", "qb_rise", "supply"))
    result = run_round(corner, folder, [deck])[0]
    values = result.measures
    high_delay = (values["q_rise"] - values["edge_high"]) * 1e12
    low_delay = (values["qb_rise"] - values["edge_low"]) * 1e12
    if not (0 < high_delay < PERIOD * 1e12 and 0 < low_delay < PERIOD * 1e12):
        raise SimulationError(f"{name}: clock to q of {high_delay:.1f} and {low_delay:.1f} ps is not inside a period")
    return {"clk_to_q_ps": max(high_delay, low_delay), "high_ps": high_delay, "low_ps": low_delay,
            "power_uw": -values["supply"] * corner.vdd * 1e6}


def clk_to_q_ps(corner, folder, vref, **options):
    """Clock to q of the slower decision, ps from ck's mid-rail rise."""
    return clock_to_q(corner, folder, vref, **options)["clk_to_q_ps"]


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

