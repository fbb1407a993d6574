# ----------------------------------------------------------------------------
# test_rtl_schedule.py   unit tests of the transmit schedule under Icarus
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

# Top, cocotb module and sources
CASES = [
    ("txsched",       "test_txsched",  [ROOT / "rtl" / "txsched.sv"]),
    ("schedule_pair", "test_schedule", [ROOT / "rtl" / "seq.sv", ROOT / "rtl" / "txsched.sv",
                                        UNITS / "schedule_pair.sv"]),
]


def cocotb_tests(module):
    """Names of the cocotb tests in a unit test module, read from its source."""
    text = (UNITS / f"{module}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", text, re.MULTILINE)


@pytest.mark.parametrize("top, module, sources", CASES, ids=[top for top, _, _ in CASES])
def test_unit(top, module, sources):
    folder = BUILD / top
    expected = cocotb_tests(module)
    assert expected, f"no cocotb test found in {module}.py"

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=top, build_args=["-g2012"], build_dir=folder, always=True,
                 timescale=("1ps", "1ps"))
    results = runner.test(test_module=module, hdl_toplevel=top, build_dir=folder, test_dir=folder,
                          results_xml=str(folder / "results.xml"))
    tests, failures = get_results(Path(results))
    assert (tests, failures) == (len(expected), 0)
