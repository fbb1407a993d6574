# ----------------------------------------------------------------------------
# test_deck_guard.py   barred elements and models in every deck
# ----------------------------------------------------------------------------

import subprocess

import pytest

from spice import Deck, SimulationError, ngspice as runner
from spice.ngspice import check_deck, run

ROOT = runner.root

CLEAN = """clean deck
* B1 a 0 v=1 in a comment
Vin    a  0  1
Rtop   a  b  1k  ; E1 b 0 a 0 1 after a semicolon
Rlow   b  0  1k
$ G1 b 0 a 0 1m after a dollar
.PARAM bias=1 e=2
+ gain=3 h=4
.subckt half x y
R1  x  y  1k
+ b=1
.ends half
.Control
let b = 1
echo "e = 1"
.endc
.op
.end
"""


def planted(folder, text, name="deck.sp"):
    path = folder / name
    path.write_text(text)
    return path


# ============================================================================
# Planted decks
# ============================================================================

def test_clean_deck_passes(tmp_path):
    check_deck(planted(tmp_path, CLEAN))


def test_title_line_is_no_element(tmp_path):
    check_deck(planted(tmp_path, "B field of the divider\nR1 a 0 1k\n.end\n"))


@pytest.mark.parametrize("card, kind", [
    ("Bsrc a 0 V = pwl(time, 0, 0, 1n, 1)",       "behavioural source"),
    ("bsrc a 0 v = 1",                             "behavioural source"),
    ("Egain b 0 a 0 10",                           "voltage-controlled voltage source"),
    ("Fmirror b 0 Vin 2",                          "current-controlled current source"),
    ("Gm b 0 a 0 1m",                              "voltage-controlled current source"),
    ("Htrans b 0 Vin 1k",                          "current-controlled voltage source"),
    ("Aand [a b] y gate",                          "XSPICE code model instance"),
    ("   Eindented b 0 a 0 1",                     "voltage-controlled voltage source"),
])
def test_barred_element_fails_naming_its_line(tmp_path, card, kind):
    deck = planted(tmp_path, f"planted\nVin a 0 1\nR1 a b 1k\n{card}\n.op\n.end\n")
    with pytest.raises(SimulationError, match=kind) as refused:
        check_deck(deck)
    assert "line 4" in str(refused.value) and card.split()[0] in str(refused.value)


def test_xspice_model_fails(tmp_path):
    deck = planted(tmp_path, "planted\nR1 a 0 1k\n.model gate d_and(rise_delay=1p fall_delay=1p)\n.end\n")
    with pytest.raises(SimulationError, match="model type.*d_and"):
        check_deck(deck)


def test_kit_model_passes(tmp_path):
    check_deck(planted(tmp_path, "kit\n.model nmos_lvt bsimcmg_va type = 1\n+ eot = 1e-9\nR1 a 0 1k\n"))


def test_element_after_a_continuation_fails(tmp_path):
    deck = planted(tmp_path, "planted\n.param a=1\n+ b=2\nB1 x 0 v=1\n.end\n")
    with pytest.raises(SimulationError, match="line 4"):
        check_deck(deck)


def test_element_after_the_control_section_fails(tmp_path):
    deck = planted(tmp_path, "planted\n.control\nlet e = 1\n.endc\nE1 b 0 a 0 1\n.end\n")
    with pytest.raises(SimulationError, match="E1"):
        check_deck(deck)


def test_element_in_an_included_subcircuit_fails(tmp_path):
    planted(tmp_path, "* amp.sp\n.subckt amp in out\nRin in 0 1k\nGamp out 0 in 0 1m\n.ends amp\n",
            name="amp.sp")
    deck = planted(tmp_path, 'planted\n.INCLUDE "amp.sp"\nVin a 0 1\nXamp a y amp\n.end\n')
    with pytest.raises(SimulationError, match="amp.sp, line 4: Gamp"):
        check_deck(deck)


def test_element_two_includes_down_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    planted(tmp_path / "cells", "* inner\nHsense a 0 Vin 1k\n", name="inner.sp")
    planted(tmp_path / "cells", ".inc inner.sp\n", name="outer.sp")
    deck = planted(tmp_path, f"planted\n.include {tmp_path / 'cells' / 'outer.sp'}\nVin a 0 1\n.end\n")
    with pytest.raises(SimulationError, match="inner.sp, line 2"):
        check_deck(deck)


def test_included_file_has_no_title(tmp_path):
    planted(tmp_path, "Bfirst a 0 v=1\n", name="first.sp")
    with pytest.raises(SimulationError, match="Bfirst"):
        check_deck(planted(tmp_path, "planted\n.include first.sp\n.end\n"))


def test_missing_include_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        check_deck(planted(tmp_path, "planted\n.include absent.sp\n.end\n"))


def test_runner_refuses_before_ngspice(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(runner, "ngspice", lambda folder, deck: calls.append(folder) or 0)
    header = planted(tmp_path, "* tt\n.param vdd=0.7\n", name="header.spice")
    cells = planted(tmp_path, "* cells\n", name="cells.spice")
    corner = runner.Corner(name="tt", process="tt", vdd=0.7, temp=25, rscale=1, cscale=1, wire=1,
                           header=header, netlist=cells)
    with pytest.raises(SimulationError, match="Bramp"):
        run(Deck("ramp", "Bramp a 0 V = time*1e9\nR1 a 0 1k\n.tran 1p 1n"), corner, tmp_path / "bench")
    assert calls == []


# ============================================================================
# The project's decks
# ============================================================================

def test_block_decks_hold_no_barred_element():
    decks = sorted((ROOT / "benches" / "blocks").glob("*.sp"))
    assert decks
    for deck in decks:
        check_deck(deck)


def test_cells_hold_no_barred_element():
    cells = sorted((ROOT / "analog").iterdir())
    assert cells
    for cell in cells:
        check_deck(cell, title=False)


def test_decks_of_a_bench_run_hold_no_barred_element(tmp_path):
    command = ["signoff", "sim", "signoff/maulinkmargin.toml", "channel", "--corner", "tt",
               "--out", str(tmp_path / "run")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    decks = [path for path in (tmp_path / "run").rglob("*.sp")]
    assert decks, f"the channel bench wrote no deck under {tmp_path / 'run'}"
    for deck in decks:
        check_deck(deck)
    # The trace reached through an include, so the guard read past the deck's own text
    assert any("trace3.sp" in path.read_text() for path in decks)
