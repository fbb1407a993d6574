# ----------------------------------------------------------------------------
# test_rtl_units.py   unit tests of the logic's modules under Icarus
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT  = Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl"
UNITS = ROOT / "tests" / "logic" / "units"
BUILD = ROOT / "build" / "rtl_units"

# The simulator's Python path is this process's, so the repository and the
# test modules go in as absolute folders, not as the working folder.
for folder in (ROOT, UNITS):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

# Top, cocotb module, sources, parameters and build subfolder
CASES = [
    ("picode",         "test_picode",         [RTL / "picode.sv"],         {},             ""),
    ("prbs_generator", "test_prbs_generator", [RTL / "prbs_generator.sv"], {},             ""),
    ("prbs_checker",   "test_prbs_checker",   [RTL / "prbs_checker.sv"],   {"WIDTH": 8},   "width8"),
    ("prbs_checker",   "test_prbs_checker",   [RTL / "prbs_checker.sv"],   {"WIDTH": 16},  "width16"),
    ("rxfifo",         "test_rxfifo",         [RTL / "rxfifo.sv"],         {},             ""),
    ("rxfifo",         "test_rxfifo",         [RTL / "rxfifo.sv"],         {"WIDTH": 4},   "width4"),
    ("txfifo",         "test_txfifo",         [RTL / "txfifo.sv"],         {},             ""),
    ("align",          "test_align",          [RTL / "align.sv"],          {"BITS": 2},    ""),
    ("scan",           "test_scan",           [RTL / "scan.sv"],           {"BITS": 2},    ""),
    ("ofscal",         "test_ofscal",         [RTL / "ofscal.sv"],         {},             ""),
    ("deskew",         "test_deskew",         [RTL / "deskew.sv", RTL / "deskew_bit.sv", RTL / "deskew_centre.sv"],
                                                                           {"BITS": 4},    ""),
    ("txsched",        "test_txsched",        [RTL / "txsched.sv"],        {},             ""),
    ("schedule_pair",  "test_schedule",       [RTL / "seq.sv", RTL / "txsched.sv", UNITS / "schedule_pair.sv"],
                                                                           {},             ""),
]


def cocotb_tests(module):
    """Names of the cocotb tests in a unit test module, read from its source."""
    text = (UNITS / f"{module}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", text, re.MULTILINE)


@pytest.mark.parametrize("top, module, sources, parameters, variant", CASES,
                         ids=[f"{top}-{variant}" if variant else top for top, _, _, _, variant in CASES])
def test_unit(top, module, sources, parameters, variant):
    folder = BUILD / top / variant if variant else BUILD / top
    expected = cocotb_tests(module)
    assert expected, f"no cocotb test found in {module}.py"

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=top, parameters=parameters, build_args=["-g2012"],
                 build_dir=folder, always=True, timescale=("1ps", "1ps"))
    results = runner.test(test_module=module, hdl_toplevel=top, build_dir=folder, test_dir=folder,
                          results_xml=str(folder / "results.xml"))
    tests, failures = get_results(Path(results))
    assert (tests, failures) == (len(expected), 0)
