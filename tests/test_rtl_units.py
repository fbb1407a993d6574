# ----------------------------------------------------------------------------
# test_rtl_units.py   unit tests of the datapath modules under Icarus
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT  = Path(__file__).resolve().parents[1]
UNITS = ROOT / "tests" / "logic" / "units"
BUILD = ROOT / "build" / "rtl_units"

# The simulator's Python path is this process's, so the repository and the
# test modules go in as absolute folders, not as the working folder.
for folder in (ROOT, UNITS):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

# Module, parameters and build subfolder
CASES = [
    ("picode",         {},             ""),
    ("prbs_generator", {},             ""),
    ("prbs_checker",   {"WIDTH": 8},   "width8"),
    ("prbs_checker",   {"WIDTH": 16},  "width16"),
    ("rxfifo",         {},             ""),
    ("rxfifo",         {"WIDTH": 4},   "width4"),
    ("txfifo",         {},             ""),
    ("align",          {"BITS": 2},    ""),
    ("scan",           {"BITS": 2},    ""),
]


def cocotb_tests(module):
    """Names of the cocotb tests in a unit test module, read from its source."""
    text = (UNITS / f"test_{module}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", text, re.MULTILINE)


@pytest.mark.parametrize("module, parameters, variant", CASES,
                         ids=[f"{m}-{v}" if v else m for m, _, v in CASES])
def test_unit(module, parameters, variant):
    folder = BUILD / module / variant if variant else BUILD / module
    expected = cocotb_tests(module)
    assert expected, f"no cocotb test found in test_{module}.py"

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{module}.sv"], hdl_toplevel=module,
                 parameters=parameters, build_dir=folder, always=True,
                 timescale=("1ps", "1ps"))
    results = runner.test(test_module=f"test_{module}", hdl_toplevel=module,
                          build_dir=folder, test_dir=folder,
                          results_xml=str(folder / "results.xml"))
    tests, failures = get_results(Path(results))
    assert (tests, failures) == (len(expected), 0)
