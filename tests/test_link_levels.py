# ----------------------------------------------------------------------------
# test_link_levels.py   Vref deck and far-end levels of the link
# ----------------------------------------------------------------------------

from pathlib import Path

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
