# ----------------------------------------------------------------------------
# slicer_mc.py   slicer offset after trim over fixed mismatch seeds
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blockruns import link as link_runs      # noqa: E402
from blockruns import slicer as blocks       # noqa: E402
from measure.slicer import MeasureError, worst_magnitude  # noqa: E402
from spice import Corner, SimulationError, cpu_minutes  # noqa: E402

SEEDS       = tuple(range(1, 11))
SIGMA_V_FIN = 0.025          # delvtrand sigma of a one-fin device, over sqrt(nfin)


def mismatch_of(seed, devices):
    """delvtrand of every slicer device for one seed, in netlist order."""
    generator = np.random.default_rng(seed)
    return tuple((name, float(generator.normal(0.0, SIGMA_V_FIN / math.sqrt(fins)))) for name, fins in devices)


def main():
    corner = Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/slicer_mc")) / "runs"
    vref = link_runs.vref(corner, folder)
    devices = blocks.slicer_devices(corner.netlist)
    cases = [mismatch_of(seed, devices) for seed in SEEDS]

    # calibration and residual offset, seeds side by side
    trims = blocks.calibrate_many(corner, folder, [(0.0, case) for case in cases], vref)
    offsets = blocks.offsets_mv(corner, folder, [(0.0, code, case) for (code, _), case in zip(trims, cases)], vref)

    for seed, (code, flag), offset in zip(SEEDS, trims, offsets):
        print(f"offset_seed{seed}_mv = {offset:.6g}")
        print(f"trim_code_seed{seed} = {code}")
        print(f"trim_flag_seed{seed} = {int(flag)}")
    print(f"trim_flags = {sum(int(flag) for _, flag in trims)}")
    print(f"offset_mv = {worst_magnitude(offsets):.6g}")
    print(f"cpu_minutes = {cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"slicer_mc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
