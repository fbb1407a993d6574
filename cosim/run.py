# ----------------------------------------------------------------------------
# cosim/run.py   the logic's training of a model case under Icarus
# ----------------------------------------------------------------------------

import json
import sys
import xml.etree.ElementTree as element_tree
from pathlib import Path

from cosim import tables
from model import training as model_training

ROOT      = Path(__file__).resolve().parents[1]
TOP       = "logic_bench"       # one end against its own transmitter
CROSSWISE = "crosswise_bench"   # two ends wired crosswise
NOISE     = 2e-3                # V rms at every slicer, as the model's bathtub assumes
SEED      = 1                   # cocotb's own random seed
BENCH     = tuple(ROOT / "cosim" / name
                  for name in ("lane_model.sv", "logic_bench.sv", "logic_end.sv", "crosswise_bench.sv"))


class RunError(RuntimeError):
    """The simulation did not run, or ran without a result."""


# ============================================================================
# Build and run
# ============================================================================

def sources():
    design = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "link_logic.sv" for path in design):
        raise RunError("rtl/link_logic.sv is missing")
    return design + list(BENCH)


def python_path():
    # The simulator's Python path is this process's, so the repository goes in as an absolute folder.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))


def build(folder, always=True, top=TOP):
    """A runner of a bench top, link_logic with the lane emulation, compiled into folder unless already there."""
    from cocotb_tools.runner import get_runner
    python_path()
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=top, build_dir=Path(folder), always=always,
                 timescale=("1ps", "1ps"))
    return runner


def simulate(runner, folder, modules, results="results.xml", log=None, top=TOP, cases=None):
    """One Icarus process over the cocotb test modules, or the named cases of them, the lanes' files in folder."""
    folder = Path(folder)
    python_path()
    return Path(runner.test(test_module=",".join(modules), hdl_toplevel=top, test_dir=folder, seed=SEED,
                            testcase=list(cases) if cases else None,
                            extra_env={"COSIM_FOLDER": str(folder)}, plusargs=[f"+cosim={folder}"],
                            results_xml=str(folder / results), log_file=log))


def outcomes(path):
    """Each test case's outcome in a cocotb results file, passed or failed."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no results file {path}")
    try:
        root = element_tree.parse(path).getroot()
    except element_tree.ParseError as error:
        raise RunError(f"results file {path} does not parse: {error}") from error
    found = {}
    for case in root.iter("testcase"):
        name = f"{case.get('classname')}.{case.get('name')}"
        failed = case.find("failure") is not None or case.find("error") is not None
        found[name] = "failed" if failed or case.find("skipped") is not None else "passed"
    return found


# ============================================================================
# Training of a case
# ============================================================================

def centring_errors(case, skews, data_codes):
    """Worse of the even and odd samples' distance to the nearest eye centre at vref, ps a bit."""
    link = tables.link_of(case)
    victim, neighbours = tables.patterns(link)
    samplers = [tables.sampler_of(case, skew) for skew in skews]
    errors = model_training.centring_errors(link, samplers, list(data_codes), victim, neighbours)
    return [float(error) * 1e12 for error in errors.max(axis=1)]


def train(case, skews, seed, folder, noise=NOISE):
    """The logic's training of a model case, 16 skews in seconds, in one Icarus process.

    Returns the sequencer's final state and, for every bit, the trim codes,
    flags, data and scan codes read from the registers, with the model's
    centring error of the trained data code in ps.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tables.check_case(case)
    skews = [float(skew) for skew in skews]
    if len(skews) != tables.BITS:
        raise RunError(f"need {tables.BITS} skews, got {len(skews)}")
    (folder / "case.json").write_text(json.dumps(case))
    (folder / "training.json").unlink(missing_ok=True)
    (folder / "run.json").write_text(json.dumps({"skews": skews, "seed": int(seed), "noise": float(noise)}))

    results = simulate(build(folder), folder, ["cosim.training_case"], log=folder / "training.log")
    outcome = outcomes(results)
    found = folder / "training.json"
    if not found.is_file():
        raise RunError(f"the training run wrote no results, outcome {outcome}")
    trained = json.loads(found.read_text())
    codes = [bit["data_code"] for bit in trained["bits"]]
    for bit, error in zip(trained["bits"], centring_errors(case, skews, codes)):
        bit["centring_error_ps"] = float(error)
    trained["passed"] = all(value == "passed" for value in outcome.values()) and bool(outcome)
    return trained

