# ----------------------------------------------------------------------------
# cells.py   cells, flip-flops and area of link_logic on asap7
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rtl" / "cells.tcl"
TOP    = "link_logic"
FLOP   = re.compile(r"DFF")
LATCH  = re.compile(r"^(DHL|DLL)")


class CellsError(RuntimeError):
    """The synthesis did not run, or its statistics do not read."""


# ============================================================================
# Statistics
# ============================================================================

def parse(text):
    """Cells, flip-flops, latches and area of the design in Yosys's stat -json text.

    stat reads the Liberty files again and logs each gzip file ahead of the
    JSON object, so the object is taken from its first line on.
    """
    if not isinstance(text, str):
        raise CellsError("the statistics are not text")
    found = re.search(r"^\{", text, re.MULTILINE)
    try:
        stat = json.loads(text[found.start():] if found else text)
    except (json.JSONDecodeError, TypeError) as error:
        raise CellsError(f"the statistics are not JSON: {error}") from error
    design = stat.get("design") if isinstance(stat, dict) else None
    if not isinstance(design, dict):
        raise CellsError("the statistics hold no design")
    cells, area, types = design.get("num_cells"), design.get("area"), design.get("num_cells_by_type")
    if not isinstance(cells, int) or not isinstance(area, (int, float)) or not isinstance(types, dict):
        raise CellsError("the design's statistics lack cells, area or cell types")
    if not all(isinstance(count, int) for count in types.values()):
        raise CellsError("a cell type's count is not a whole number")
    if sum(types.values()) != cells:
        raise CellsError(f"the cell types add up to {sum(types.values())}, not {cells}")

    # A generic cell left unmapped has no area, so the count would be low.
    generic = sorted(name for name in types if name.startswith("$"))
    if generic:
        raise CellsError(f"cells not mapped to the library: {', '.join(generic)}")
    if cells <= 0 or area <= 0:
        raise CellsError(f"{cells} cells with {area} um2")
    flops = sum(count for name, count in types.items() if FLOP.search(name))
    latches = sum(count for name, count in types.items() if LATCH.search(name))
    return {"cells": cells, "flops": flops, "latches": latches, "area_um2": float(area)}


# ============================================================================
# Synthesis
# ============================================================================

def synthesise(folder):
    """Runs rtl/cells.tcl into folder and returns its parsed statistics."""
    if shutil.which("yosys") is None:
        raise CellsError("yosys is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stat.json").unlink(missing_ok=True)
    # ABC writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", CELLS_OUT=str(folder.resolve()))
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-c", str(SCRIPT)],
                            cwd=folder, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise CellsError(f"yosys exit code {result.returncode}: {' '.join(tail)}")
    stat = folder / "stat.json"
    if not stat.is_file():
        raise CellsError("yosys wrote no statistics")
    return parse(stat.read_text())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cells")).resolve()
    try:
        found = synthesise(folder / "cells" if "SIGNOFF_DIR" in os.environ else folder)
    except (CellsError, OSError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    if found["latches"]:
        print(f"cells: {found['latches']} latches mapped", file=sys.stderr)
        return 1
    print(f"cells = {found['cells']}")
    print(f"flops = {found['flops']}")
    print(f"area_um2 = {found['area_um2']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
