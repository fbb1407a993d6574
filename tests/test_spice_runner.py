# ----------------------------------------------------------------------------
# test_spice_runner.py   ngspice output reading, good and garbled
# ----------------------------------------------------------------------------

import threading

import numpy as np
import pytest

from spice import Corner, Deck, SimulationError, ngspice as runner
from spice.ngspice import check_log, core_slot, read_measures, read_statistics, read_vectors, run, slot_count

LOG = """
No. of Data Rows : 1038
tpd                 =  1.875267e-12 targ=  1.068753e-10 trig=  1.050000e-10
rise                =  -2.5e-03
Error: measure  bad  trig(TRIG) : out of interval
 .meas tran bad trig v(a) val=5 rise=1 targ v(y) val=0.35 fall=1 failed!
"""


# ============================================================================
# Measures
# ============================================================================

def test_measures_read_with_sign_and_exponent():
    found = read_measures(LOG, Deck("t", "", measures=("tpd", "rise")))
    assert found["tpd"] == pytest.approx(1.875267e-12, rel=1e-9)
    assert found["rise"] == pytest.approx(-2.5e-3, rel=1e-9)


def test_last_print_of_a_name_wins():
    found = read_measures("x = 1\nx = 2\n", Deck("t", "", measures=("x",)))
    assert found["x"] == 2


def test_missing_measure_fails():
    with pytest.raises(SimulationError, match="gone"):
        read_measures(LOG, Deck("t", "", measures=("gone",)))


def test_failed_measure_fails_unless_expected():
    with pytest.raises(SimulationError, match="bad"):
        read_measures(LOG, Deck("t", "", measures=("bad",)))
    assert read_measures(LOG, Deck("t", "", measures=("bad",), may_fail=("bad",)))["bad"] is None


def test_failed_measure_is_no_ngspice_error():
    check_log(LOG, Deck("t", ""))


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation aborted"])
def test_ngspice_errors_fail(line):
    with pytest.raises(SimulationError):
        check_log("ok\n" + line + "\n", Deck("t", ""))


def test_singular_matrix_warning_at_the_operating_point_passes():
    check_log("Warning: singular matrix:  check node n.x1.nm1#t\nNo. of Data Rows : 10\n", Deck("t", ""))


# ============================================================================
# Run statistics
# ============================================================================

RUSAGE = """
Circuit Equations = 8409
Transient timepoints = 7882
Accepted timepoints = 7805
Rejected timepoints = 77
Transient analysis time = 157.131
Transient load time = 135.254
Transient factor time = 15.6325
Transient solve time = 0.00446832
Transient iterations = 34178
Transient iterations for the last time point = 0
"""


def test_statistics_read_by_label():
    found = read_statistics(RUSAGE, Deck("t", ""))
    assert found["time_points"] == 7882 and found["accepted_points"] == 7805 and found["rejected_points"] == 77
    assert found["iterations"] == 34178 and found["equations"] == 8409
    assert found["load_seconds"] == pytest.approx(135.254) and found["analysis_seconds"] == pytest.approx(157.131)


def test_statistics_in_the_deck_only_when_asked(tmp_path):
    corner = bench_folder(tmp_path)
    assert "rusage all" in Deck("t", ".tran 1p 1n", statistics=True).text(corner).split("\n")
    assert "rusage all" not in Deck("t", ".tran 1p 1n").text(corner)


@pytest.mark.parametrize("log", [RUSAGE.replace("Transient iterations = 34178\n", ""),
                                 RUSAGE.replace("= 7882", "= lots"),
                                 RUSAGE + "Transient timepoints = 9\n"])
def test_missing_garbled_or_repeated_statistics_fail(log):
    with pytest.raises(SimulationError, match="statistic"):
        read_statistics(log, Deck("t", ""))


# ============================================================================
# Vectors
# ============================================================================

def write(path, rows, header="time v(a) v(b)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_vectors_read_by_name(tmp_path):
    rows = [(t * 1e-12, 0.1 * t, -0.2 * t) for t in range(11)]
    write(tmp_path / "t.dat", rows)
    scale, vectors = read_vectors(tmp_path / "t.dat", Deck("t", "", vectors=("v(a)", "v(b)"), stop=10e-12))
    assert scale[-1] == pytest.approx(10e-12)
    assert np.allclose(vectors["v(a)"], [0.1 * t for t in range(11)])
    assert np.allclose(vectors["v(b)"], [-0.2 * t for t in range(11)])


def test_run_that_stopped_early_fails(tmp_path):
    write(tmp_path / "t.dat", [(t * 1e-12, 0.0, 0.0) for t in range(5)])
    with pytest.raises(SimulationError, match="ended"):
        read_vectors(tmp_path / "t.dat", Deck("t", "", vectors=("v(a)", "v(b)"), stop=10e-12))


def test_missing_or_garbled_table_fails(tmp_path):
    deck = Deck("t", "", vectors=("v(a)", "v(b)"), stop=2e-12)
    with pytest.raises(SimulationError, match="not written"):
        read_vectors(tmp_path / "none.dat", deck)
    (tmp_path / "g.dat").write_text("time v(a) v(b)\n0 1 2\n1e-12 x 3\n2e-12 1 2\n")
    with pytest.raises(SimulationError, match="garbled"):
        read_vectors(tmp_path / "g.dat", deck)
    write(tmp_path / "c.dat", [(t * 1e-12, 0.0) for t in range(3)], header="time v(a)")
    with pytest.raises(SimulationError, match="columns"):
        read_vectors(tmp_path / "c.dat", deck)


# ============================================================================
# Core slots
# ============================================================================

def test_slot_count_follows_a_lower_core_setting():
    assert slot_count({"MAULINK_CORES": "1"}) == 1
    assert slot_count({}) >= 1
    assert slot_count({"MAULINK_CORES": "100000"}) == slot_count({})


@pytest.mark.parametrize("value", ["0", "-2", "two", "1.5"])
def test_garbled_core_setting_fails(value):
    with pytest.raises(SimulationError, match="MAULINK_CORES"):
        slot_count({"MAULINK_CORES": value})


def both_slots_and_a_waiter(folder):
    """Both of two slots held, and a thread waiting for either of them."""
    entered = threading.Event()

    def third():
        with core_slot(folder, count=2):
            entered.set()

    held = [core_slot(folder, count=2), core_slot(folder, count=2)]
    for slot in held:
        slot.__enter__()
    waiter = threading.Thread(target=third)
    waiter.start()
    return held, waiter, entered


def test_a_third_run_waits_for_one_of_two_slots(tmp_path):
    (first, second), waiter, entered = both_slots_and_a_waiter(tmp_path)
    # The waiter can only be late on a loaded machine, never early
    waiter.join(0.3)
    assert not entered.is_set()
    first.__exit__(None, None, None)
    second.__exit__(None, None, None)
    waiter.join()
    assert entered.is_set()


def test_a_waiter_takes_the_slot_that_frees_first(tmp_path):
    (first, second), waiter, entered = both_slots_and_a_waiter(tmp_path)
    # Only the second slot frees: a waiter bound to the first would never enter
    second.__exit__(None, None, None)
    waiter.join()
    assert entered.is_set()
    first.__exit__(None, None, None)


# ============================================================================
# Runs
# ============================================================================

DIVIDER = """
Vin  a  0  1
R1   a  b  {top}
R2   b  0  1k
.dc Vin 0 2 1
.meas dc vb find v(b) at=1
"""


def bench_folder(folder, cell="R1 a b 1k", comment="* The cells of bench one"):
    """A bench's header and cell list as signoff writes them, with one cell file."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.sp").write_text(f"* cell.sp\n.subckt half a b\n{cell}\n.ends\n")
    (folder / "header.spice").write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    (folder / "cells.spice").write_text(f'{comment}\n.include "{folder / "cell.sp"}"\n')
    return Corner(name="tt", process="tt", vdd=0.7, temp=25, rscale=1, cscale=1, wire=1,
                  header=folder / "header.spice", netlist=folder / "cells.spice")


@pytest.fixture
def counted(monkeypatch):
    """ngspice runs made, counted."""
    calls = []
    real = runner.ngspice

    def counting(folder, deck):
        calls.append(folder)
        return real(folder, deck)

    monkeypatch.setattr(runner, "ngspice", counting)
    return calls


def test_every_call_runs_ngspice(tmp_path, counted):
    deck = Deck("divider", DIVIDER.format(top="3k"), measures=("vb",))
    corner = bench_folder(tmp_path / "one")
    first = run(deck, corner, tmp_path / "one")
    second = run(deck, corner, tmp_path / "one")
    assert len(counted) == 2
    assert first.measures["vb"] == pytest.approx(0.25, rel=1e-6)
    assert second.measures == first.measures


def test_two_benches_each_make_their_run(tmp_path, counted):
    deck = Deck("divider", DIVIDER.format(top="3k"), measures=("vb",))
    for bench in ("one", "two"):
        run(deck, bench_folder(tmp_path / bench), tmp_path / bench)
    assert len(counted) == 2
    assert (tmp_path / "one" / "divider" / "divider.log").is_file()
    assert (tmp_path / "two" / "divider" / "divider.log").is_file()


def test_changed_cell_is_read(tmp_path, counted):
    deck = Deck("divider", "Xh a b half\n" + DIVIDER.format(top="1k"), measures=("vb",))
    before = run(deck, bench_folder(tmp_path / "one"), tmp_path / "one")
    after = run(deck, bench_folder(tmp_path / "two", cell="R1 a b 3k"), tmp_path / "two")
    # The cell lies across R1: 500 ohm on top before, 750 ohm after
    assert before.measures["vb"] == pytest.approx(1 / 1.5, rel=1e-6)
    assert after.measures["vb"] == pytest.approx(1 / 1.75, rel=1e-6)


def test_failed_run_is_never_read_again(tmp_path, counted):
    corner = bench_folder(tmp_path / "one")
    with pytest.raises(SimulationError, match="missing"):
        run(Deck("divider", DIVIDER.format(top="1k"), measures=("missing",)), corner, tmp_path / "one")
    again = run(Deck("divider", DIVIDER.format(top="3k"), measures=("vb",)), corner, tmp_path / "one")
    assert len(counted) == 2
    assert again.measures["vb"] == pytest.approx(0.25, rel=1e-6)


def test_earlier_output_is_removed_before_a_run(tmp_path, monkeypatch):
    corner = bench_folder(tmp_path / "one")
    folder = tmp_path / "one" / "divider"
    folder.mkdir(parents=True)
    (folder / "divider.log").write_text("vb = 0.5\n")
    monkeypatch.setattr(runner, "ngspice", lambda folder, deck: 1)
    with pytest.raises((SimulationError, FileNotFoundError)):
        run(Deck("divider", DIVIDER.format(top="1k"), measures=("vb",)), corner, tmp_path / "one")


def test_runner_keeps_no_store_of_runs():
    text = (runner.root / "spice" / "ngspice.py").read_text()
    assert "build/spice" not in text and '"spice"' not in text
    assert not hasattr(runner, "shared_run") and not hasattr(runner, "run_key")


def test_cost_is_split_by_the_folder_below_the_base(tmp_path, monkeypatch):
    corner = bench_folder(tmp_path / "bench")
    monkeypatch.setattr(runner, "RUN_CPU", {})
    deck = Deck("divider", DIVIDER.format(top="3k"), measures=("vb",))
    for part in ("trim", "trim", "curve"):
        run(deck, corner, tmp_path / "bench" / part / f"run{len(runner.RUN_CPU)}")
    split = runner.cpu_split(tmp_path / "bench")
    assert sorted(split) == ["curve", "trim"]
    assert all(minutes >= 0 for minutes in split.values())
    assert runner.cpu_split(tmp_path / "elsewhere") == {}
