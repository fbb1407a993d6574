# ----------------------------------------------------------------------------
# test_cells.py   statistics parser of the cell count
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cells   # noqa: E402


def stat_text(types, area=123.456, cells_total=None):
    total = sum(types.values()) if cells_total is None else cells_total
    design = {"num_wires": 40, "num_wire_bits": 90, "num_cells": total, "area": area,
              "num_cells_by_type": types}
    return json.dumps({"creator": "Yosys", "modules": {"\\link_logic": design}, "design": design})


KNOWN = {"DFFASRHQNx1_ASAP7_75t_R": 7, "DFFHQNx1_ASAP7_75t_R": 3, "NAND2xp33_ASAP7_75t_R": 20,
         "AO22x1_ASAP7_75t_R": 5, "BUFx2_ASAP7_75t_R": 2, "TIELOx1_ASAP7_75t_R": 1}


# ============================================================================
# Known answer
# ============================================================================

def test_known_statistics():
    found = cells.parse(stat_text(KNOWN, area=12.5))
    assert found == {"cells": 38, "flops": 10, "latches": 0, "area_um2": 12.5}


def test_log_lines_before_the_statistics():
    text = "Found gzip magic in file `a.lib.gz', decompressing using zlib.\n" + stat_text(KNOWN, area=12.5)
    assert cells.parse(text)["cells"] == 38


def test_latches_counted_apart():
    found = cells.parse(stat_text(dict(KNOWN, DHLx1_ASAP7_75t_R=2, DLLx1_ASAP7_75t_R=1)))
    assert (found["cells"], found["flops"], found["latches"]) == (41, 10, 3)


# ============================================================================
# Garbled or incomplete statistics fail
# ============================================================================

@pytest.mark.parametrize("text", [
    "",
    "Number of cells: 38",
    "Found gzip magic in file `a.lib.gz'\n",
    stat_text(KNOWN)[:-20],
    json.dumps({"modules": {}}),
    json.dumps({"design": {"num_cells": 38, "num_cells_by_type": KNOWN}}),
    stat_text(KNOWN, cells_total=39),
    stat_text(dict(KNOWN, **{"$_AND_": 4})),
    stat_text({}, area=0.0),
    stat_text(dict(KNOWN, NAND2xp33_ASAP7_75t_R="20"), cells_total=38),
], ids=["empty", "text", "log only", "cut", "no design", "no area", "sum", "unmapped", "nothing", "count text"])
def test_garbled_statistics_fail(text):
    with pytest.raises(cells.CellsError):
        cells.parse(text)


def test_missing_script_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "SCRIPT", tmp_path / "absent.tcl")
    with pytest.raises(cells.CellsError):
        cells.synthesise(tmp_path / "run")
