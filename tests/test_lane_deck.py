# ----------------------------------------------------------------------------
# test_lane_deck.py   source timing of the whole lane's deck
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane                                    # noqa: E402
from spice import Corner                       # noqa: E402

WORDS = lane.WORDS
CODES = {"trim": {"even": 18, "odd": 45, "scan": 32}, "data_code": 18, "scan_code": 18}


class StandIn:
    vref      = 0.1204
    scan_zero = 64


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("")
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, rscale=1, cscale=1, wire=1,
                    header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    return lane.lane_deck(corner, StandIn, CODES, lane.patterns(WORDS))


def pwl_of(body, name):
    """Corner times and levels of one PWL source of the deck."""
    match = re.search(rf"(?m)^V{name} \S+ \S+ PWL\(([^)]*)\)", body)
    assert match, f"no PWL source V{name}"
    values = np.array(match[1].split(), dtype=float)
    return values[0::2], values[1::2]


def clock_corners(stop):
    """Corners of the TX clock source up to a period past stop, rise and fall."""
    starts = lane.CLOCK_DELAY + np.arange(0, stop / lane.PERIOD + 1) * lane.PERIOD
    edge = lane.sources.EDGE
    return {"rise": np.concatenate([starts, starts + edge]),
            "fall": np.concatenate([starts + lane.PERIOD / 2, starts + lane.PERIOD / 2 + edge])}


def on(times, grid):
    """Every corner up to the grid's end lies on a grid point."""
    times = times[times <= grid.max()]
    return times.size > 0 and np.all(np.min(np.abs(times[:, None] - grid[None, :]), axis=1) < 1e-15)


# ============================================================================
# Source corners on the clock's corners
# ============================================================================

def test_victim_words_change_on_the_clock_rise(deck):
    body, first_word = deck[0].body, deck[1]
    corners = clock_corners(deck[0].stop)
    for bit in range(8):
        times, _ = pwl_of(body, f"d{bit}")
        assert on(times[1:], corners["rise"])
    # ser8 takes its inputs 50 to 350 ps after ck1, which follows ck by 70 to 125 ps
    ck1_edge = lane.CLOCK_DELAY + (lane.RESET_CYCLES + 3) * lane.PERIOD
    assert 50e-12 + 125e-12 <= first_word - ck1_edge <= 350e-12 + 70e-12


def test_neighbour_even_on_the_fall_and_odd_on_the_rise(deck):
    body = deck[0].body
    corners = clock_corners(deck[0].stop)
    for name in ("ne_e1", "ne_e3", "ce_e1", "ce_e3"):
        times, _ = pwl_of(body, name)
        assert times.size > 3 and on(times[1:], corners["fall"])
    for name in ("ne_o1", "ne_o3", "ce_o1", "ce_o3"):
        times, _ = pwl_of(body, name)
        assert times.size > 3 and on(times[1:], corners["rise"])


def test_neighbour_bits_reach_the_mux_in_serial_order(deck):
    # e is selected while ck is low and o while ck is high, so serial bit 2k
    # must be on e at fall k and bit 2k + 1 on o at rise k + 1.
    body, bits = deck[0].body, lane.patterns(WORDS)
    ne1, ce3 = lane.neighbour_serial(bits, "ne1"), lane.neighbour_serial(bits, "ce3")
    for name, pattern in (("ne_e1", ne1[0::2]), ("ne_o1", ne1[1::2]), ("ce_e3", ce3[0::2]), ("ce_o3", ce3[1::2])):
        times, levels = pwl_of(body, name)
        odd = "_o" in name
        selects = lane.CLOCK_DELAY + np.arange(pattern.size) * lane.PERIOD + (lane.PERIOD if odd else lane.PERIOD / 2)
        seen = np.interp(selects + 0.5 * lane.PERIOD / 2, times, levels) > 0.35
        assert seen.astype(int).tolist() == pattern.tolist()


def test_no_corner_between_clock_corners_but_the_reset(deck):
    body = deck[0].body
    corners = clock_corners(deck[0].stop)
    grid = np.concatenate([corners["rise"], corners["fall"]])
    names = re.findall(r"(?m)^V(\w+) \S+ \S+ PWL\(", body)
    off = [name for name in names if not on(pwl_of(body, name)[0][1:], grid)]
    assert off == ["rst"]


def test_clock_enable_held_high_through_the_source_impedance(deck):
    body = deck[0].body
    source = re.search(r"(?m)^Vcken (\S+) 0 (\S+)$", body)
    resistor = re.search(r"(?m)^Rcken (\S+) cken (\S+)$", body)
    assert source and resistor and resistor[1] == source[1]
    assert float(source[2]) == pytest.approx(0.7) and float(resistor[2]) == lane.sources.SOURCE_OHMS
    instance = re.search(r"(?m)^Xlane (.*) lane ", body)[1].split()
    text = (Path(__file__).resolve().parents[1] / "analog" / "lane.sp").read_text()
    ports = re.search(r"(?ms)^\.subckt lane (.*?)\n(?!\+)", text)[1].replace("\n+", " ").split()
    ports = [port for port in ports if "=" not in port]
    assert len(instance) == len(ports) and instance.index("cken") == ports.index("cken")


# ============================================================================
# Neighbours' bits beside the victim's
# ============================================================================

def test_neighbour_streams_skip_the_lead_of_their_sequence():
    bits = lane.patterns(WORDS)
    for name in ("ne1", "ne3", "ce1", "ce3"):
        serial = lane.neighbour_serial(bits, name)
        assert serial.size == bits[name].size - lane.NEIGHBOUR_LEAD
        assert serial[:40].tolist() == bits[name][lane.NEIGHBOUR_LEAD:lane.NEIGHBOUR_LEAD + 40].tolist()


# ============================================================================
# Codes of the transient on its own
# ============================================================================

def test_given_codes_in_order():
    codes = lane.given_codes("19,44,32,9,11")
    assert codes == {"trim": {"even": 19, "odd": 44, "scan": 32}, "data_code": 9, "scan_code": 11}


@pytest.mark.parametrize("text", [None, "", "19,44,32,9", "19,44,32,9,9,9", "19,44,x,9,9", "19,-4,32,9,9",
                                  "64,44,32,9,9", "19,44,32,64,9"])
def test_missing_or_garbled_codes_fail(text):
    with pytest.raises(lane.SimulationError):
        lane.given_codes(text)


def test_only_the_written_vectors_are_saved(deck):
    saved = re.findall(r"(?m)^\.save (.*)$", deck[0].body)
    assert len(saved) == 1 and saved[0].split() == list(deck[0].vectors)
