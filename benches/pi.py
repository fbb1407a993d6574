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
    trial = os.environ
    settings = dict(max_step=trial.get("PI_TRIAL_MAX_STEP", curve_runs.MAX_STEP),
                    reads=int(trial.get("PI_TRIAL_READS", curve_runs.READS)),
                    runs=int(trial.get("PI_TRIAL_RUNS", curve_runs.RUNS)),
                    interpolators=int(trial.get("PI_TRIAL_INTERPOLATORS", curve_runs.INTERPOLATORS)),
                    start=float(trial.get("PI_TRIAL_START", curve_runs.START)),
                    settle_ics=trial.get("PI_TRIAL_ICS", "1") == "1")
    print("trial_settings = " + " ".join(f"{key}:{value}" for key, value in settings.items()))
    curve = curve_runs.measure(corner, folder / "pi", steps, hold=hold * curve_runs.PERIOD, **settings)
    for name, value in measure.curve_figures(curve.delays, curve.duty, curve.phases).items():
        print(f"{name} = {value:.6g}")
    for name, value in clock_path.path_figures(curve.path, curve.pad, curve.delays[0]).items():
        print(f"{name} = {value:.6g}")

    # Trial: each code's reads, and the figures of the first read alone
    print("trial_delays_ps = " + " ".join(f"{value:.4f}" for value in curve.delays))
    for count in range(curve.rises.shape[1]):
        print(f"trial_rises{count}_ps = " + " ".join(f"{value:.4f}" for value in curve.rises[:, count]))
    print("trial_duty_ps = " + " ".join(f"{value:.4f}" for value in curve.duty))
    for row in curve.phases:
        print("trial_phases_ps = " + " ".join(f"{value:.4f}" for value in row))
    print(f"trial_spread_max_ps = {max(curve.spread):.4f}")
    for name, value in measure.curve_figures(curve.rises[:, 0], curve.duty, curve.phases).items():
        print(f"trial_first_read_{name} = {value:.6g}")

    # Cost
    for part, minutes in cpu_split(folder).items():
        print(f"cpu_{part}_minutes = {minutes:.4g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


if __name__ == "__main__":
    main()
