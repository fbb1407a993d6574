# ----------------------------------------------------------------------------
# step_cycles.py   training steps' clk cycles on the benches' eyes
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import lane as lane_bench               # noqa: E402
import logic_cases                      # noqa: E402
from cosim import harness, run, tables  # noqa: E402

CASES     = {"tt": ROOT / "tests" / "cases" / "model_tt.json", "ff": ROOT / "tests" / "cases" / "model_ff.json"}
PROCESSES = 2


# ============================================================================
# Trainings
# ============================================================================

def trainings():
    """The logic bench's training case, and the model and lane benches' trainings at tt and ff."""
    found = {}
    case = logic_cases.tt_case()
    skews = logic_cases.deskew_skews(case)
    lane = logic_cases.training_lane(tables.build(case, skews))
    found["logic tt"] = (case, skews, logic_cases.SEED, run.NOISE,
                         {"phases": lane.phases.tolist(), "data_starts": lane.data_starts.tolist(),
                          "loop_delays": lane.loop_delays.tolist()})
    for corner, path in CASES.items():
        corner_case = json.loads(path.read_text())
        found[f"model {corner}"] = (corner_case, lane_bench.logic_skews(), lane_bench.LOGIC_SEED, run.NOISE, None)
        found[f"lane {corner}"] = (corner_case, np.zeros(tables.BITS), lane_bench.LOGIC_SEED, run.NOISE, None)
    return found


def train(name, case, skews, seed, noise, lane, registers, folder):
    folder = folder / name.replace(" ", "_")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "case.json").write_text(json.dumps(case))
    (folder / "run.json").write_text(json.dumps({"skews": [float(skew) for skew in skews], "seed": int(seed),
                                                 "noise": float(noise), "lane": lane, "registers": registers}))
    runner = run.build(folder.parent / "sim", always=False)
    outcome = run.outcomes(run.simulate(runner, folder, ["cosim.step_cycles"], log=folder / "steps.log"))
    found = folder / "steps.json"
    if not found.is_file() or not all(value == "passed" for value in outcome.values()):
        raise run.RunError(f"{name}: the training did not reach mission mode, outcome {outcome}")
    return json.loads(found.read_text())


def lengths(steps):
    """Start to mission and each step's cycles, from the recorded states and events.

    The calibration step runs from the rise of the receive divider reset in
    DIVIDER_RESET, the alignment step from 64 cycles before the data FIFO
    recentre. A tree whose sequencer holds the divider reset from its start
    gives no calibration figure.
    """
    states, events = steps["states"], steps["events"]

    def first(name, after=0):
        return next((cycle for cycle, event in events if event == name and cycle >= after), None)

    def state_at(name):
        return next((cycle for cycle, state in states if state == name), None)

    started = next(cycle for cycle, state in states if state != "IDLE")
    reset_rise = first("rx_divider_reset", state_at("DIVIDER_RESET"))
    deskew = first("deskew_start")
    recentre = first("data_recentre", deskew)
    found = {"training": state_at("MISSION") - started + 1,
             "calibration": None, "deskew": first("load_codes", deskew) - deskew + 1,
             "alignment": first("load_align", recentre) - recentre + 1 + 64}
    if reset_rise is not None:
        found["calibration"] = first("load_trims", reset_rise) - reset_rise + 1
    return found


# ============================================================================
# Run
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--windows", choices=("reset", "benches"), default="reset",
                        help="the registers' reset windows, or the benches' shortest")
    parser.add_argument("--folder", default=str(ROOT / "build" / "step_cycles"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    registers = {} if arguments.windows == "reset" else {str(k): v for k, v in getattr(harness, "WINDOWS", {}).items()}
    run.build(folder / "sim")

    found = {}
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        futures = {name: pool.submit(train, name, *entry, registers, folder) for name, entry in trainings().items()}
        for name, future in futures.items():
            found[name] = lengths(future.result())
    for name, figures in found.items():
        print(f"{name:9s} " + " ".join(f"{key} {value}" for key, value in figures.items()))
    (folder / "lengths.json").write_text(json.dumps(found, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
