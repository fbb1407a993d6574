# ----------------------------------------------------------------------------
# test_rtl_training.py   unit tests of the training engines under Icarus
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

# Module, the sources it needs and its parameters
CASES = [
    ("ofscal", ["ofscal.sv"],                                      {}),
    ("deskew", ["deskew.sv", "deskew_bit.sv", "deskew_centre.sv"], {"BITS": 4}),
]


def cocotb_tests(module):
    """Names of the cocotb tests in a unit test module, read from its source."""
    text = (UNITS / f"test_{module}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", text, re.MULTILINE)


@pytest.mark.parametrize("module, sources, parameters", CASES, ids=[module for module, _, _ in CASES])
def test_unit(module, sources, parameters):
    folder = BUILD / module
    expected = cocotb_tests(module)
    assert expected, f"no cocotb test found in test_{module}.py"

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / source for source in sources], hdl_toplevel=module,
                 parameters=parameters, build_args=["-g2012"], build_dir=folder, always=True,
                 timescale=("1ps", "1ps"))
    results = runner.test(test_module=f"test_{module}", hdl_toplevel=module,
                          build_dir=folder, test_dir=folder,
                          results_xml=str(folder / "results.xml"))
    tests, failures = get_results(Path(results))
    assert (tests, failures) == (len(expected), 0)
