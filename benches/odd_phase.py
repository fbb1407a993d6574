# ----------------------------------------------------------------------------
# odd_phase.py   odd and even phases of a lane run against the model
# ----------------------------------------------------------------------------

import json
import re
import sys
import types
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane as lane_bench                            # noqa: E402
from measure import eye as eye_measure               # noqa: E402
from measure import lane as lane_measure             # noqa: E402
from measure import odd_phase                        # noqa: E402
from model import case as model_case                 # noqa: E402
from model import link as link_model                 # noqa: E402

UI       = lane_bench.UI
PERIOD   = lane_bench.PERIOD
SWEEP    = np.arange(-40, 41) * 1e-12      # s, sampling phase offsets of the height sweeps
KICK_BEFORE = 20e-12                       # s, rest level read this long before a clock edge
KICK_AFTER  = 60e-12                       # s, kickback looked for this long after it
RESOLVE_LIMIT = 120e-12                    # s, a decision later than this counts as unresolved


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def say_spread(name, spread, scale=1e12, unit="ps"):
    say(f"{name}_mean_{unit}", spread.mean * scale)
    say(f"{name}_rms_{unit}", spread.rms * scale)
    say(f"{name}_peak_to_peak_{unit}", spread.peak * scale)


def printed(log_text, name):
    """A figure that the lane bench printed, which must be there."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", log_text)
    if not found:
        raise ValueError(f"the lane bench's log prints no {name}")
    return float(found[-1])


def read_table(path):
    names = Path(path).read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape} columns for {len(names)} names")
    time = table[:, 0]
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], {name: table[keep, index] for index, name in enumerate(names)}


# ============================================================================
# Lane run
# ============================================================================

def lane_samples(folder, case, log_text, time, vectors, vdd):
    """The lane bench's chosen samples, rebuilt from its own vectors and block figures."""
    steps = types.SimpleNamespace(time=np.asarray(case["time"]), rise=np.asarray(case["rise"]),
                                  fall=np.asarray(case["fall"]))
    blocks = types.SimpleNamespace(sampling=printed(log_text, "sampling_ps") * 1e-12, vref=case["vref"], steps=steps)
    result = types.SimpleNamespace(scale=time, vectors=vectors)
    corner = types.SimpleNamespace(vdd=vdd)
    bits = lane_bench.patterns(lane_bench.WORDS)
    first_word = lane_bench.CLOCK_DELAY + (lane_bench.RESET_CYCLES + 4) * PERIOD
    figures = lane_bench.transistor_figures(result, corner, blocks, bits, first_word)
    return figures, bits, blocks, first_word


def model_sampler(case, log_text):
    carried = {f"trim_{slicer}": int(printed(log_text, f"trim_code_{slicer}")) for slicer in ("even", "odd", "scan")}
    return model_case.sampler_of(case, lane_bench.residuals_of(case, carried))


# ============================================================================
# Main
# ============================================================================

def main(folder):
    folder = Path(folder)
    case = json.loads((folder / "model_case.json").read_text())
    log_text = (folder / "command.log").read_text()
    summary = json.loads((folder / "eye.json").read_text())
    time, vectors = read_table(summary["data"])
    vdd = float(case["vdd"])
    code = int(printed(log_text, "data_code"))
    sampling = printed(log_text, "sampling_ps") * 1e-12
    # The odd slicer's delay that the model takes, as model/case.py picks it
    duty_model = float(case.get("odd_delay_error", case["duty_per_code"][code]))
    say("data_code", code)
    say("sampling_ps", sampling * 1e12)
    say("curve_duty_at_code_ps", case["duty_per_code"][code] * 1e12)
    say("model_odd_delay_error_ps", duty_model * 1e12)

    figures, bits, blocks, first_word = lane_samples(folder, case, log_text, time, vectors, vdd)
    chosen, eyes = figures["chosen"], figures["eyes"]
    say("lane_eye_height_even_mv", eyes.height_even * 1e3)
    say("lane_eye_height_odd_mv", eyes.height_odd * 1e3)
    say("lane_eye_width_even_ui", eyes.width_even / UI)
    say("lane_eye_width_odd_ui", eyes.width_odd / UI)
    sent = np.asarray(bits["victim"])
    odd_times, odd_bits = chosen.times[chosen.odd], sent[chosen.index[chosen.odd]]
    even_times, even_bits = chosen.times[~chosen.odd], sent[chosen.index[~chosen.odd]]
    start, stop = chosen.times[0] - 2 * PERIOD, chosen.times[-1] + PERIOD

    # ------------------------------------------------------------------------
    # Data clock edges
    # ------------------------------------------------------------------------
    dck, dckb = vectors["v(xlane.xrxb.dck)"], vectors["v(xlane.xrxb.dckb)"]
    half = vdd / 2
    ck_rise = odd_phase.edges(time, dck, half, start, stop)
    ck_fall = odd_phase.edges(time, dck, half, start, stop, rising=False)
    ckb_rise = odd_phase.edges(time, dckb, half, start, stop)
    say("clock_periods", ck_rise.size)
    for name, edges in (("ck_rise", ck_rise), ("ck_fall", ck_fall), ("ckb_rise", ckb_rise)):
        found = odd_phase.jitter(edges, PERIOD)
        say_spread(f"{name}_period", found.period)
        say_spread(f"{name}_error", found.error)
    rises, high_time = odd_phase.following(ck_rise, ck_fall, PERIOD)
    say_spread("ck_duty_error", odd_phase.Spread.of(high_time - PERIOD / 2))
    rises, spacing = odd_phase.following(ck_rise, ckb_rise, PERIOD)
    say_spread("ckb_after_ck_less_half_period", odd_phase.Spread.of(spacing - PERIOD / 2))
    crossover = odd_phase.nearest(ck_fall[(ck_fall > ckb_rise[0]) & (ck_fall < ckb_rise[-1])], ckb_rise, PERIOD / 4)
    say_spread("ckb_rise_after_ck_fall", odd_phase.Spread.of(crossover))
    spacing_error = spacing - PERIOD / 2 - duty_model
    say_spread("odd_instant_less_model", odd_phase.Spread.of(spacing_error))

    # Duty loop's control, over the compared bits and at each ckb rise
    control = vectors["v(xlane.xrxb.xpid.dc)"]
    window = (time > start) & (time < stop)
    say("control_mean_mv", control[window].mean() * 1e3)
    say("control_peak_to_peak_mv", np.ptp(control[window]) * 1e3)
    at_rise = np.interp(rises + PERIOD / 2, time, control)
    if at_rise.std() > 0 and spacing.std() > 0:
        say("control_spacing_correlation", np.corrcoef(at_rise, spacing)[0, 1])

    # ------------------------------------------------------------------------
    # Odd slicer's instants and eye
    # ------------------------------------------------------------------------
    # Each odd sample follows one ck rise; the model puts it half a period
    # plus the curve's duty for the code after that rise.
    pairs = np.searchsorted(ck_rise, odd_times - sampling, side="right") - 1
    if np.any(pairs < 0):
        raise ValueError("an odd sample has no ck rise before it")
    preceding = ck_rise[pairs]
    lane_phase = odd_times - preceding - sampling - PERIOD / 2
    if np.any(np.abs(lane_phase) > PERIOD / 4):
        raise ValueError("an odd sample is not paired with the ck rise half a period before its ckb rise")
    model_times = preceding + PERIOD / 2 + duty_model + sampling
    regular = odd_times[0] + PERIOD * np.round((odd_times - odd_times[0]) / PERIOD)
    regular = regular + (odd_times - regular).mean()
    inpo, inpe = vectors["v(xlane.xrxb.inpo)"], vectors["v(xlane.xrxb.inpe)"]
    say("odd_height_at_lane_instants_mv", eye_measure.eye_height(time, inpo, odd_times, odd_bits) * 1e3)
    say("odd_height_at_model_duty_mv", eye_measure.eye_height(time, inpo, model_times, odd_bits) * 1e3)
    say("odd_height_without_jitter_mv", eye_measure.eye_height(time, inpo, regular, odd_bits) * 1e3)
    say("odd_height_on_inpe_mv", eye_measure.eye_height(time, inpe, odd_times, odd_bits) * 1e3)
    rxd = vectors["v(xlane.rxd)"]
    say("odd_height_on_pad_mv", eye_measure.eye_height(time, rxd, odd_times, odd_bits) * 1e3)
    vref_mean = float(np.interp(odd_times, time, vectors["v(xlane.xrxb.inmo)"]).mean())
    differential = inpo - vectors["v(xlane.xrxb.inmo)"] + vref_mean
    say("odd_height_against_inmo_mv", eye_measure.eye_height(time, differential, odd_times, odd_bits) * 1e3)
    even_regular = even_times[0] + PERIOD * np.round((even_times - even_times[0]) / PERIOD)
    even_regular = even_regular + (even_times - even_regular).mean()
    say("even_height_at_lane_instants_mv", eye_measure.eye_height(time, inpe, even_times, even_bits) * 1e3)
    say("even_height_without_jitter_mv", eye_measure.eye_height(time, inpe, even_regular, even_bits) * 1e3)
    say("even_height_on_inpo_mv", eye_measure.eye_height(time, inpo, even_times, even_bits) * 1e3)
    say("even_height_on_pad_mv", eye_measure.eye_height(time, rxd, even_times, even_bits) * 1e3)

    # Height against the sampling phase, lane and model, each phase
    sweeps = {}
    sweeps["lane_odd"] = odd_phase.height_sweep(time, inpo, regular, odd_bits, SWEEP)
    sweeps["lane_even"] = odd_phase.height_sweep(time, inpe, even_regular, even_bits, SWEEP)
    sweeps["lane_odd_pad"] = odd_phase.height_sweep(time, rxd, regular, odd_bits, SWEEP)
    sweeps["lane_even_pad"] = odd_phase.height_sweep(time, rxd, even_regular, even_bits, SWEEP)

    link = model_case.link_of(case)
    sampler = model_sampler(case, log_text)
    slots = int(chosen.slot.max()) + 16
    line = lane_measure.slot_pattern(sent[:8 * lane_bench.WORDS], chosen.shift, slots)
    neighbours = tuple(np.asarray(bits[name])[:slots] for name in ("ne1", "ne3"))
    model_time = link.grid(line.size)
    model_volts = link.waveform(line, neighbours, model_time)
    for slicer, mask in (("even", ~chosen.odd), ("odd", chosen.odd)):
        wanted = np.unique(chosen.slot[mask])
        index, times = link_model.sample_plan(link, sampler, code, line.size, slicer)
        keep = np.isin(index, wanted)
        index, times = index[keep], times[keep]
        say(f"model_{slicer}_height_mv", eye_measure.eye_height(model_time, model_volts, times, line[index]) * 1e3)
        sweeps[f"model_{slicer}"] = odd_phase.height_sweep(model_time, model_volts, times, line[index], SWEEP)
        phase = times - index * UI - link.delay
        say(f"model_{slicer}_instant_in_bit_ps", phase.mean() * 1e12)

    # The lane's instants on the same axis, the bit's launch plus the channel's delay
    launch_zero = lane_bench.CLOCK_DELAY + PERIOD / 2 + lane_bench.sources.EDGE / 2
    for slicer, mask in (("even", ~chosen.odd), ("odd", chosen.odd)):
        phase = chosen.times[mask] - launch_zero - chosen.slot[mask] * UI - link.delay
        say_spread(f"lane_{slicer}_instant_in_bit", odd_phase.Spread.of(phase))
    for name, heights in sweeps.items():
        best, height = odd_phase.best_offset(SWEEP, heights)
        say(f"{name}_best_offset_ps", best * 1e12)
        say(f"{name}_best_height_mv", height * 1e3)
        say(f"{name}_height_at_zero_mv", heights[SWEEP.size // 2] * 1e3)
    (folder / "odd_phase_sweeps.json").write_text(json.dumps(
        {"offsets_ps": (SWEEP * 1e12).tolist(), **{name: (heights * 1e3).tolist() for name, heights in sweeps.items()}}))

    # Pad crossings of Vref before each bit, by the slicer that decides the bit and the edge's direction
    crossed, slopes = eye_measure.crossings(time, rxd, case["vref"])
    inside = (crossed > chosen.times[0] - UI) & (crossed < chosen.times[-1])
    crossed, slopes = crossed[inside], slopes[inside]
    following_sample = np.searchsorted(chosen.times, crossed)
    before_sample = crossed - chosen.times[following_sample]
    into_odd = chosen.odd[following_sample]
    for slicer, mask in (("odd", into_odd), ("even", ~into_odd)):
        for edge, direction in (("rise", slopes > 0), ("fall", slopes < 0)):
            say_spread(f"pad_{edge}_into_{slicer}_bit_before_sample", odd_phase.Spread.of(before_sample[mask & direction]))

    # ------------------------------------------------------------------------
    # Kickback on the inputs and on Vref
    # ------------------------------------------------------------------------
    vref_node = vectors["v(vref)"]
    for clock_name, edges in (("ckb", ckb_rise[(ckb_rise > time[0] + KICK_BEFORE) & (ckb_rise < time[-1] - KICK_AFTER)]),
                              ("ck", ck_rise[(ck_rise > time[0] + KICK_BEFORE) & (ck_rise < time[-1] - KICK_AFTER)])):
        # The inputs are read against the pad, so that the data's own edges drop out
        for name, volts in (("inpo", vectors["v(xlane.xrxb.inpo)"] - rxd), ("inpe", vectors["v(xlane.xrxb.inpe)"] - rxd),
                            ("inmo", vectors["v(xlane.xrxb.inmo)"]), ("inme", vectors["v(xlane.xrxb.inme)"]),
                            ("vref", vref_node)):
            moves = odd_phase.excursion(time, volts, edges, KICK_BEFORE, KICK_AFTER)
            say_spread(f"kick_{clock_name}_on_{name}", odd_phase.Spread.of(moves), scale=1e3, unit="mv")
    for slicer, times in (("odd", odd_times), ("even", even_times)):
        node = "v(xlane.xrxb.inmo)" if slicer == "odd" else "v(xlane.xrxb.inme)"
        say_spread(f"{slicer}_reference_at_instants", odd_phase.Spread.of(np.interp(times, time, vectors[node])),
                   scale=1e3, unit="mv")
        own = "v(xlane.xrxb.inpo)" if slicer == "odd" else "v(xlane.xrxb.inpe)"
        say_spread(f"{slicer}_input_less_pad_at_instants",
                   odd_phase.Spread.of(np.interp(times, time, vectors[own]) - np.interp(times, time, rxd)),
                   scale=1e3, unit="mv")
    say("vref_node_mean_mv", vref_node[window].mean() * 1e3)

    # ------------------------------------------------------------------------
    # Decisions
    # ------------------------------------------------------------------------
    for slicer, clock_edges, times, tag, own, reference in (
            ("odd", ckb_rise, odd_times, "xso", "inpo", "inmo"),
            ("even", ck_rise, even_times, "xse", "inpe", "inme")):
        edges = clock_edges[np.searchsorted(clock_edges, times - sampling - 5e-12)]
        difference = vectors[f"v(xlane.xrxb.{tag}.ap)"] - vectors[f"v(xlane.xrxb.{tag}.am)"]
        resolved = odd_phase.resolution(time, difference, edges, vdd / 2, RESOLVE_LIMIT)
        q = vectors[f"v(xlane.xrxb.q{slicer[0]})"] - vectors[f"v(xlane.xrxb.qb{slicer[0]})"]
        to_q = odd_phase.changes(time, q, edges, RESOLVE_LIMIT)
        overdrive = np.abs(np.interp(times, time, vectors[f"v(xlane.xrxb.{own})"])
                           - np.interp(times, time, vectors[f"v(xlane.xrxb.{reference})"]))
        say(f"{slicer}_unresolved", int(np.count_nonzero(~np.isfinite(resolved))))
        finite = resolved[np.isfinite(resolved)]
        say_spread(f"{slicer}_regeneration", odd_phase.Spread.of(finite))
        say(f"{slicer}_regeneration_max_ps", finite.max() * 1e12)
        slowest = int(np.argmax(np.where(np.isfinite(resolved), resolved, np.inf)))
        say(f"{slicer}_slowest_overdrive_mv", overdrive[slowest] * 1e3)
        say(f"{slicer}_least_overdrive_mv", overdrive.min() * 1e3)
        changed = np.isfinite(to_q)
        say_spread(f"{slicer}_clock_to_q", odd_phase.Spread.of(to_q[changed]))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: odd_phase.py LANE_RUN_FOLDER")
    sys.exit(main(sys.argv[1]))
