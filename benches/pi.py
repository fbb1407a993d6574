# ----------------------------------------------------------------------------
# pi.py   interpolator curve outside the sign-off run
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blockruns import link as link_runs                  # noqa: E402
from blockruns import pi as curve_runs                   # noqa: E402
from measure import clock_path, pi as measure            # noqa: E402
from spice import Corner, SimulationError, cpu_minutes, cpu_split  # noqa: E402


def header_temperature(corner):
    """The header's .temp, which must be the corner's temperature."""
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)", corner.header.read_text())
    if len(found) != 1 or float(found[0]) != corner.temp:
        raise SimulationError(f"{corner.header}: .temp {found} against SIGNOFF_TEMP {corner.temp:g}")
    return corner.temp


def hold_periods(environment=None):
    """Periods that each code is held, 2 unless PI_HOLD_PERIODS sets more (make duty-held)."""
    environment = os.environ if environment is None else environment
    asked = environment.get("PI_HOLD_PERIODS", "2")
    if not asked.isdigit() or int(asked) < 2:
        raise SimulationError(f"PI_HOLD_PERIODS={asked!r} is not a whole number of at least 2")
    return int(asked)


def main():
    corner = Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/pi"))
    hold = hold_periods()
    print(f"hold_periods = {hold}")
    print(f"temperature_c = {header_temperature(corner):g}")

    # Far-end clock from the corner's own step responses
    levels = link_runs.levels(corner, folder / "levels")
    steps = link_runs.responses(corner, folder / "link", levels.vref)

    # Curve behind the clock tree
    curve = curve_runs.measure(corner, folder / "pi", steps, hold=hold * curve_runs.PERIOD)
    for name, value in measure.curve_figures(curve.delays, curve.duty, curve.phases).items():
        print(f"{name} = {value:.6g}")
    for name, value in clock_path.path_figures(curve.path, curve.pad, curve.delays[0]).items():
        print(f"{name} = {value:.6g}")

    # Cost
    for part, minutes in cpu_split(folder).items():
        print(f"cpu_{part}_minutes = {minutes:.4g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


if __name__ == "__main__":
    main()
