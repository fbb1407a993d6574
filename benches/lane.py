# ----------------------------------------------------------------------------
# lane.py   lane bench: block runs, model codes, transistor lane
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blockruns import link as link_runs              # noqa: E402
from blockruns import pi as pi_runs                  # noqa: E402
from blockruns import slicer as slicer_runs          # noqa: E402
from blockruns import sources                        # noqa: E402
from measure import bits as bit_measure              # noqa: E402
from measure import energy as energy_measure         # noqa: E402
from measure import eye as eye_measure               # noqa: E402
from model import link as link_model                 # noqa: E402
from model import prbs, training                     # noqa: E402
from spice import Corner, Deck, SimulationError, run  # noqa: E402

UI            = sources.UNIT_INTERVAL
PERIOD        = sources.CLOCK_PERIOD
CLOCK_DELAY   = 100e-12        # first rising edge of the TX clock source
RESET_CYCLES  = 8              # TX and RX dividers held in reset
WORDS         = 20             # ser8 words of eight bits sent, 136 compared
SEEDS         = {"victim": 0b1111111, "ne1": 0b1010110, "ne3": 0b0110011,
                 "ce1": 0b1100101, "ce3": 0b0011110}
EVEN_OFFSET   = 0.04           # V, threshold offset on the even data slicer
ODD_OFFSET    = -0.04          # V, on the odd data slicer
TRIM_BITS     = 6
SCAN_BITS     = 7
CLOCK_SHARE   = 1 / 16         # the clock lane serves 16 bits
STEP          = 2e-12          # s, largest time step of the lane run

# The input pair of the latch cell as an inverter, its clocked devices left out.
FIFO_LOAD = """.subckt fifoload d vdd vss
Nloadp x d vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
Nloadn x d vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
Cw_x x vss {0.15f*wire*cscale}
.ends fifoload"""


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# ============================================================================
# Block runs
# ============================================================================

@dataclasses.dataclass
class Blocks:
    steps:        link_runs.StepResponses
    delays:       np.ndarray     # s, data interpolator t(code) from the source's rising edge
    duty:         float          # s, interpolator ck duty error
    trim_lsb:     float          # V a code, signed
    scan_zero:    int            # scan DAC code of zero threshold
    offsets:      dict           # V, untrimmed threshold at trim code 32 of each slicer
    sampling:     float          # s, slicer sampling instant after ck's crossing


def block_runs(corner, folder):
    """Step responses, slicer transfers and the interpolator curve of this corner, side by side."""
    vref_block = slicer_runs.vref_of(corner)
    mid = 1 << (TRIM_BITS - 1)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        steps = pool.submit(link_runs.responses, corner, folder / "link")
        # The model needs the curve to a fraction of a code, not the INL to
        # a tenth of a ps, so the lane's copy runs at a coarser step.
        curve = pool.submit(pi_runs.curve, corner, folder / "pi", "2p")
        trim = pool.submit(slicer_runs.trim_transfer, corner, folder / "trim", vref_block)
        offsets = pool.submit(slicer_runs.offsets_mv, corner, folder / "offsets",
                              [(EVEN_OFFSET, mid, ()), (ODD_OFFSET, mid, ()), (0.0, mid, ())], vref_block)
        sampling = pool.submit(slicer_runs.sampling_instant_ps, corner, folder / "sampling", vref_block)
    delays, duty = curve.result()
    transfer = trim.result()
    even, odd, scan = offsets.result()
    return Blocks(steps=steps.result(), delays=np.asarray(delays) * 1e-12, duty=duty * 1e-12,
                  trim_lsb=transfer["per_code"] * 1e-3, scan_zero=1 << (SCAN_BITS - 1),
                  offsets={"even": even * 1e-3, "odd": odd * 1e-3, "scan": scan * 1e-3},
                  sampling=sampling.result() * 1e-12)


# ============================================================================
# Model and codes
# ============================================================================

def write_case(blocks, corner, path):
    """The model's inputs of this corner as JSON, times in s and levels in V."""
    steps = blocks.steps
    case = {"corner": corner.name, "vdd": corner.vdd, "unit_interval": UI,
            "time": steps.time.tolist(), "rise": steps.rise.tolist(), "fall": steps.fall.tolist(),
            "neighbour_rise": [steps.neighbour[1][0].tolist(), steps.neighbour[3][0].tolist()],
            "neighbour_fall": [steps.neighbour[1][1].tolist(), steps.neighbour[3][1].tolist()],
            "low": steps.low, "high": steps.high, "vref": steps.vref,
            "data_delay": blocks.delays.tolist(), "duty_error": blocks.duty,
            "sampling_instant": blocks.sampling, "path_offset": -PERIOD / 2,
            "trim_lsb": blocks.trim_lsb, "offsets": blocks.offsets}
    path.write_text(json.dumps(case))


def patterns(words):
    """Serial PRBS7 bits of the victim and each neighbour, one bit a UI."""
    count = 8 * words + 96
    return {name: prbs.generate(count, 7, seed) for name, seed in SEEDS.items()}


def build_model(blocks):
    steps = blocks.steps
    link = link_model.Link(steps.time, steps.rise, steps.fall,
                           neighbour_rise=(steps.neighbour[1][0], steps.neighbour[3][0]),
                           neighbour_fall=(steps.neighbour[1][1], steps.neighbour[3][1]))
    return link


def train_codes(blocks, link, bits):
    """Trim codes by the calibration algorithm and interpolator codes by deskew, on the model."""
    trims, residuals = {}, {}
    for slicer, offset in blocks.offsets.items():
        trim = training.calibrate_offset(offset, blocks.trim_lsb, first_code=0, last_code=(1 << TRIM_BITS) - 1,
                                         zero_code=1 << (TRIM_BITS - 1))
        trims[slicer], residuals[slicer] = trim, trim.residual

    # Interpolator t(code) runs from the source's rising edge; bit 0 leaves on a falling edge.
    sampler = link_model.Sampler(data_delay=blocks.delays, sampling_instant=blocks.sampling,
                                 path_offset=-PERIOD / 2, vref=blocks.steps.vref, duty_error=blocks.duty,
                                 even_offset=residuals["even"], odd_offset=residuals["odd"],
                                 scan_offset=residuals["scan"])
    deskew = training.train(link, sampler, bits["victim"], (bits["ne1"], bits["ne3"]))
    return trims, sampler, deskew


# ============================================================================
# Lane deck
# ============================================================================

def code_bits(code, width):
    """Offset binary code, MSB first."""
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def lane_deck(corner, blocks, trims, deskew, bits, neighbour_start):
    vdd = corner.vdd
    reset_end = CLOCK_DELAY + RESET_CYCLES * PERIOD + 40e-12
    # ser8's first ck1 edge follows the third ck edge after reset; words launch 200 ps after ck1.
    first_word = CLOCK_DELAY + (RESET_CYCLES + 3) * PERIOD + 200e-12
    stop = first_word + (WORDS + 2.8) * 4 * PERIOD
    lines = [sources.supply("bit", "vddbit"), sources.supply("clk", "vddclk"), sources.supply("nbr", "vddnbr"),
             sources.supply("log", "vddlog"),
             sources.clock("txck", "txck", vdd, CLOCK_DELAY),
             f"Vrst rst_source 0 PWL(0 {vdd:g} {reset_end:.6g} {vdd:g} {reset_end + sources.EDGE:.6g} 0)",
             f"Rrst rst_source rst {sources.SOURCE_OHMS}",
             f"Rrxrst rst_source rxrst {sources.SOURCE_OHMS}",
             f"Vref vref_source 0 {blocks.steps.vref:.6g}", f"Rref vref_source vref {sources.SOURCE_OHMS}",
             sources.static("cal", "cal", 0.0)]

    # Victim words, held at word 0 until the first launch window
    victim = bits["victim"]
    for j in range(8):
        stream = [victim[8 * w + j] for w in range(WORDS)]
        stream = [stream[0]] + stream
        lines.append(sources.digital(f"d{j}", f"d{j}", stream, first_word - 4 * PERIOD, 4 * PERIOD, vdd))

    # Neighbours, e 40 ps after ck rises and o 40 ps after it falls
    for name in ("ne1", "ce1", "ne3", "ce3"):
        serial = np.concatenate([np.zeros(2 * neighbour_start, dtype=int), bits[name]])
        prefix = name[:2] + "_"
        lines.append(sources.digital(f"{prefix}e{name[-1]}", f"{name[0]}e{name[-1]}", serial[0::2],
                                     CLOCK_DELAY + 40e-12, PERIOD, vdd))
        lines.append(sources.digital(f"{prefix}o{name[-1]}", f"{name[0]}o{name[-1]}", serial[1::2],
                                     CLOCK_DELAY + PERIOD / 2 + 40e-12, PERIOD, vdd))

    # Codes
    codes = {"te": trims["even"].code, "to": trims["odd"].code, "ts": trims["scan"].code}
    for prefix, code in codes.items():
        for index, level in zip(range(TRIM_BITS - 1, -1, -1), code_bits(code, TRIM_BITS)):
            lines.append(sources.static(f"{prefix}{index}", f"{prefix}{index}", vdd * level))
    for index, level in zip(range(SCAN_BITS - 1, -1, -1), code_bits(blocks.scan_zero, SCAN_BITS)):
        lines.append(sources.static(f"sc{index}", f"sc{index}", vdd * level))
    for prefix, code in (("d", deskew.data_code), ("s", deskew.scan_code)):
        for pin, level in pi_runs.controls(code).items():
            lines.append(sources.static(f"{prefix}{pin}", f"{prefix}{pin}", vdd * level))

    ports = (" ".join(f"d{j}" for j in range(8)) + " txck rst ne1 no1 ne3 no3 ce1 co1 ce3 co3 vref cal rxrst "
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

    vectors = ("v(xlane.xrxb.inpe)", "v(xlane.xrxb.dck)", "v(xlane.xrxb.dckb)", "v(wd)", "v(ws)",
               "v(e0)", "v(e1)", "v(e2)", "v(e3)", "v(o0)", "v(o1)", "v(o2)", "v(o3)",
               "v(s0)", "v(s1)", "v(s2)", "v(s3)", "v(ck1)", "i(vbit)", "i(vclk)")
    return Deck("lane", "\n".join(lines), vectors=vectors, stop=stop,
                includes=("channel/trace3.sp", "analog/ser8.sp", "analog/txdata.sp", "analog/txclk.sp",
                          "analog/rxfront.sp", "analog/demux4.sp", "analog/rxclk.sp", "analog/rxbit.sp",
                          "analog/lane.sp")), first_word


# ============================================================================
# Transistor lane figures
# ============================================================================

def rising_crossings(time, volts, level):
    times, slopes = eye_measure.crossings(time, volts, level)
    return times[slopes > 0]


def demux_words(result, vdd, clock, names):
    """Demux outputs read at each rising edge of their write clock, one row a word."""
    time = result.scale
    edges = rising_crossings(time, result.vectors[f"v({clock})"], vdd / 2)
    edges = edges[edges > time[0] + 1e-9]
    rows = [[int(np.interp(edge, time, result.vectors[f"v({name})"]) > vdd / 2) for name in names]
            for edge in edges]
    return np.array(rows, dtype=int), edges


def transistor_figures(result, corner, blocks, bits, first_word):
    vdd = corner.vdd
    time = result.scale
    figures = {}

    # Bits compared with those sent, both pairings of the even and odd demux
    words, edges = demux_words(result, vdd, "wd", ("e0", "o0", "e1", "o1", "e2", "o2", "e3", "o3"))
    words = words[edges > first_word + 8 * PERIOD]
    sent = bits["victim"][:8 * WORDS]
    best = None
    for order in (words, words[:, [1, 0, 3, 2, 5, 4, 7, 6]]):
        found = bit_measure.frame(sent, order.T, max_latency=8, min_latency=-24)
        if best is None or found[0] < best[0]:
            best = found
    figures["errors"], figures["bits"] = best[0], best[1]

    # Scan slicer against the even data slicer at equal codes
    scan, scan_edges = demux_words(result, vdd, "ws", ("s0", "s1", "s2", "s3"))
    scan = scan[scan_edges > first_word + 8 * PERIOD].reshape(-1)
    even = words[:, [0, 2, 4, 6]].reshape(-1)
    disagreements, compared, _ = bit_measure.compare(even, scan, max_latency=8, min_latency=-8)
    figures["scan_disagreements"], figures["scan_compared"] = disagreements, compared

    # Eye at the even slicer's input, sampled at both data clock edges
    volts = result.vectors["v(xlane.xrxb.inpe)"]
    rises = rising_crossings(time, result.vectors["v(xlane.xrxb.dck)"], vdd / 2) + blocks.sampling
    falls = rising_crossings(time, result.vectors["v(xlane.xrxb.dckb)"], vdd / 2) + blocks.sampling
    window = (first_word + 12 * PERIOD, time[-1] - 4 * PERIOD)
    samples = np.sort(np.concatenate([rises, falls]))
    samples = samples[(samples > window[0]) & (samples < window[1])]
    figures["samples"] = samples
    return figures


def align_samples(samples, volts, time, bits, steps, launch_zero, sent, search=48):
    """Bit decided at each sample: launch of bit n at launch_zero + (n + shift) UI, found by the widest height.

    Only samples of bits that ser8 really sent from the pattern are kept: the
    first word is repeated before the run and the last one after it.
    """
    nominal = np.rint((samples - launch_zero - link_runs_delay(steps) - UI / 2) / UI).astype(int)
    best = None
    for shift in range(-search, search + 1):
        index = nominal - shift
        keep = (index >= 8) & (index < sent - 8)
        if np.count_nonzero(keep) < 64:
            continue
        height = eye_measure.eye_height(time, volts, samples[keep], bits[index[keep]])
        if best is None or height > best[0]:
            best = (height, shift, samples[keep], index[keep])
    if best is None:
        raise SimulationError("no bit alignment fits the lane's samples")
    return best[1:]


def link_runs_delay(steps):
    middle = steps.vref
    rise_at = eye_measure.crossings(steps.time, steps.rise, middle)[0]
    fall_at = eye_measure.crossings(steps.time, steps.fall, middle)[0]
    return 0.5 * (rise_at[0] + fall_at[0])


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-only", action="store_true")
    arguments = parser.parse_args()

    corner = Corner.from_environment()
    folder = Path(os.environ["SIGNOFF_DIR"])
    blocks = block_runs(corner, folder)
    write_case(blocks, corner, folder / "model_case.json")
    link = build_model(blocks)
    bits = patterns(WORDS)
    trims, sampler, deskew = train_codes(blocks, link, bits)

    for slicer, trim in trims.items():
        say(f"trim_code_{slicer}", trim.code)
        say(f"trim_flag_{slicer}", int(trim.flagged))
    say("data_code", deskew.data_code)
    say("scan_code", deskew.scan_code)
    say("vref_mv", blocks.steps.vref * 1e3)
    say("swing_mv", (blocks.steps.high - blocks.steps.low) * 1e3)
    model_eye = link_model.eye(link, sampler, bits["victim"], deskew.data_code, (bits["ne1"], bits["ne3"]))
    say("model_eye_height_mv", model_eye.height * 1e3)
    say("model_eye_width_ui", model_eye.width / UI)
    if arguments.model_only:
        return 0

    # Transistor lane
    neighbour_start = 0
    deck, first_word = lane_deck(corner, blocks, trims, deskew, bits, neighbour_start)
    result = run(deck, corner, folder)
    figures = transistor_figures(result, corner, blocks, bits, first_word)
    say("errors", figures["errors"])
    say("bits", figures["bits"])
    say("scan_disagreements", figures["scan_disagreements"])
    say("scan_compared", figures["scan_compared"])

    # Eye after alignment of samples to the bits sent
    time, volts = result.scale, result.vectors["v(xlane.xrxb.inpe)"]
    launch_zero = CLOCK_DELAY + PERIOD / 2 + sources.EDGE / 2
    samples = figures["samples"]
    shift, samples, index = align_samples(samples, volts, time, bits["victim"], blocks.steps, launch_zero,
                                          8 * WORDS)
    height = eye_measure.eye_height(time, volts, samples, bits["victim"][index])
    width = eye_measure.eye_width(time, volts, samples, bits["victim"][index], blocks.steps.vref, UI)
    say("eye_height_mv", height * 1e3)
    say("eye_width_ui", width / UI)
    (folder / "eye.json").write_text(json.dumps({
        "corner": corner.name, "vref": blocks.steps.vref, "unit_interval": UI,
        "samples": samples.tolist(), "height": height, "width": width,
        "data": str(result.folder / "lane.dat"), "node": "v(xlane.xrxb.inpe)"}))
    say("bit_shift", shift)

    # Energy of the compared bits, a sixteenth of the clock lane
    start, stop = samples[0], samples[-1]
    count = int(round((stop - start) / UI))
    energy_bit = energy_measure.energy(time, corner.vdd, -result.vectors["i(vbit)"], start, stop)
    energy_clock = energy_measure.energy(time, corner.vdd, -result.vectors["i(vclk)"], start, stop)
    say("energy_pj_per_bit", energy_measure.pj_per_bit(energy_bit, energy_clock, count, CLOCK_SHARE))

    # Agreement of the model's eye for the bits sent, neighbours as they were launched
    sent_eye = link_model.eye(link, sampler, bits["victim"][:8 * WORDS], deskew.data_code,
                              (bits["ne1"][shift:shift + 8 * WORDS], bits["ne3"][shift:shift + 8 * WORDS]))
    say("model_sent_height_mv", sent_eye.height * 1e3)
    say("model_sent_width_ui", sent_eye.width / UI)
    say("height_agreement_pct", abs(sent_eye.height - height) / abs(height) * 100)
    say("width_agreement_pct", abs(sent_eye.width - width) / abs(width) * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
