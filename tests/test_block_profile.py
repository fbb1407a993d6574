# ----------------------------------------------------------------------------
# test_block_profile.py   ngspice usage counts and the block-run profile
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import block_profile  # noqa: E402
from spice import Corner, Deck, SimulationError, ngspice  # noqa: E402

USAGE = """Total iterations = 4730
Transient iterations = 4102
Transient timepoints = 1302
Accepted timepoints = 1302
Rejected timepoints = 3
Total analysis time (seconds) = 1.39871
Transient analysis time = 0.812539
Transient iterations for the last time point = 0
"""


# ============================================================================
# Usage counts
# ============================================================================

def test_usage_known_answer():
    found = ngspice.read_usage("Circuit: x\n" + USAGE)
    assert found["time_points"] == 1302 and found["rejected_points"] == 3
    assert found["iterations"] == 4730 and found["transient_iterations"] == 4102
    assert found["operating_point_iterations"] == 628
    assert found["analysis_s"] == pytest.approx(1.39871) and found["transient_s"] == pytest.approx(0.812539)


@pytest.mark.parametrize("line", ["Accepted timepoints = 1302", "Total iterations = 4730",
                                  "Transient iterations = 4102"])
def test_usage_missing_or_garbled_fails(line):
    with pytest.raises(SimulationError):
        ngspice.read_usage(USAGE.replace(line + "\n", ""))
    with pytest.raises(SimulationError):
        ngspice.read_usage(USAGE.replace(line, line.split(" = ")[0] + " = lots"))


def test_rusage_only_when_asked(tmp_path, monkeypatch):
    header, netlist = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("* h\n")
    netlist.write_text("* c\n")
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, rscale=1, cscale=1, wire=1, header=header,
                    netlist=netlist)
    deck = Deck("d", "R1 a 0 1k\n.op")
    assert "rusage all" not in deck.text(corner).splitlines()
    monkeypatch.setattr(ngspice, "REPORT_USAGE", True)
    lines = deck.text(corner).splitlines()
    assert lines[lines.index("run") + 1] == "rusage all"


# ============================================================================
# Cost of each part
# ============================================================================

def usage(points, iterations, operating_point):
    return {"time_points": points, "iterations": iterations, "operating_point_iterations": operating_point}


def test_part_costs_sum_each_part(tmp_path):
    runs = {tmp_path / "trim" / "trim_0_span0": (60.0, usage(1716, 6000, 20)),
            tmp_path / "trim" / "trim_63_span0": (30.0, usage(1716, 5000, 10)),
            tmp_path / "link" / "link_steps": (600.0, usage(16303, 38498, 22))}
    costs = block_profile.part_costs(runs, tmp_path)
    assert costs["trim"] == {"runs": 2, "time_points": 3432, "iterations": 11000,
                             "operating_point_iterations": 30, "cpu_minutes": pytest.approx(1.5)}
    assert costs["link"]["cpu_minutes"] == pytest.approx(10.0) and costs["link"]["runs"] == 1
    # The same runs in the other order give the same sums
    assert block_profile.part_costs(dict(reversed(list(runs.items()))), tmp_path) == costs


def test_part_costs_refuse_a_run_outside_the_folder(tmp_path):
    with pytest.raises(SimulationError):
        block_profile.part_costs({tmp_path.parent / "elsewhere": (1.0, usage(1, 1, 0))}, tmp_path)


def test_usage_of_runs_fails_without_a_log(tmp_path, monkeypatch):
    folder = tmp_path / "trim" / "trim_0_span0"
    folder.mkdir(parents=True)
    monkeypatch.setattr(ngspice, "RUN_CPU", {folder: 1.0})
    with pytest.raises(SimulationError):
        block_profile.usage_of_runs(tmp_path)
    (folder / "trim_0_span0.log").write_text(USAGE)
    assert block_profile.usage_of_runs(tmp_path)[folder][1]["time_points"] == 1302
