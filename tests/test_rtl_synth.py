# ----------------------------------------------------------------------------
# test_rtl_synth.py   Yosys synthesis of the logic, clean of latches
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl_synth"
TOP   = "link_logic"

# Warnings that mean a net has no driver or more than one
NET_WARNINGS = re.compile(r"undriven|multiple.*driver|driver.*conflict|conflicting driver|"
                          r"multiply[- ]driven|no driver", re.IGNORECASE)
LATCH_CELLS  = re.compile(r"\$_?(a?dlatch|DLATCH)", re.IGNORECASE)


def synthesise(sources, top, folder):
    """Yosys log and exit code of read_slang, check, synth, check again and stat.

    The netlist before synthesis is written beside the log, since a variable
    that nothing assigns is read by slang as x, which synthesis then folds away.
    """
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    files = " ".join(str(source) for source in sources)
    script = (f"read_slang {files} --top {top}; "
              f"hierarchy -top {top}; proc; check; "
              f"write_rtlil {top}.il; "
              f"synth -top {top}; "
              f"check; "
              f"stat")
    # ABC writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-p", script], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    netlist = folder / f"{top}.il"
    return log, result.returncode, netlist.read_text() if netlist.exists() else None


def unassigned(netlist):
    """Named wires driven by an x constant, which slang gives a variable never assigned."""
    found = []
    for body in re.findall(r"cell \$buf \S+\n(.*?)\n\s*end\n", netlist, re.DOTALL):
        source = re.search(r"connect \\A (.+)", body)
        target = re.search(r"connect \\Y (\S+)", body)
        if source and target and target.group(1).startswith("\\") and re.search(r"\d+'[01]*x", source.group(1)):
            found.append(target.group(1))
    for target, source in re.findall(r"^  connect (\\\S+) (.+)$", netlist, re.MULTILINE):
        if re.search(r"\d+'[01]*x", source):
            found.append(target)
    return found


def faults(log, code, netlist):
    """Every reason the run fails: an error, a latch, a net warning, no cells."""
    found = []
    if code != 0:
        found.append(f"yosys exit code {code}")
    if netlist is None:
        found.append("no netlist before synthesis")
    else:
        found += [f"undriven: {wire}" for wire in unassigned(netlist)]
    for line in log.splitlines():
        if re.search(r"\bERROR\b|error:", line):
            found.append(line.strip())
        elif "Warning" in line and NET_WARNINGS.search(line):
            found.append(line.strip())
        elif re.search(r"latch inferred", line, re.IGNORECASE):
            found.append(line.strip())
    slang = re.search(r"Build succeeded: (\d+) errors, (\d+) warnings", log)
    if slang is None:
        found.append("read_slang did not report a build")
    elif slang.group(1) != "0":
        found.append(f"read_slang reported {slang.group(1)} errors")
    report = log.rsplit("Printing statistics", 1)[-1] if "Printing statistics" in log else ""
    if not report:
        found.append("no statistics were printed")
    for line in report.splitlines():
        if LATCH_CELLS.search(line):
            found.append(f"latch cell: {line.strip()}")
    problems = re.findall(r"Found and reported (\d+) problems", log)
    if len(problems) < 2:
        found.append("check did not run")
    elif any(count != "0" for count in problems):
        found.append(f"check found {', '.join(problems)} problems")
    return found


def cell_count(log):
    counts = re.findall(r"^\s+(\d+)\s+cells\s*$", log, re.MULTILINE)
    return int(counts[-1]) if counts else None


# ============================================================================
# Logic
# ============================================================================

def test_link_logic_synthesises_clean():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no SystemVerilog in rtl"
    log, code, netlist = synthesise(sources, TOP, BUILD)
    assert faults(log, code, netlist) == []
    cells = cell_count(log)
    assert cells is not None and cells > 0
    (BUILD / f"{TOP}.cells").write_text(f"{cells}\n")


# ============================================================================
# The checks themselves
# ============================================================================

LATCH = """
module latched (input logic enable, input logic value, output logic held);
    always_latch if (enable) held = value;
endmodule
"""

DOUBLE = """
module doubled (input logic a, input logic b, output logic y);
    assign y = a;
    assign y = b;
endmodule
"""

UNDRIVEN = """
module floating (input logic a, output logic y);
    logic spare;
    assign y = a & spare;
endmodule
"""

CLEAN = """
module flop (input logic clk, input logic reset_n, input logic d, output logic q);
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) q <= 1'b0; else q <= d;
endmodule
"""


@pytest.mark.parametrize("text, top", [(LATCH, "latched"), (DOUBLE, "doubled"), (UNDRIVEN, "floating")],
                         ids=["latch", "multiply-driven", "undriven"])
def test_faulty_designs_fail(tmp_path, text, top):
    source = tmp_path / f"{top}.sv"
    source.write_text(text)
    log, code, netlist = synthesise([source], top, tmp_path)
    assert faults(log, code, netlist)


def test_clean_flop_passes(tmp_path):
    source = tmp_path / "flop.sv"
    source.write_text(CLEAN)
    log, code, netlist = synthesise([source], "flop", tmp_path)
    assert faults(log, code, netlist) == []
    assert cell_count(log) == 1


def test_missing_source_fails(tmp_path):
    log, code, netlist = synthesise([tmp_path / "absent.sv"], "absent", tmp_path)
    assert faults(log, code, netlist)
