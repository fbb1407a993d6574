# ----------------------------------------------------------------------------
# test_link_levels.py   Vref deck and far-end levels of the link
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from blockruns import link
from spice import Corner, SimulationError


def corner_with(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return Corner(name="tt", process="tt", vdd=0.7, temp=25, rscale=1, cscale=1, wire=1, header=header,
                  netlist=netlist)


def test_vref_is_mid_swing():
    assert link.Levels(low=0.0012, high=0.2409).vref == pytest.approx(0.12105, abs=1e-9)


def test_levels_deck_sweeps_the_data_low_then_high(tmp_path):
    corner = corner_with(tmp_path, '.include "/x/analog/calsw.sp"\n.subckt drv a b\n.ends drv\n')
    deck = link.levels_deck(corner)
    assert ".dc Vdata 0 0.7 0.7" in deck.body
    assert "find v(rx2) at=0" in deck.body and "find v(rx2) at=0.7" in deck.body
    assert deck.measures == ("far_low", "far_high")
    # Cells the netlist lacks come in as includes, those it has do not
    assert "analog/mux2.sp" in deck.includes and "analog/term.sp" in deck.includes
    assert "analog/drv.sp" not in deck.includes


def test_levels_without_swing_fail(tmp_path, monkeypatch):
    corner = corner_with(tmp_path, "")

    class Found:
        measures = {"far_low": 0.12, "far_high": 0.121}

    monkeypatch.setattr(link, "run", lambda deck, corner, folder: Found())
    with pytest.raises(SimulationError):
        link.levels(corner, Path(tmp_path))
    Found.measures = {"far_low": float("nan"), "far_high": 0.2409}
    with pytest.raises(SimulationError):
        link.levels(corner, Path(tmp_path))
    Found.measures = {"far_low": 0.0012, "far_high": 0.2409}
    assert link.levels(corner, Path(tmp_path)).vref == pytest.approx(0.12105, abs=1e-9)


# ============================================================================
# Step run
# ============================================================================

def test_transmitter_nodesets_follow_the_bit():
    for bit in (0, 1):
        nodes = dict(link.transmitter_nodesets("xv", bit))
        high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
        assert nodes["xv.q"] == high and nodes["xv.xmux.x"] == low
        # up follows q through four inverters, and dn is its complement
        assert nodes["xv.xpre.a1"] == low and nodes["xv.xpre.a2"] == high and nodes["xv.up"] == high
        assert nodes["xv.xpre.b0"] == high and nodes["xv.xpre.b1"] == low and nodes["xv.dn"] == low
        assert nodes["xv.xmux.ckb"] == "{vdd}" and nodes["xv.xmux.ckt"] == "0"


def test_step_deck_starts_a_clock_period_in_and_ends_with_its_last_window(tmp_path):
    corner = corner_with(tmp_path, "")
    deck = link.deck(corner, 0.12)
    first = link.launch_edge(0) - link.CLOCK_DELAY
    assert first == pytest.approx(1.5 * link.sources.CLOCK_PERIOD + link.sources.EDGE / 2)
    assert deck.stop == pytest.approx(link.launch_edge(len(link.EVENTS) - 1) + link.STEP_WINDOW)
    # Each line rises at its first event's cycle and falls at its second's
    bits = link.line_bits("victim", 70)
    assert bits[0] == 0 and bits[1] == 1 and bits[10] == 1 and bits[11] == 0
    nodesets = [line for line in deck.body.splitlines() if line.startswith(".nodeset")]
    assert len(nodesets) == 1
    for name in ("victim", "neighbour1", "neighbour3"):
        assert f"v(x{name}tx.q)=0 " in nodesets[0] and f"v(x{name}tx.dn)={{vdd}}" in nodesets[0]
    for instance in ("xse", "xso", "xss"):
        assert f"v({instance}.ckn)={{vdd}}" in nodesets[0] and f"v({instance}.tail)=0.05" in nodesets[0]


def test_responses_read_each_window_and_fail_on_a_short_run(tmp_path, monkeypatch):
    corner = corner_with(tmp_path, "")
    stop = link.launch_edge(len(link.EVENTS) - 1) + link.STEP_WINDOW
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    # The victim rises by 0.24 V 100 ps after its first launch and falls back after its second
    volts = 0.24 * ((time >= link.launch_edge(0) + 100e-12) & (time < link.launch_edge(1) + 100e-12))

    class Found:
        scale, vectors = time, {"v(inp)": volts}

    monkeypatch.setattr(link, "run", lambda deck, corner, folder: Found())
    steps = link.responses(corner, Path(tmp_path), 0.12)
    assert steps.low == pytest.approx(0.0) and steps.high == pytest.approx(0.24)
    assert steps.rise[99] == pytest.approx(0.0) and steps.rise[101] == pytest.approx(0.24)
    assert steps.fall[99] == pytest.approx(0.24) and steps.fall[101] == pytest.approx(0.0)
    Found.scale, Found.vectors = time[:-100], {"v(inp)": volts[:-100]}
    with pytest.raises(SimulationError):
        link.responses(corner, Path(tmp_path), 0.12)
