# ----------------------------------------------------------------------------
# test_clock_path.py   clock path stages and drift on known waves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from blockruns import pi as block
from measure.clock_path import (ALLOWANCE, crossings, drift_rows, drift_table, main, mid_level, path_total,
                                input_crossing, phase_check, printed, retrain_step, stages_back)
from measure.pi import PERIOD
from spice import Corner, SimulationError
from spice.ngspice import Result

TIME = np.arange(0.0, 2000.0, 0.7)      # ps, a step that meets no crossing exactly


def wave(time, crossing, edge, low=0.05, high=0.25):
    """A sine between low and high, crossing mid-swing in the edge's direction at crossing + n periods."""
    sign = 1.0 if edge == "rise" else -1.0
    return (low + high) / 2 + sign * (high - low) / 2 * np.sin(2 * np.pi * (time - crossing) / PERIOD)


# ============================================================================
# Crossings
# ============================================================================

def test_mid_level():
    assert mid_level(wave(TIME, 10.0, "rise")) == pytest.approx(0.15, abs=1e-4)


def test_rising_and_falling_crossings():
    values = wave(TIME, 40.0, "rise")
    rises = crossings(TIME, values, 0.15, "rise")
    falls = crossings(TIME, values, 0.15, "fall")
    assert rises[:3] == pytest.approx([40.0, 290.0, 540.0], abs=0.01)
    assert falls[:3] == pytest.approx([165.0, 415.0, 665.0], abs=0.01)


@pytest.mark.parametrize("edge", ["up", "", None])
def test_unknown_edge_fails(edge):
    with pytest.raises(ValueError):
        crossings(TIME, wave(TIME, 0.0, "rise"), 0.15, edge)


def test_garbled_wave_fails():
    values = wave(TIME, 0.0, "rise")
    values[100] = np.nan
    with pytest.raises(ValueError):
        crossings(TIME, values, 0.15, "rise")
    with pytest.raises(ValueError):
        crossings(TIME, values[:-1], 0.15, "rise")
    with pytest.raises(ValueError):
        crossings(TIME[::-1], wave(TIME, 0.0, "rise"), 0.15, "rise")


def test_input_crossing():
    assert input_crossing(300.0, [40.0, 290.0, 540.0]) == 290.0
    assert input_crossing(289.0, [40.0, 290.0, 540.0]) == 40.0
    assert input_crossing(283.0, [40.0, 290.0, 540.0], lead=10.0) == 290.0
    assert input_crossing(279.0, [40.0, 290.0, 540.0], lead=10.0) == 40.0


def test_missing_or_doubled_crossing_fails():
    with pytest.raises(ValueError, match="no crossing"):
        input_crossing(300.0, [40.0, 540.0])
    with pytest.raises(ValueError, match="no crossing"):
        input_crossing(300.0, [])
    with pytest.raises(ValueError, match="2 crossings"):
        input_crossing(300.0, [40.0, 200.0, 290.0])
    with pytest.raises(ValueError):
        input_crossing(300.0, [np.nan, 290.0])
    with pytest.raises(ValueError):
        input_crossing(300.0, [290.0], lead=PERIOD / 2)


# ============================================================================
# Path stage by stage
# ============================================================================

def chain_of(pad, delays, stop=2000.0):
    """Crossing times of each node after the pad and the last node's crossings."""
    nodes, current = [], np.arange(pad, stop, PERIOD)
    for delay in delays:
        nodes.append(current)
        current = current + delay
    return nodes, current


@pytest.mark.parametrize("delays", [(100.0, 90.0, 120.0), (120.0, 90.0, 100.0)])
def test_path_over_a_period(delays):
    nodes, ends = chain_of(10.0, delays)
    chain = [(f"node{k}", nodes[k], 0.0) for k in range(len(nodes) - 1, -1, -1)]
    parts = stages_back(ends[4], chain, longest=PERIOD / 2)
    assert [value for _, value in parts] == pytest.approx(list(delays))
    assert [name for name, _ in parts] == ["node0", "node1", "node2"]
    assert path_total(parts) == pytest.approx(310.0)


def test_path_over_two_periods():
    nodes, ends = chain_of(10.0, (120.0,) * 5)
    chain = [(f"node{k}", nodes[k], 0.0) for k in range(4, -1, -1)]
    assert path_total(stages_back(ends[5], chain, longest=PERIOD / 2)) == pytest.approx(600.0)


def test_missing_crossing_in_the_path_fails():
    nodes, ends = chain_of(10.0, (100.0, 90.0, 120.0))
    nodes[1] = nodes[1][nodes[1] < 700.0]
    chain = [("node2", nodes[2], 0.0), ("node1", nodes[1], 0.0), ("node0", nodes[0], 0.0)]
    with pytest.raises(ValueError, match="node1"):
        stages_back(ends[4], chain)


@pytest.mark.parametrize("delays", [(-7.0, 60.0, 20.0), (60.0, -7.0, 20.0)])
def test_leading_stage_within_its_window(delays):
    # A coupled stage's output crosses 7 ps before its input, as clkrx's does at tt
    nodes, ends = chain_of(10.0, delays)
    chain = [("node2", nodes[2], 0.0), ("node1", nodes[1], PERIOD / 4), ("node0", nodes[0], PERIOD / 4)]
    parts = stages_back(ends[4], chain, longest=3 * PERIOD / 4)
    assert [value for _, value in parts] == pytest.approx(list(delays))
    assert path_total(parts) == pytest.approx(73.0)


def test_leading_cmos_stage_fails():
    nodes, ends = chain_of(10.0, (60.0, -7.0))
    chain = [("node1", nodes[1], 0.0), ("node0", nodes[0], 0.0)]
    assert stages_back(ends[4], chain)[1][1] == pytest.approx(PERIOD - 7.0)
    with pytest.raises(ValueError, match="lead"):
        stages_back(ends[4], chain, longest=3 * PERIOD / 4)


def test_empty_path_fails():
    with pytest.raises(ValueError):
        stages_back(100.0, [])


@pytest.mark.parametrize("parts", [[("a", 10.0), ("b", np.nan)], [("a", -1.0)], [("a", -PERIOD / 2), ("b", 200.0)],
                                   [("a", PERIOD)], []])
def test_bad_stage_fails(parts):
    with pytest.raises(ValueError):
        path_total(parts)


def test_phase_check():
    assert phase_check(232.0, 192.5, 174.5) == pytest.approx(0.0)
    assert phase_check(232.0, 192.5 + PERIOD, 174.5) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        phase_check(232.0, 192.5 - PERIOD / 2, 174.5)
    with pytest.raises(ValueError):
        phase_check(232.0, 194.5, 174.5)


# ============================================================================
# Path in the clock lane runs
# ============================================================================

def lane_result(pad, clkrx, quad, tree, average=75.0, limiter=20.0):
    """The phase run's written nodes, the pad rising at pad + n periods after the source edge."""
    time = np.arange(0.0, block.SETTLE * 1e12 + 2 * PERIOD, 0.7)
    rise = pad + block.EDGE / 2 * 1e12
    vectors = {"v(f2)": wave(time, rise, "rise"),
               "v(xrx.ck)": wave(time, rise + clkrx, "fall", 0.25, 0.45),
               "v(xrx.xquad.ia)": wave(time, rise + clkrx + quad, "fall", 0.0, 0.7),
               "v(xrx.xquad.is)": wave(time, rise + clkrx + quad + average, "fall", 0.2, 0.4),
               "v(xrx.i1)": wave(time, rise + clkrx + quad + average + limiter, "rise", 0.0, 0.7),
               "v(i)": wave(time, rise + clkrx + quad + average + limiter + tree, "rise", 0.0, 0.7)}
    return Result(measures={}, scale=time * 1e-12, vectors=vectors, folder=None)


@pytest.mark.parametrize("clkrx,quad,average,limiter,tree", [(-5.0, 59.0, 75.0, 21.0, 21.0),
                                                             (10.0, 20.0, 85.0, 58.0, 80.0),
                                                             (60.0, -30.0, 40.0, -20.0, 150.0)])
def test_pad_path(clkrx, quad, average, limiter, tree):
    stages, pad = block.pad_path(lane_result(232.0, clkrx, quad, tree, average, limiter))
    assert [name for name, _ in stages] == ["clkrx", "quad", "average", "limiter", "tree"]
    assert [value for _, value in stages] == pytest.approx([clkrx, quad, average, limiter, tree], abs=0.01)
    assert pad == pytest.approx(232.0, abs=0.01)


def test_pad_path_with_a_leading_tree_fails():
    with pytest.raises(SimulationError, match="lead"):
        block.pad_path(lane_result(232.0, 20.0, 60.0, -7.0))


def test_pad_path_with_a_leading_average_fails():
    with pytest.raises(SimulationError, match="lead"):
        block.pad_path(lane_result(232.0, 20.0, 60.0, 21.0, average=-10.0))


def test_pad_path_without_a_clock_fails():
    result = lane_result(232.0, -7.0, 66.0, 21.0)
    result.vectors["v(xrx.i1)"] = np.full(result.scale.size, 0.35)
    with pytest.raises(SimulationError):
        block.pad_path(result)


def code_result(line, blend, output, i_rise=30.0):
    """The code 0 run's written nodes and its ck rise after the i rise at i_rise + n periods."""
    time = np.arange(0.0, (block.START + 2 * PERIOD * 1e-12) * 1e12, 0.7)
    vectors = {"v(i)": wave(time, i_rise, "rise", 0.0, 0.7),
               "v(xpd0.la)": wave(time, i_rise + line, "fall", 0.2, 0.6),
               "v(xpd0.mix)": wave(time, i_rise + line + blend, "rise", 0.25, 0.45)}
    start = block.START * 1e12 + PERIOD / 2
    rise = i_rise + line + blend + output
    rise += np.ceil((start - rise) / PERIOD) * PERIOD
    return Result(measures={"ckrise0_0": rise * 1e-12}, scale=time * 1e-12, vectors=vectors, folder=None)


@pytest.mark.parametrize("line,blend,output", [(60.0, 40.0, 30.0), (30.0, 100.0, 110.0), (100.0, 90.0, 120.0)])
def test_pi_path(line, blend, output):
    phases = block.Phases(time=None, waves=None, rises=None, supply=0.0,
                          path=(("clkrx", -7.0), ("quad", 66.0), ("tree", 21.0)), pad=232.0)
    path = block.pi_path(code_result(line, blend, output), phases)
    assert [name for name, _ in path] == ["clkrx", "quad", "tree", "pi"]
    assert path[3][1] == pytest.approx(line + blend + output, abs=0.01)


# ============================================================================
# Drift
# ============================================================================

RUNS = {("tt", 0.0): 190.0, ("tt", 110.0): 200.0, ("ss", 0.0): 260.0, ("ss", 110.0): 255.0}


def test_drift_rows():
    rows = {row["process"]: row for row in drift_rows(RUNS)}
    assert rows["tt"]["drift"] == pytest.approx(10.0)
    assert rows["tt"]["codes"] == pytest.approx(10.0 / 3.90625)
    assert rows["tt"]["per_degree"] == pytest.approx(10.0 / 110.0)
    assert rows["ss"]["drift"] == pytest.approx(-5.0)


def test_drift_missing_temperature_fails():
    runs = dict(RUNS)
    del runs[("ss", 110.0)]
    with pytest.raises(ValueError, match="ss"):
        drift_rows(runs)
    with pytest.raises(ValueError):
        drift_rows({})


def test_retrain_step():
    assert retrain_step(0.1, 3.3) == pytest.approx(33.0)
    assert retrain_step(-0.1, 3.3) == pytest.approx(33.0)
    with pytest.raises(ValueError):
        retrain_step(0.0, 3.3)
    with pytest.raises(ValueError):
        retrain_step(0.1, -1.0)


def test_drift_table():
    lines = drift_table(drift_rows(RUNS), ALLOWANCE)
    assert len(lines) == 3
    assert lines[1].split() == ["tt", "190.00", "200.00", "10.00", "2.56", "0.0909", "36.3"]
    assert lines[2].split()[:4] == ["ss", "260.00", "255.00", "-5.00"]


def test_printed():
    assert printed("codes = 64\nclock_path_ps = 192.563\n", "clock_path_ps") == pytest.approx(192.563)
    for text in ("codes = 64\n", "clock_path_ps = 1\nclock_path_ps = 2\n", "clock_path_ps = garbled\n"):
        with pytest.raises(ValueError):
            printed(text, "clock_path_ps")


def test_drift_from_logs(tmp_path, capsys):
    paths = []
    for (process, temperature), delay in RUNS.items():
        path = tmp_path / f"{process}_{temperature:g}.log"
        path.write_text(f"temperature_c = {temperature:g}\nclock_path_ps = {delay}\n")
        paths.append(str(path))
    main(paths)
    assert "10.00" in capsys.readouterr().out
    (tmp_path / "tt_0.log").write_text("temperature_c = 25\nclock_path_ps = 190\n")
    with pytest.raises(ValueError, match="25"):
        main(paths)


def test_pi_path_without_a_line_edge_fails():
    phases = block.Phases(time=None, waves=None, rises=None, supply=0.0, path=(("tree", 21.0),), pad=232.0)
    result = code_result(60.0, 40.0, 30.0)
    result.vectors["v(xpd0.la)"] = np.full(result.scale.size, 0.3)
    with pytest.raises(SimulationError):
        block.pi_path(result, phases)


def test_path_nodes_written_only_when_asked(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer a\n.ends\n.subckt div2 a\n.ends\n")
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0, wire=1.0,
                          header=tmp_path / "header.spice", netlist=netlist)
    assert "v(f2)" in block.phases_deck(corner, path=True).vectors
    assert "v(f2)" not in block.phases_deck(corner).vectors
    phases = block.Phases(time=np.array([0.0, PERIOD * 1e-12]), waves={name: np.zeros(2) for name in block.PHASES},
                          rises=None, supply=0.0)
    assert "v(xpd0.la)" in block.stepped_deck("pi_codes0", [[0, 1]], corner, phases, path=True).vectors
    assert block.stepped_deck("pi_codes0", [[0, 1]], corner, phases).vectors == ()
    assert block.stepped_deck("pi_codes1", [[16, 17]], corner, phases, path=True).vectors == ()
