# ----------------------------------------------------------------------------
# test_clock_path.py   clock path stages and drift on known waves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from blockruns import pi as block
from measure.clock_path import (ALLOWANCE, crossings, drift_rows, drift_table, main, mid_level, path_figures,
                                path_total, input_crossing, phase_check, printed, retrain_step, stages_back)
from measure.pi import PERIOD
from spice import SimulationError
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
# Path in the curve run
# ============================================================================

READ = 3000.0        # ps, start of the period that holds code 0's ck rise


def curve_result(pad, clkrx, quad, tree, average=75.0, limiter=20.0, line=60.0, blend=40.0, output=30.0):
    """The curve run's written nodes, the pad rising at pad + n periods after the source edge, and ck's rise."""
    time = np.arange(0.0, READ + 2 * PERIOD, 0.7)
    rise = pad + block.ORIGIN * 1e12
    stages = np.cumsum([rise, clkrx, quad, average, limiter, tree, line, blend])
    vectors = {"v(clkpad)": wave(time, stages[0], "rise"),
               "v(xrx.ck)": wave(time, stages[1], "fall", 0.25, 0.45),
               "v(xrx.xquad.ia)": wave(time, stages[2], "fall", 0.0, 0.7),
               "v(xrx.xquad.is)": wave(time, stages[3], "fall", 0.2, 0.4),
               "v(xrx.i1)": wave(time, stages[4], "rise", 0.0, 0.7),
               "v(i)": wave(time, stages[5], "rise", 0.0, 0.7),
               "v(xpd2.la)": wave(time, stages[6], "fall", 0.2, 0.6),
               "v(xpd2.mix)": wave(time, stages[7], "rise", 0.25, 0.45)}
    end = stages[7] + output
    end += np.ceil((READ - end) / PERIOD) * PERIOD
    return Result(measures={}, scale=time * 1e-12, vectors=vectors, folder=None), end


def read_path(result, end, index=2):
    return block.receive_path(result, index, end, (READ * 1e-12, (READ + PERIOD) * 1e-12))


@pytest.mark.parametrize("clkrx,quad,average,limiter,tree", [(-5.0, 59.0, 75.0, 21.0, 21.0),
                                                             (10.0, 20.0, 85.0, 58.0, 80.0),
                                                             (60.0, -30.0, 40.0, -20.0, 150.0)])
def test_receive_path(clkrx, quad, average, limiter, tree):
    result, end = curve_result(232.0, clkrx, quad, tree, average, limiter)
    path, pad = read_path(result, end)
    assert [name for name, _ in path] == ["clkrx", "quad", "average", "limiter", "tree", "pi"]
    assert [value for _, value in path] == pytest.approx([clkrx, quad, average, limiter, tree, 130.0], abs=0.01)
    assert pad == pytest.approx(232.0, abs=0.01)
    assert phase_check(pad, path_total(path), np.mod(end - block.ORIGIN * 1e12, PERIOD)) == pytest.approx(0, abs=0.02)


def test_receive_path_over_repeated_time_points():
    # A breakpoint's restart writes the same time several times over
    result, end = curve_result(232.0, 10.0, 20.0, 80.0, 85.0, 58.0)
    repeated = np.sort(np.concatenate((np.arange(result.scale.size), [1500] * 6, [4200] * 3)))
    restarted = Result(measures={}, scale=result.scale[repeated], folder=None,
                       vectors={node: values[repeated] for node, values in result.vectors.items()})
    assert read_path(restarted, end) == read_path(result, end)


@pytest.mark.parametrize("line,blend,output", [(60.0, 40.0, 30.0), (30.0, 100.0, 110.0), (100.0, 90.0, 120.0)])
def test_receive_path_through_the_interpolator(line, blend, output):
    result, end = curve_result(232.0, 20.0, 60.0, 21.0, line=line, blend=blend, output=output)
    path, _ = read_path(result, end)
    assert path[-1][1] == pytest.approx(line + blend + output, abs=0.01)


def test_receive_path_with_a_leading_tree_fails():
    result, end = curve_result(232.0, 20.0, 60.0, -7.0)
    with pytest.raises(SimulationError, match="lead"):
        read_path(result, end)


def test_receive_path_with_a_leading_average_fails():
    result, end = curve_result(232.0, 20.0, 60.0, 21.0, average=-10.0)
    with pytest.raises(SimulationError, match="lead"):
        read_path(result, end)


def test_receive_path_without_a_clock_fails():
    result, end = curve_result(232.0, -7.0, 66.0, 21.0)
    result.vectors["v(xrx.i1)"] = np.full(result.scale.size, 0.35)
    with pytest.raises(SimulationError):
        read_path(result, end)


def test_receive_path_without_a_line_edge_fails():
    result, end = curve_result(232.0, 20.0, 60.0, 21.0)
    result.vectors["v(xpd2.la)"] = np.full(result.scale.size, 0.3)
    with pytest.raises(SimulationError):
        read_path(result, end)


def test_receive_path_of_another_interpolator_fails():
    result, end = curve_result(232.0, 20.0, 60.0, 21.0)
    with pytest.raises(KeyError):
        read_path(result, end, index=0)


# ============================================================================
# Path figures
# ============================================================================

PATH = (("clkrx", -5.0), ("quad", 59.0), ("average", 75.0), ("limiter", 21.0), ("tree", 21.0), ("pi", 130.0))


def test_path_figures():
    figures = path_figures(PATH, 232.0, np.mod(232.0 + 301.0, PERIOD))
    assert figures["clock_path_clkrx_ps"] == pytest.approx(-5.0)
    assert figures["clock_path_pi_ps"] == pytest.approx(130.0)
    assert figures["clock_path_ps"] == pytest.approx(301.0)
    assert list(figures)[-1] == "clock_path_ps"


@pytest.mark.parametrize("code_phase", [np.mod(232.0 + 301.0 + 3.0, PERIOD), np.mod(232.0 + 301.0 - 3.0, PERIOD)])
def test_path_figures_off_the_code_phase_fail(code_phase):
    with pytest.raises(ValueError):
        path_figures(PATH, 232.0, code_phase)


def test_path_figures_of_a_garbled_path_fail():
    with pytest.raises(ValueError):
        path_figures(PATH[:-1] + (("pi", np.nan),), 232.0, 10.0)
    with pytest.raises(ValueError):
        path_figures((), 232.0, 10.0)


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
