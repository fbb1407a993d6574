# ----------------------------------------------------------------------------
# slicer.py   slicer offset after trim and scan DAC span
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blockruns import link as link_runs    # noqa: E402
from blockruns import slicer as blocks     # noqa: E402
from measure.slicer import MeasureError    # noqa: E402
from spice import Corner, SimulationError, cpu_minutes  # noqa: E402

# The row runs the bench at both signs of dvt. The scan DAC does not see the
# stated offset, so its span is measured at one sign only.
SCAN_SIGN = 1


def main():
    corner = Corner.from_environment()
    if not os.environ.get("SIGNOFF_DVT"):
        raise SimulationError("SIGNOFF_DVT is not set")
    dvt = float(os.environ["SIGNOFF_DVT"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/slicer")) / "runs"
    vref = link_runs.vref(corner, folder)

    # Calibration and residual offset
    code, flag = blocks.calibrate(corner, folder, dvt, vref)
    offset = blocks.offset_mv(corner, folder, dvt, code, vref)
    figures = [("vref_mv",          vref * 1e3),
               ("offset_mv",        abs(offset)),
               ("offset_signed_mv", offset),
               ("trim_code",        code),
               ("trim_flag",        int(flag))]

    # Scan DAC span, once a corner, with make scan-span
    # No row or model reads the span, so the sign-off run leaves out its
    # 30-odd threshold runs a corner.
    if os.environ.get("SLICER_SCAN_SPAN") == "1" and dvt * SCAN_SIGN > 0:
        scan = blocks.scan_transfer(corner, folder, vref)
        figures += [("scan_lsb_mv",  scan["per_code"]),
                    ("scan_span_mv", scan["span"]),
                    ("scan_low_mv",  scan["thresholds"][0]),
                    ("scan_high_mv", scan["thresholds"][127])]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
