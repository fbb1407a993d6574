# ----------------------------------------------------------------------------
# lane.py   model and lane benches: block runs, model, transistor lane
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blockruns import link as link_runs              # noqa: E402
from blockruns import pi as pi_runs                  # noqa: E402
from blockruns import slicer as slicer_runs          # noqa: E402
from blockruns import sources                        # noqa: E402
from cosim import run as logic_run                   # noqa: E402
from measure import bits as bit_measure              # noqa: E402
from measure import clock_path                       # noqa: E402
from measure import energy as energy_measure         # noqa: E402
from measure import lane as lane_measure             # noqa: E402
from measure import pi as pi_measure                 # noqa: E402
from model import bathtub as bathtub_model           # noqa: E402
from model import case as model_case                 # noqa: E402
from model import link as link_model                 # noqa: E402
from model import prbs, training                     # noqa: E402
from spice import Corner, Deck, SimulationError, cpu_minutes, cpu_split, run  # noqa: E402

UI            = sources.UNIT_INTERVAL
PERIOD        = sources.CLOCK_PERIOD
CLOCK_DELAY   = 100e-12        # first rising edge of the TX clock source
RESET_CYCLES  = 4              # TX and RX dividers held in reset
WORDS         = 20             # ser8 words of eight bits sent, 136 compared
SEEDS         = {"victim": 0b1111111, "ne1": 0b1010110, "ne3": 0b0110011,
                 "ce1": 0b1100101, "ce3": 0b0011110}
NEIGHBOUR_LEAD = 8             # bits of each neighbour's PRBS7 skipped before its first launch slot
EVEN_OFFSET   = 0.04           # V, threshold offset on the even data slicer
ODD_OFFSET    = -0.04          # V, on the odd data slicer
TRIM_BITS     = 6
SCAN_BITS     = 7
CODES         = 64
CLOCK_SHARE   = 1 / 16         # the clock lane serves 16 bits
STEP          = 4e-12          # s, largest time step of the lane run, 32 points a UI
SKEW_STEP     = PERIOD / CODES / 4     # quarter code
SKEW_STEPS    = 64             # quarter codes in half a UI
LOGIC_BITS    = 16             # bits the logic trains at once
LOGIC_SEED    = 1              # divider phases and slicer noise of the logic's run
DATA_NAMES    = ("e0", "o0", "e1", "o1", "e2", "o2", "e3", "o3")
SCAN_NAMES    = ("s0", "s1", "s2", "s3")

# The input pair of the latch cell as an inverter, its clocked devices left out.
FIFO_LOAD = """.subckt fifoload d vdd vss
Nloadp x d vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
Nloadn x d vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
Cw_x x vss {0.15f*wire*cscale}
.ends fifoload"""


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def say_cost(folder, training):
    """CPU minutes of the ngspice runs by kind, the training's, and the whole bench's."""
    for part, minutes in cpu_split(folder).items():
        say(f"cpu_{part}_minutes", minutes)
    say("cpu_training_minutes", training)
    say("cpu_minutes", cpu_minutes())


# ============================================================================
# Block runs
# ============================================================================

@dataclasses.dataclass
class Blocks:
    levels:        link_runs.Levels
    steps:         link_runs.StepResponses
    curve:         pi_runs.Curve  # the data interpolator's curve behind the clock tree, in ps
    trim_lsb:      float          # V a code, signed
    scan_zero:     int            # scan DAC code of zero threshold
    offsets:       dict           # V, untrimmed threshold at trim code 32 of each slicer
    sampling:      float          # s, data slicer sampling instant after ck's crossing
    scan_sampling: float          # s, scan slicer's, with the scan DAC on its offset nodes

    @property
    def vref(self):
        return self.levels.vref

    @property
    def delays(self):
        """s, data interpolator t(code) from the source's rising edge."""
        return self.curve.delays * 1e-12

    @property
    def duty(self):
        """s, ck's high time less half a period, a code."""
        return self.curve.duty * 1e-12

    @property
    def odd_delay_error(self):
        """s, ckb's settled rise after ck's rise less half a period, where the odd slicer samples."""
        return float(np.mean(self.curve.odd_spacing)) * 1e-12


def block_runs(corner, folder, jobs):
    """Vref, then the step responses, the interpolator curve and the slicer runs side by side.

    The curve's pad source is built from the step responses, so it starts
    when they end. Each search runs up to jobs ngspice runs at once, and the
    machine-wide core slots hold the whole sign-off run to one a core.
    """
    levels = link_runs.levels(corner, folder / "levels")
    vref, mid = levels.vref, 1 << (TRIM_BITS - 1)
    cases = [(EVEN_OFFSET, mid, ()), (ODD_OFFSET, mid, ()), (0.0, mid, ())]
    with concurrent.futures.ThreadPoolExecutor(6) as pool:
        steps = pool.submit(link_runs.responses, corner, folder / "link", vref)
        curve = pool.submit(lambda: pi_runs.measure(corner, folder / "pi", steps.result(), jobs=jobs))
        lsb = pool.submit(slicer_runs.trim_lsb, corner, folder / "trim", vref, jobs=jobs)
        offsets = pool.submit(slicer_runs.offsets_mv, corner, folder / "offsets", cases, vref, jobs=jobs)
        sampling = pool.submit(slicer_runs.sampling_instant_ps, corner, folder / "sampling", vref, jobs=jobs)
        scan_sampling = pool.submit(slicer_runs.sampling_instant_ps, corner, folder / "sampling_scan", vref,
                                    name="sampling_scan", jobs=jobs, scan_dac=True)
    even, odd, scan = offsets.result()
    return Blocks(levels=levels, steps=steps.result(), curve=curve.result(),
                  trim_lsb=lsb.result() * 1e-3, scan_zero=1 << (SCAN_BITS - 1),
                  offsets={"even": even * 1e-3, "odd": odd * 1e-3, "scan": scan * 1e-3},
                  sampling=sampling.result() * 1e-12, scan_sampling=scan_sampling.result() * 1e-12)


def print_curve(blocks):
    """The interpolator curve's figures and the receive clock path, from this bench's own curve."""
    curve = blocks.curve
    for name, value in pi_measure.curve_figures(curve.delays, curve.duty, curve.phases).items():
        say(name, value, 6)
    for name, value in clock_path.path_figures(curve.path, curve.pad, curve.delays[0]).items():
        say(name, value, 6)
    say("pi_odd_spacing_ps", float(np.mean(curve.odd_spacing)), 6)
    say("pi_odd_spacing_spread_ps", float(np.ptp(curve.odd_spacing)), 6)


# ============================================================================
# Model
# ============================================================================

def model_inputs(blocks, corner):
    """The model's inputs of this corner, times in s and levels in V."""
    steps = blocks.steps
    worst_duty = float(blocks.duty[np.argmax(np.abs(blocks.duty))])
    return {"corner": corner.name, "vdd": corner.vdd, "unit_interval": UI,
            "time": steps.time.tolist(), "rise": steps.rise.tolist(), "fall": steps.fall.tolist(),
            "neighbour_rise": [steps.neighbour[1][0].tolist(), steps.neighbour[3][0].tolist()],
            "neighbour_fall": [steps.neighbour[1][1].tolist(), steps.neighbour[3][1].tolist()],
            "low": steps.low, "high": steps.high, "vref": blocks.vref,
            "data_delay": blocks.delays.tolist(), "duty_error": worst_duty,
            "duty_per_code": blocks.duty.tolist(), "odd_delay_error": blocks.odd_delay_error,
            "sampling_instant": blocks.sampling, "scan_sampling_instant": blocks.scan_sampling,
            "path_offset": -PERIOD / 2, "trim_lsb": blocks.trim_lsb, "offsets": blocks.offsets}


def write_case(case, path):
    path.write_text(json.dumps(case))


def skews():
    """Quarter-code steps to exactly half a UI either way."""
    return np.arange(-SKEW_STEPS, SKEW_STEPS + 1) * SKEW_STEP


def logic_skews():
    """The 16 bits' skews, on the quarter-code grid from exactly -0.5 to +0.5 UI."""
    return np.round(np.linspace(-SKEW_STEPS, SKEW_STEPS, LOGIC_BITS)) * SKEW_STEP


def logic_training(case, skews, folder):
    """The RTL's training of 16 bits on this corner's model, under cocotb in Icarus."""
    trained = logic_run.train(case, skews, LOGIC_SEED, folder / "logic")
    if trained["state"] != "MISSION" or not trained["passed"]:
        raise SimulationError(f"the logic's training ended in {trained['state']}, STATUS 0x{trained['status']:04x}")
    return trained["bits"]


def residuals_of(case, bit):
    """Input-referred offsets left at the trim codes that the logic found for one bit."""
    return {slicer: case["offsets"][slicer] + (bit[f"trim_{slicer}"] - (1 << (TRIM_BITS - 1))) * case["trim_lsb"]
            for slicer in ("even", "odd", "scan")}


@dataclasses.dataclass
class ModelFigures:
    logic:             list                 # the logic's 16 bits, trim, data and scan codes and centring error
    skews:             np.ndarray           # s, of the logic's 16 bits
    codes:             dict                 # codes of the bit the lane carries
    flags:             dict                 # trim flags of that bit
    sampler:           link_model.Sampler
    eye:               link_model.Eye
    trained:           list = None          # model bench: the model's own training at every quarter-code skew
    centring:          np.ndarray = None    # s, worse of even and odd at each of those skews
    off_grid:          list = None          # model bench: the model's own training between the grid's points
    off_grid_centring: np.ndarray = None    # s
    training_minutes:  float = 0.0          # CPU minutes of the model's own training
    tub:               bathtub_model.Bathtub = None
    clock_crosstalk:   float = 0.0          # s, model bench: peak move of the clock lane's edges by its neighbours


def run_model(case, folder, bench):
    """The logic's training on the model, and for the model bench the sweep and the bathtub.

    The model bench trains 16 bits whose skews span -0.5 to +0.5 UI, the lane
    bench 16 bits without skew, whose bit 0 the lane carries. The model's own
    training of every quarter-code skew, and of skews drawn between the grid's
    points, is printed beside the logic's.
    """
    link = model_case.link_of(case)
    bits = model_case.patterns()
    neighbours = model_case.neighbour_patterns(link, bits)
    offsets = logic_skews() if bench == "model" else np.zeros(LOGIC_BITS)
    logic = logic_training(case, offsets, folder)

    carried = logic[int(np.argmin(np.abs(offsets)))]
    codes = {"trim": {slicer: carried[f"trim_{slicer}"] for slicer in ("even", "odd", "scan")},
             "data_code": carried["data_code"], "scan_code": carried["scan_code"]}
    flags = {slicer: carried[f"flag_{slicer}"] for slicer in ("even", "odd", "scan")}
    sampler = model_case.sampler_of(case, residuals_of(case, carried))
    eye = link_model.eye(link, sampler, bits["victim"], codes["data_code"], neighbours)
    figures = ModelFigures(logic=logic, skews=offsets, codes=codes, flags=flags, sampler=sampler, eye=eye)
    if bench != "model":
        return figures

    # The model's own training on the grid and between its points
    started = clock.process_time()
    figures.trained, figures.centring = training.sweep(case, skews())
    figures.off_grid, figures.off_grid_centring = training.sweep(case, training.off_grid_skews(case["unit_interval"]))
    figures.training_minutes = (clock.process_time() - started) / 60
    figures.clock_crosstalk = link_model.clock_crosstalk(link, neighbours)
    figures.tub = bathtub_model.bathtub(link, sampler, bits["victim"], codes["data_code"], neighbours,
                                        clock_jitter=figures.clock_crosstalk)
    return figures


def print_model(blocks, figures):
    say("vref_mv", blocks.vref * 1e3)
    say("swing_mv", (blocks.levels.high - blocks.levels.low) * 1e3)
    say("sampling_ps", blocks.sampling * 1e12)
    say("scan_sampling_ps", blocks.scan_sampling * 1e12)
    say("duty_worst_ps", blocks.duty[np.argmax(np.abs(blocks.duty))] * 1e12)
    for slicer, code in figures.codes["trim"].items():
        say(f"trim_code_{slicer}", code)
        say(f"trim_flag_{slicer}", int(figures.flags[slicer]))
    say("data_code", figures.codes["data_code"])
    say("scan_code", figures.codes["scan_code"])
    say("model_eye_height_mv", figures.eye.height * 1e3)
    say("model_eye_width_ui", figures.eye.width / UI)
    if figures.trained is None:
        return

    # Deskew of the logic's 16 bits and the model's own training on and off the grid
    parts = (training.worst_of("logic", [bit["centring_error_ps"] * 1e-12 for bit in figures.logic], figures.skews),
             training.worst_of("sweep", figures.centring, [entry["skew"] for entry in figures.trained]),
             training.worst_of("off_grid", figures.off_grid_centring, [entry["skew"] for entry in figures.off_grid]))
    for part in parts:
        say(f"deskew_{part.part}_skews", part.count)
        say(f"deskew_{part.part}_error_ps", part.error * 1e12)
        say(f"deskew_{part.part}_worst_skew_ps", part.skew * 1e12, digits=6)
    worst = training.worst_of_parts(parts)
    say("deskew_error_ps", worst.error * 1e12)
    say("deskew_worst_skew_ps", worst.skew * 1e12, digits=6)
    say("cpu_model_training_minutes", figures.training_minutes)

    # Bathtub, an estimate with 1.5 ps rms random jitter and 2 mV rms noise.
    # The clock lane's crosstalk comes off the trained margin on each side.
    say("clock_crosstalk_ps", figures.clock_crosstalk * 1e12)
    say("margin_ui", figures.tub.opening_ui)
    say("trained_margin_ui", figures.tub.margin_ui)


# ============================================================================
# Lane patterns
# ============================================================================

def patterns(words):
    """Serial PRBS7 bits of the victim and each neighbour of the lane deck, one bit a UI."""
    count = 8 * words + 96
    return {name: prbs.generate(count, 7, seed) for name, seed in SEEDS.items()}


def neighbour_serial(bits, name):
    """A neighbour's bit in each launch slot from the TX clock's first fall.

    Victim bit k leaves in slot k + 20 and meets bit k + 28 of each
    neighbour, as with the eight-cycle reset of earlier runs. The lane's eye
    widths move by up to 6 ps with the neighbours' bits, so the lead keeps
    the recorded eyes comparable (failure note on the lane transient's cost).
    """
    return np.asarray(bits[name])[NEIGHBOUR_LEAD:]


# ============================================================================
# Lane deck
# ============================================================================

def code_bits(code, width):
    """Offset binary code, MSB first."""
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def lane_deck(corner, blocks, codes, bits):
    vdd = corner.vdd
    reset_end = CLOCK_DELAY + RESET_CYCLES * PERIOD + 40e-12
    # ser8's first ck1 edge follows the third ck edge after reset, and its
    # inputs change 50 to 350 ps after ck1, so words change on the fourth.
    first_word = CLOCK_DELAY + (RESET_CYCLES + 4) * PERIOD
    stop = first_word + (WORDS + 2.8) * 4 * PERIOD
    lines = [sources.supply("bit", "vddbit"), sources.supply("clk", "vddclk"), sources.supply("nbr", "vddnbr"),
             sources.supply("log", "vddlog"),
             sources.clock("txck", "txck", vdd, CLOCK_DELAY),
             f"Vrst rst_source 0 PWL(0 {vdd:g} {reset_end:.6g} {vdd:g} {reset_end + sources.EDGE:.6g} 0)",
             f"Rrst rst_source rst {sources.SOURCE_OHMS}",
             f"Rrxrst rst_source rxrst {sources.SOURCE_OHMS}",
             f"Vref vref_source 0 {blocks.vref:.6g}", f"Rref vref_source vref {sources.SOURCE_OHMS}",
             sources.static("cal", "cal", 0.0), sources.static("cken", "cken", vdd)]

    # ngspice cuts its step to a tenth after every source corner, so every
    # data source below ramps together with an edge of the TX clock source,
    # whose corners the run pays for anyway.

    # Victim words, held at word 0 until the first launch window
    victim = bits["victim"]
    for j in range(8):
        stream = [victim[8 * w + j] for w in range(WORDS)]
        stream = [stream[0]] + stream
        lines.append(sources.digital(f"d{j}", f"d{j}", stream, first_word - 4 * PERIOD, 4 * PERIOD, vdd))

    # Neighbours, e changing with ck's fall and o with its rise. Each crosses
    # mid-rail 10 to 14 ps before the buffered clock at its mux, which gives
    # the pad edges of a change 40 ps after the other edge within 0.1 ps.
    for name in ("ne1", "ce1", "ne3", "ce3"):
        serial = neighbour_serial(bits, name)
        prefix = name[:2] + "_"
        lines.append(sources.digital(f"{prefix}e{name[-1]}", f"{name[0]}e{name[-1]}", serial[0::2],
                                     CLOCK_DELAY + PERIOD / 2, PERIOD, vdd))
        lines.append(sources.digital(f"{prefix}o{name[-1]}", f"{name[0]}o{name[-1]}", serial[1::2],
                                     CLOCK_DELAY + PERIOD, PERIOD, vdd))

    # Codes
    for prefix, code in (("te", codes["trim"]["even"]), ("to", codes["trim"]["odd"]), ("ts", codes["trim"]["scan"])):
        for index, level in zip(range(TRIM_BITS - 1, -1, -1), code_bits(code, TRIM_BITS)):
            lines.append(sources.static(f"{prefix}{index}", f"{prefix}{index}", vdd * level))
    for index, level in zip(range(SCAN_BITS - 1, -1, -1), code_bits(blocks.scan_zero, SCAN_BITS)):
        lines.append(sources.static(f"sc{index}", f"sc{index}", vdd * level))
    for prefix, code in (("d", codes["data_code"]), ("s", codes["scan_code"])):
        for pin, level in pi_runs.controls(code).items():
            lines.append(sources.static(f"{prefix}{pin}", f"{prefix}{pin}", vdd * level))

    ports = (" ".join(f"d{j}" for j in range(8)) + " txck rst cken ne1 no1 ne3 no3 ce1 co1 ce3 co3 vref cal rxrst "
             + " ".join(f"te{i}" for i in range(5, -1, -1)) + " "
             + " ".join(f"to{i}" for i in range(5, -1, -1)) + " "
             + " ".join(f"ts{i}" for i in range(5, -1, -1)) + " "
             + " ".join(f"sc{i}" for i in range(6, -1, -1)) + " "
             + " ".join(f"dsel{i}" for i in range(3, -1, -1)) + " "
             + " ".join(f"dwt{i}" for i in range(15, -1, -1)) + " "
             + " ".join(f"ssel{i}" for i in range(3, -1, -1)) + " "
             + " ".join(f"swt{i}" for i in range(15, -1, -1)) + " "
             + "e0 e1 e2 e3 o0 o1 o2 o3 s0 s1 s2 s3 wd ws ck1 vddbit vddclk vddnbr 0")
    lines.append(f"Xlane {ports} lane dvteven={EVEN_OFFSET} dvtodd={ODD_OFFSET}")

    # FIFO inputs of the logic load the demux outputs with a latch's input gates
    lines.append(FIFO_LOAD)
    for node in ("e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3", "s0", "s1", "s2", "s3"):
        lines.append(f"Xfifo_{node} {node} vddlog 0 fifoload")
    # The operating point of the whole lane takes thousands of iterations, so the
    # run starts from zero with uic and settles while the dividers are in reset.
    lines.append(f".tran {STEP:g} {stop:.6g} 0 {STEP:g} uic")

    vectors = ("v(xlane.xrxb.inpe)", "v(xlane.xrxb.inpo)", "v(xlane.xrxb.dck)", "v(xlane.xrxb.dckb)", "v(wd)", "v(ws)",
               "v(e0)", "v(e1)", "v(e2)", "v(e3)", "v(o0)", "v(o1)", "v(o2)", "v(o3)",
               "v(s0)", "v(s1)", "v(s2)", "v(s3)", "v(ck1)", "i(vbit)", "i(vclk)")
    # Data clock, slicer and reference nodes, read by measure/odd_phase.py
    vectors += ("v(xlane.xrxb.xpid.dc)", "v(xlane.xrxb.xpid.st)", "v(xlane.xrxb.xpid.te)",
                "v(xlane.i)", "v(xlane.q)", "v(xlane.ib)", "v(xlane.qb)", "v(xlane.rxd)",
                "v(vref)", "v(xlane.xrxb.inme)", "v(xlane.xrxb.inmo)",
                "v(xlane.xrxb.xse.ckn)", "v(xlane.xrxb.xso.ckn)",
                "v(xlane.xrxb.xse.ap)", "v(xlane.xrxb.xse.am)", "v(xlane.xrxb.xso.ap)", "v(xlane.xrxb.xso.am)",
                "v(xlane.xrxb.qe)", "v(xlane.xrxb.qbe)", "v(xlane.xrxb.qo)", "v(xlane.xrxb.qbo)")
    # Only the written vectors are kept, which holds the run to about 100 MB
    # where every node of the lane took about 580 MB.
    lines.append(".save " + " ".join(vectors))
    # KLU factors the lane's matrix about a tenth faster than Sparse 1.3.
    return Deck("lane", "\n".join(lines), vectors=vectors, stop=stop, options="klu", statistics=True,
                includes=("channel/trace3.sp", "analog/ser8.sp", "analog/txdata.sp", "analog/txclk.sp",
                          "analog/rxfront.sp", "analog/demux4.sp", "analog/rxclk.sp", "analog/rxbit.sp",
                          "analog/lane.sp")), first_word


# ============================================================================
# Transistor lane figures
# ============================================================================

def transistor_figures(result, corner, blocks, bits, first_word):
    vdd, time, vectors = corner.vdd, result.scale, result.vectors
    figures = {}

    # Bits compared with those sent, both pairings of the even and odd demux
    words, _ = lane_measure.demux_words(time, vectors["v(wd)"], [vectors[f"v({name})"] for name in DATA_NAMES],
                                        vdd / 2, first_word + 8 * PERIOD)
    sent = bits["victim"][:8 * WORDS]
    # The divide-by-4 starts a c2 period after the divide-by-2, which moves
    # the word frame by four bits, so the search reaches two words on.
    framing = lane_measure.frame_pairs(sent, words, max_latency=16, min_latency=-24)
    figures["framing"] = framing

    # Scan slicer against the even data slicer at equal codes
    scan, _ = lane_measure.demux_words(time, vectors["v(ws)"], [vectors[f"v({name})"] for name in SCAN_NAMES],
                                       vdd / 2, first_word + 8 * PERIOD)
    even = words[:, [0, 2, 4, 6]].reshape(-1)
    disagreements, compared, _ = bit_measure.compare(even, scan.reshape(-1), max_latency=8, min_latency=-8)
    figures["scan_disagreements"], figures["scan_compared"] = disagreements, compared

    # Samples of both slicers, each on its own input
    found = lane_measure.samples(time, vectors["v(xlane.xrxb.dck)"], vectors["v(xlane.xrxb.dckb)"],
                                 vectors["v(xlane.xrxb.inpe)"], vectors["v(xlane.xrxb.inpo)"], vdd / 2,
                                 blocks.sampling, blocks.vref, (first_word, time[-1] - 2 * UI))
    latency, mismatches, checked = lane_measure.sample_latency(found, framing, max_latency=24, min_latency=-48)
    figures["sample_mismatches"], figures["sample_checked"] = mismatches, checked

    # Bits of the eye from the comparison's latency
    steps = blocks.steps
    delay = lane_measure.step_delay(steps.time, steps.rise, steps.fall, blocks.vref)
    launch_zero = CLOCK_DELAY + PERIOD / 2 + sources.EDGE / 2
    chosen = lane_measure.eye_bits(found, framing, latency, sent.size, 8, sent.size - 8, launch_zero, delay, UI)
    figures["chosen"] = chosen
    figures["eyes"] = lane_measure.slicer_eyes(time, vectors["v(xlane.xrxb.inpe)"], vectors["v(xlane.xrxb.inpo)"],
                                               chosen, sent, blocks.vref, UI)
    return figures


def model_at_lane_bits(case, figures, chosen, bits):
    """The model's eye on the bits and history of the transistor eye, neighbours as launched."""
    link = model_case.link_of(case)
    slots = int(chosen.slot.max()) + 16
    line = lane_measure.slot_pattern(bits["victim"][:8 * WORDS], chosen.shift, slots)
    neighbours = []
    for name in ("ne1", "ne3"):
        serial = neighbour_serial(bits, name).astype(np.int8)
        if serial.size < slots:
            raise ValueError(f"neighbour {name} has {serial.size} bits for {slots} slots")
        neighbours.append(serial[:slots])
    chosen_slots = {"even": chosen.slot[~chosen.odd], "odd": chosen.slot[chosen.odd]}
    return link_model.eye_at_bits(link, figures.sampler, line, figures.codes["data_code"], chosen_slots,
                                  tuple(neighbours))


# ============================================================================
# Main
# ============================================================================

def lane_figures(corner, blocks, codes, folder):
    """The whole transistor lane on the given codes, its figures printed; returns them with the run."""
    bits = patterns(WORDS)
    deck, first_word = lane_deck(corner, blocks, codes, bits)
    result = run(deck, corner, folder)
    lane = transistor_figures(result, corner, blocks, bits, first_word)
    framing, chosen, eyes = lane["framing"], lane["chosen"], lane["eyes"]
    say("errors", framing.errors)
    say("bits", framing.bits)
    say("bit_latency", framing.latency)
    say("scan_disagreements", lane["scan_disagreements"])
    say("scan_compared", lane["scan_compared"])
    say("sample_mismatches", lane["sample_mismatches"])
    say("bit_shift", chosen.shift)

    # Eye of each slicer on its own input, the worse reported
    say("eye_height_mv", eyes.height * 1e3)
    say("eye_width_ui", eyes.width / UI)
    say("eye_height_even_mv", eyes.height_even * 1e3)
    say("eye_height_odd_mv", eyes.height_odd * 1e3)
    say("eye_width_even_ui", eyes.width_even / UI)
    say("eye_width_odd_ui", eyes.width_odd / UI)
    (folder / "eye.json").write_text(json.dumps({
        "corner": corner.name, "vref": blocks.vref, "unit_interval": UI,
        "samples": chosen.times[~chosen.odd].tolist(), "height": eyes.height_even, "width": eyes.width_even,
        "odd_samples": chosen.times[chosen.odd].tolist(), "odd_height": eyes.height_odd,
        "odd_width": eyes.width_odd, "data": str(result.folder / "lane.dat"),
        "node": "v(xlane.xrxb.inpe)", "odd_node": "v(xlane.xrxb.inpo)"}))

    # Energy of the compared bits, a sixteenth of the clock lane
    start, stop = chosen.times[0], chosen.times[-1]
    count = lane_measure.bit_count(start, stop, UI)
    time = result.scale
    energy_bit = energy_measure.energy(time, corner.vdd, -result.vectors["i(vbit)"], start, stop)
    energy_clock = energy_measure.energy(time, corner.vdd, -result.vectors["i(vclk)"], start, stop)
    say("energy_pj_per_bit", energy_measure.pj_per_bit(energy_bit, energy_clock, count, CLOCK_SHARE))

    # Cost of the transient
    for name, value in result.statistics.items():
        say(f"lane_{name}", value, 6)
    say("lane_simulated_ns", time[-1] * 1e9)
    return lane, bits


# ============================================================================
# Transient on given codes
# ============================================================================

@dataclasses.dataclass
class TransientBlocks:
    levels:    link_runs.Levels
    steps:     link_runs.StepResponses
    sampling:  float              # s, data slicer sampling instant after ck's crossing
    scan_zero: int                # scan DAC code of zero threshold

    @property
    def vref(self):
        return self.levels.vref


CODE_NAMES = ("even trim", "odd trim", "scan trim", "data code", "scan code")


def given_codes(text):
    """Trim codes of the even, odd and scan slicers and both interpolator codes, as LANE_CODES gives them."""
    words = [word.strip() for word in (text or "").split(",")]
    if len(words) != len(CODE_NAMES) or not all(word.isdigit() for word in words):
        raise SimulationError(f"LANE_CODES={text!r} is not five whole numbers, " + ", ".join(CODE_NAMES))
    values = [int(word) for word in words]
    for name, value, limit in zip(CODE_NAMES, values, (1 << TRIM_BITS,) * 3 + (CODES,) * 2):
        if value >= limit:
            raise SimulationError(f"LANE_CODES: {name} {value} is outside 0 to {limit - 1}")
    even, odd, scan, data, scan_code = values
    return {"trim": {"even": even, "odd": odd, "scan": scan}, "data_code": data, "scan_code": scan_code}


def transient_blocks(corner, folder):
    """Vref, the step responses and the data slicer's sampling instant, from this run's own block runs."""
    levels = link_runs.levels(corner, folder / "levels")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        steps = pool.submit(link_runs.responses, corner, folder / "link", levels.vref)
        sampling = pool.submit(slicer_runs.sampling_instant_ps, corner, folder / "sampling", levels.vref, jobs=1)
    return TransientBlocks(levels=levels, steps=steps.result(), sampling=sampling.result() * 1e-12,
                           scan_zero=1 << (SCAN_BITS - 1))


def transient_main(corner, folder):
    """The lane transient alone on fixed codes, for make lane-transient; the sign-off benches never call it."""
    codes = given_codes(os.environ.get("LANE_CODES"))
    for slicer, code in codes["trim"].items():
        say(f"trim_code_{slicer}", code)
    say("data_code", codes["data_code"])
    say("scan_code", codes["scan_code"])
    blocks = transient_blocks(corner, folder)
    say("vref_mv", blocks.vref * 1e3, 6)
    say("sampling_ps", blocks.sampling * 1e12, 6)
    say("block_runs_cpu_minutes", cpu_minutes())
    lane_figures(corner, blocks, codes, folder)
    for part, minutes in cpu_split(folder).items():
        say(f"cpu_{part}_minutes", minutes)
    say("cpu_minutes", cpu_minutes())
    return 0


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", choices=("model", "lane", "transient"), default="lane")
    arguments = parser.parse_args()
    jobs = int(os.environ.get("MAULINK_JOBS", "4"))
    started = clock.time()

    corner = Corner.from_environment()
    folder = Path(os.environ["SIGNOFF_DIR"])
    if arguments.bench == "transient":
        return transient_main(corner, folder)
    blocks = block_runs(corner, folder, jobs)
    say("block_runs_cpu_minutes", cpu_minutes())
    print_curve(blocks)
    case = model_inputs(blocks, corner)
    write_case(case, folder / "model_case.json")
    before = cpu_minutes()
    figures = run_model(case, folder, arguments.bench)
    training = cpu_minutes() - before
    print_model(blocks, figures)
    if arguments.bench == "model":
        say_cost(folder, training)
        say("wall_minutes", (clock.time() - started) / 60)
        return 0

    # Transistor lane
    lane, bits = lane_figures(corner, blocks, figures.codes, folder)

    # Agreement of the model's eye on the same bits
    eyes = lane["eyes"]
    model_eye = model_at_lane_bits(case, figures, lane["chosen"], bits)
    say("model_sent_height_mv", model_eye.height * 1e3)
    say("model_sent_width_ui", model_eye.width / UI)
    say("model_sent_height_even_mv", model_eye.height_even * 1e3)
    say("model_sent_height_odd_mv", model_eye.height_odd * 1e3)
    say("model_sent_width_even_ui", model_eye.width_even / UI)
    say("model_sent_width_odd_ui", model_eye.width_odd / UI)
    height = lane_measure.phase_agreement_pct(model_eye.height_even, model_eye.height_odd,
                                              eyes.height_even, eyes.height_odd)
    width = lane_measure.phase_agreement_pct(model_eye.width_even, model_eye.width_odd,
                                             eyes.width_even, eyes.width_odd)
    say("height_agreement_even_pct", height.even)
    say("height_agreement_odd_pct", height.odd)
    say("width_agreement_even_pct", width.even)
    say("width_agreement_odd_pct", width.odd)
    say("height_agreement_pct", height.worse)
    say("width_agreement_pct", width.worse)
    say_cost(folder, training)
    say("wall_minutes", (clock.time() - started) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
