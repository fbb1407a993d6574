# ----------------------------------------------------------------------------
# slicer.py   slicer offset after trim, DAC transfers and timing
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blockruns import slicer as blocks     # noqa: E402
from measure.slicer import MeasureError    # noqa: E402
from spice import Corner, SimulationError  # noqa: E402


def main():
    corner = Corner.from_environment()
    if not os.environ.get("SIGNOFF_DVT"):
        raise SimulationError("SIGNOFF_DVT is not set")
    dvt = float(os.environ["SIGNOFF_DVT"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/slicer")) / "runs"
    vref = blocks.vref_of(corner)

    # calibration and residual offset
    code, flag = blocks.calibrate(corner, folder, dvt, vref)
    offset = blocks.offset_mv(corner, folder, dvt, code, vref)

    # DAC transfers and timing, without the stated offset
    trim = blocks.trim_transfer(corner, folder, vref)
    scan = blocks.scan_transfer(corner, folder, vref)
    sampling = blocks.sampling_instants(corner, folder, vref)
    timing = blocks.clock_to_q(corner, folder, vref)

    figures = [("offset_mv",          abs(offset)),
               ("offset_signed_mv",   offset),
               ("trim_code",          code),
               ("trim_flag",          int(flag)),
               ("trim_lsb_mv",        trim["per_code"]),
               ("trim_span_mv",       trim["span"]),
               ("trim_low_mv",        trim["thresholds"][0]),
               ("trim_high_mv",       trim["thresholds"][63]),
               ("scan_lsb_mv",        scan["per_code"]),
               ("scan_span_mv",       scan["span"]),
               ("scan_low_mv",        scan["thresholds"][0]),
               ("scan_high_mv",       scan["thresholds"][127]),
               ("sampling_ps",        sampling["sampling_ps"]),
               ("sampling_rise_ps",   sampling["rising_ps"]),
               ("sampling_fall_ps",   sampling["falling_ps"]),
               ("clk_to_q_ps",        timing["clk_to_q_ps"]),
               ("slicer_power_uw",    timing["power_uw"])]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
