# ----------------------------------------------------------------------------
# logic.py   logic bench: cocotb cases around the model under Icarus
# ----------------------------------------------------------------------------

import concurrent.futures
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# The simulator's Python path is this process's, so the cases' folder goes in too.
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import cells                           # noqa: E402
from cosim import harness, run         # noqa: E402
from spice import cpu_minutes          # noqa: E402

EXPECTED = (
    "test_training.sequence_order",
    "test_training.deskew_centring",
    "test_training.word_alignment",
    "test_training.prbs7_errors",
    "test_training.prbs31_errors",
    "test_training.prbs7_off_centre",
    "test_training.margin_scan_across_wrap",
    "test_training.margin_scan_frame",
    "test_timeouts.clock_detect_timeout",
    "test_timeouts.offset_timeout",
    "test_timeouts.deskew_timeout",
    "test_timeouts.align_timeout",
    "test_offsets.offset_calibration",
    "test_offsets.offset_beyond_range",
    "test_registers.registers",
    "test_transmit.transmit_phases",
    "test_reset.reset_release",
    "test_crosswise.started_a_first",
    "test_crosswise.restart_in_mission",
    "test_crosswise.skew_beyond_guard",
    "test_crosswise.started_b_first",
    "test_crosswise.retry_after_timeout",
)

# One Icarus process a group, side by side. The training cases share one
# trained slice, and the reset case needs a simulation fresh from time 0.
# The crosswise cases run on two ends in their own bench, in two processes
# that each train the link first.
# The longest come first, so that they start first when processes are few.
GROUPS = {
    "crosswise_a": (("test_crosswise",), run.CROSSWISE, ("started_a_first", "restart_in_mission",
                                                         "skew_beyond_guard")),
    "crosswise_b": (("test_crosswise",), run.CROSSWISE, ("started_b_first", "retry_after_timeout")),
    "training":    (("test_training",), run.TOP, None),
    "timeouts":    (("test_timeouts",), run.TOP, None),
    "reset":       (("test_reset", "test_registers"), run.TOP, None),
    "others":      (("test_offsets", "test_transmit"), run.TOP, None),
}
TOPS      = (run.TOP, run.CROSSWISE)

# MAULINK_JOBS caps the processes side by side, the synthesis of the cell
# count among them.
PROCESSES = min(len(GROUPS), int(os.environ.get("MAULINK_JOBS", 0)) or os.cpu_count() or 1)


def run_group(runner, folder, name):
    group = folder / name
    shutil.rmtree(group, ignore_errors=True)
    group.mkdir(parents=True)
    modules, top, cases = GROUPS[name]
    try:
        return run.outcomes(run.simulate(runner, group, modules, log=group / "cocotb.log", top=top, cases=cases))
    except (run.RunError, OSError, SystemExit) as error:
        print(f"logic bench: group {name} gave no results: {error}", file=sys.stderr)
        return {}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Each top compiled once, then one runner a group that finds its compiled design
    try:
        for top in TOPS:
            run.build(folder / top, top=top)
        runners = {name: run.build(folder / top, always=False, top=top) for name, (_, top, _) in GROUPS.items()}
    except (run.RunError, OSError, SystemExit) as error:
        print(f"logic bench: the design does not build: {error}", file=sys.stderr)
        return 1

    # The cell count takes the first process that a group leaves
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        futures = {name: pool.submit(run_group, runners[name], folder, name) for name in GROUPS}
        counted = pool.submit(cells.synthesise, folder / "cells")
        for name, future in futures.items():
            outcomes.update(future.result())
        try:
            size = counted.result()
        except (cells.CellsError, OSError) as error:
            print(f"logic bench: the cell count failed: {error}", file=sys.stderr)
            size = None
    if not outcomes:
        print("logic bench: no simulation ran", file=sys.stderr)
        return 1

    passed = [case for case in EXPECTED if outcomes.get(case) == "passed"]
    for case in EXPECTED:
        print(f"logic bench: {case} {outcomes.get(case, 'did not run')}", file=sys.stderr)

    # A reset case that did not run leaves every output bit counted unknown
    figure = folder / "reset" / harness.RESET_FIGURE
    unknowns = json.loads(figure.read_text())["unknown_output_bits"] if figure.is_file() else harness.OUTPUT_BITS

    print(f"failures = {len(EXPECTED) - len(passed)}")
    print(f"passed = {len(passed)}")
    print(f"reset_unknowns = {unknowns}")
    if size is not None:
        print(f"cells = {size['cells']}")
        print(f"flops = {size['flops']}")
        print(f"area_um2 = {size['area_um2']:.0f}")
    print(f"cpu_minutes = {cpu_minutes():.3g}")
    if size is None or size["latches"]:
        print("logic bench: no cell count, or latches among the cells", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
