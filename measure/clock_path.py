# ----------------------------------------------------------------------------
# measure/clock_path.py   receive clock path delay and its drift
# ----------------------------------------------------------------------------

import re
import sys

import numpy as np

from measure.pi import PERIOD, STEP, checked

EDGES = ("rise", "fall")


# ============================================================================
# Crossings
# ============================================================================

def mid_level(values, name="wave"):
    """Half way between the highest and lowest value."""
    values = checked(values, name=name)
    return float((np.max(values) + np.min(values)) / 2)


def crossings(time, values, level, edge):
    """Times at which values cross level in the edge's direction, interpolated linearly."""
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r} is neither rise nor fall")
    time = checked(time, name="time")
    values = checked(values, time.size, name="values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = time[index], time[index + 1]
    low, high = values[index], values[index + 1]
    return start + (level - low) * (end - start) / (high - low)


def input_crossing(end, times, period=PERIOD, name="input", lead=0.0):
    """The one crossing of times from a period less lead before end to lead after it.

    None or two crossings in that window mean a missing or doubled edge, and
    both fail, so that a stage is never read one period short or long.
    """
    times = np.asarray(times, dtype=float)
    if not np.isfinite(end) or not np.all(np.isfinite(times)):
        raise ValueError(f"{name}: a crossing time is missing or not finite")
    if not 0 <= lead < period / 2:
        raise ValueError(f"{name}: a lead of {lead:g} ps is outside a half period")
    inside = times[(times < end + lead) & (times > end + lead - period)]
    if inside.size == 0:
        raise ValueError(f"{name}: no crossing within the period before {end:.4g}")
    if inside.size > 1:
        raise ValueError(f"{name}: {inside.size} crossings within the period before {end:.4g}")
    return float(inside[0])


# ============================================================================
# Path delay stage by stage
# ============================================================================

def stages_back(end, chain, period=PERIOD, longest=None):
    """Stage delays from the first node of chain to the crossing at end, in path order.

    chain lists (name, crossing times, lead) from the stage that ends at end
    back to the path's input. Each stage is read from the one input crossing
    in a window of one period, which reaches lead past its output crossing, so
    every stage must lie within its window while the path as a whole may take
    several periods. A stage that leads beyond its window reads as almost a
    period, so a stage as long as longest fails.
    """
    if not chain:
        raise ValueError("the path holds no stage")
    longest = period if longest is None else longest
    delays, current = [], float(end)
    for name, times, lead in chain:
        previous = input_crossing(current, times, period, name, lead)
        if current - previous >= longest:
            raise ValueError(f"{name}: stage of {current - previous:.3f} ps, "
                             f"{longest:g} ps or more, may lead rather than lag")
        delays.append((name, current - previous))
        current = previous
    return delays[::-1]


def path_total(parts, period=PERIOD):
    """Sum of (name, delay) stages, each delay checked to lie within a half period of lead and a period of lag."""
    values = checked([value for _, value in parts], name="stage delays")
    if np.any(values <= -period / 2) or np.any(values >= period):
        raise ValueError("a stage delay lies outside its period")
    total = float(np.sum(values))
    if total <= 0:
        raise ValueError(f"the path takes {total:.3f} ps")
    return total


def phase_check(pad_phase, total, code_phase, period=PERIOD, tolerance=0.5):
    """Pad phase plus path delay against the ck phase at code 0, both after the source edge.

    A stage read on the wrong edge or in the wrong run moves the sum by a part
    of a period, which this catches; a whole period it cannot see.
    """
    error = np.mod(pad_phase + total - code_phase + period / 2, period) - period / 2
    if not np.isfinite(error) or abs(error) > tolerance:
        raise ValueError(f"the clock path stages miss the code 0 phase by {error:.3f} ps")
    return float(error)


def path_figures(path, pad_phase, code_phase, period=PERIOD):
    """Each stage and the total as clock_path_NAME_ps and clock_path_ps, checked against the code 0 phase."""
    total = path_total(path, period)
    phase_check(pad_phase, total, code_phase, period)
    figures = {f"clock_path_{name}_ps": float(value) for name, value in path}
    figures["clock_path_ps"] = total
    return figures


# ============================================================================
# Drift from bench printouts
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(text, name):
    """The one figure printed as 'name = value' in text."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{name}: printed {len(found)} times, expected once")
    return float(found[0])


def drift_rows(runs, cold=0.0, hot=110.0):
    """Delay at each end of the temperature range and the drift, by process.

    runs maps (process, temperature) to the clock path delay in ps, processes
    in the order of their first run. The drift is the hot delay less the cold
    one, and codes are 3.906 ps each.
    """
    processes = list(dict.fromkeys(process for process, _ in runs))
    if not processes:
        raise ValueError("no run")
    rows = []
    for process in processes:
        missing = [temperature for temperature in (cold, hot) if (process, temperature) not in runs]
        if missing:
            raise ValueError(f"{process}: no run at {', '.join(f'{t:g}' for t in missing)} C")
        low, high = float(runs[(process, cold)]), float(runs[(process, hot)])
        if not (np.isfinite(low) and np.isfinite(high)):
            raise ValueError(f"{process}: a delay is not finite")
        drift = high - low
        rows.append({"process": process, "cold": low, "hot": high, "drift": drift,
                     "codes": drift / STEP, "per_degree": drift / (hot - cold)})
    return rows


def retrain_step(per_degree, allowance):
    """Temperature change in C that moves the sampling point by the allowance."""
    if allowance <= 0:
        raise ValueError("no allowance left for drift")
    if per_degree == 0 or not np.isfinite(per_degree):
        raise ValueError("drift per degree is zero or not finite")
    return allowance / abs(per_degree)


def drift_table(rows, allowance):
    """The drift rows as a table of text lines."""
    lines = [f"{'process':<8} {'0 C ps':>9} {'110 C ps':>9} {'drift ps':>9} {'codes':>7} {'ps/C':>7} {'retrain C':>10}"]
    for row in rows:
        step = retrain_step(row["per_degree"], allowance)
        lines.append(f"{row['process']:<8} {row['cold']:>9.2f} {row['hot']:>9.2f} {row['drift']:>9.2f} "
                     f"{row['codes']:>7.2f} {row['per_degree']:>7.4f} {step:>10.1f}")
    return lines


# ============================================================================
# Drift table of bench logs
# ============================================================================

# The allowance is the centring limit less the centring error that the timing
# budget books for training, 12 ps less 8.7 ps.
ALLOWANCE = 12.0 - 8.7


def main(paths):
    """Table of the pi bench logs named PROCESS_TEMPERATURE.log."""
    runs = {}
    for path in paths:
        match = re.search(r"(\w+?)_(\d+)\.log$", path)
        if not match:
            raise ValueError(f"{path}: not named PROCESS_TEMPERATURE.log")
        with open(path) as handle:
            text = handle.read()
        temperature = printed(text, "temperature_c")
        if temperature != float(match[2]):
            raise ValueError(f"{path}: ran at {temperature:g} C, named {match[2]} C")
        runs[(match[1], temperature)] = printed(text, "clock_path_ps")
    for line in drift_table(drift_rows(runs), ALLOWANCE):
        print(line)


if __name__ == "__main__":
    main(sys.argv[1:])
