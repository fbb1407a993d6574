# ----------------------------------------------------------------------------
# block_profile.py   cost of the model bench's slicer and link runs
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blockruns import link as link_runs      # noqa: E402
from blockruns import slicer as slicer_runs  # noqa: E402
from spice import Corner, SimulationError    # noqa: E402
from spice import ngspice                    # noqa: E402

EVEN_OFFSET = 0.04           # V, as the model and lane benches
ODD_OFFSET  = -0.04
MIDDLE_CODE = 32
PARTS       = ("levels", "link", "trim", "offsets", "sampling", "sampling_scan")


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


# ============================================================================
# Costs
# ============================================================================

def part_costs(runs, base):
    """Runs, time points, iterations and CPU minutes of each part, the first folder below base.

    runs maps each run's folder to (CPU seconds, ngspice's counts). A run
    outside base fails, since its part cannot be told.
    """
    base = Path(base).resolve()
    costs = {}
    for folder, (seconds, usage) in runs.items():
        try:
            part = Path(folder).resolve().relative_to(base).parts[0]
        except (ValueError, IndexError):
            raise SimulationError(f"run {folder} lies outside {base}") from None
        cost = costs.setdefault(part, {"runs": 0, "time_points": 0.0, "iterations": 0.0,
                                       "operating_point_iterations": 0.0, "cpu_minutes": 0.0})
        cost["runs"] += 1
        cost["cpu_minutes"] += seconds / 60
        for key in ("time_points", "iterations", "operating_point_iterations"):
            cost[key] += usage[key]
    return costs


def usage_of_runs(base):
    """(CPU seconds, counts) of every ngspice run of this process below base, read from its log."""
    with ngspice.RUN_CPU_LOCK:
        runs = dict(ngspice.RUN_CPU)
    found = {}
    for folder, seconds in runs.items():
        log = Path(folder) / f"{Path(folder).name}.log"
        if not log.is_file():
            raise SimulationError(f"no log {log}")
        found[folder] = (seconds, ngspice.read_usage(log.read_text(), Path(folder).name))
    return found


# ============================================================================
# Main
# ============================================================================

def main():
    corner = Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/block_profile")).resolve()
    jobs = int(os.environ.get("MAULINK_JOBS", "2"))
    ngspice.REPORT_USAGE = True

    # The parts run one after the other, so that no more than jobs runs go at once.
    levels = link_runs.levels(corner, folder / "levels")
    vref = levels.vref
    steps = link_runs.responses(corner, folder / "link", vref)
    trim = slicer_runs.trim_lsb(corner, folder / "trim", vref, jobs=jobs)
    cases = [(EVEN_OFFSET, MIDDLE_CODE, ()), (ODD_OFFSET, MIDDLE_CODE, ()), (0.0, MIDDLE_CODE, ())]
    even, odd, scan = slicer_runs.offsets_mv(corner, folder / "offsets", cases, vref, jobs=jobs)
    sampling = slicer_runs.sampling_instants(corner, folder / "sampling", vref, jobs=jobs)
    scan_sampling = slicer_runs.sampling_instants(corner, folder / "sampling_scan", vref, name="sampling_scan",
                                                  jobs=jobs, scan_dac=True)

    # Figures the model reads
    say("vref_mv", vref * 1e3)
    say("swing_mv", (levels.high - levels.low) * 1e3)
    say("step_low_mv", steps.low * 1e3)
    say("step_high_mv", steps.high * 1e3)
    say("trim_lsb_mv", trim)
    for name, value in (("even", even), ("odd", odd), ("scan", scan)):
        say(f"offset_{name}_mv", value)
    for name, found in (("sampling", sampling), ("scan_sampling", scan_sampling)):
        say(f"{name}_ps", found["sampling_ps"], 9)
        say(f"{name}_rising_ps", found["rising_ps"], 9)
        say(f"{name}_falling_ps", found["falling_ps"], 9)

    # Cost of each part
    costs = part_costs(usage_of_runs(folder), folder)
    missing = [part for part in PARTS if part not in costs]
    if missing:
        raise SimulationError("no runs of " + ", ".join(missing))
    for part in PARTS:
        for key, value in costs[part].items():
            say(f"{part}_{key}", value)
    say("cpu_minutes", sum(cost["cpu_minutes"] for cost in costs.values()), 4)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError, ValueError) as error:
        print(f"block profile failed: {error}", file=sys.stderr)
        sys.exit(1)
