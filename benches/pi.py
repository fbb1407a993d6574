# ----------------------------------------------------------------------------
# pi.py   interpolator codes, monotonicity and INL through the clock lane
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blockruns import pi as block                        # noqa: E402
from measure import clock_path, pi as measure            # noqa: E402
from spice import Corner, SimulationError, cpu_minutes   # noqa: E402

PHASES = ("i", "q", "ib", "qb")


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
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/pi")) / "pi"
    hold = hold_periods()
    figures = block.measure_stepped(corner, folder, max_step="1p", path=True, hold=hold * block.PERIOD)
    print(f"hold_periods = {hold}")

    # Code curve
    delays = np.array([entry["delay"] for entry in figures])
    print(f"codes = {measure.code_count(delays)}")
    print(f"periods = {measure.periods_covered(delays):.4f}")
    print(f"nonmonotonic_steps = {measure.nonmonotonic_steps(delays)}")
    print(f"inl_ps = {measure.inl(delays):.3f}")
    steps = measure.wrapped_steps(delays)
    print(f"step_min_ps = {np.min(steps):.3f}")
    print(f"step_max_ps = {np.max(steps):.3f}")

    # Clock at code 0 and duty cycle
    print(f"tphase_ps = {delays[0]:.3f}")
    duty = max((entry["duty"] for entry in figures), key=abs)
    print(f"dcd_ps = {abs(duty):.3f}")
    print(f"dcd_signed_ps = {duty:.3f}")

    # Quadrature at the interpolator inputs
    worst = max(figures, key=lambda entry: measure.spacing_error(entry["phases"]))
    print(f"quad_error_ps = {measure.spacing_error(worst['phases']):.3f}")
    spacing = np.mod(np.roll(worst["phases"], -1) - worst["phases"], measure.PERIOD)
    for first, second, value in zip(PHASES, PHASES[1:] + PHASES[:1], spacing):
        print(f"spacing_{first}_{second}_ps = {value:.3f}")

    # Receive clock path, pad to ck at code 0
    path = figures[0]["path"]
    total = clock_path.path_total(path)
    print(f"temperature_c = {header_temperature(corner):g}")
    for name, value in path:
        print(f"clock_path_{name}_ps = {value:.3f}")
    print(f"clock_path_ps = {total:.3f}")
    clock_path.phase_check(figures[0]["pad"], total, delays[0])
    print(f"cpu_minutes = {cpu_minutes():.3g}")


if __name__ == "__main__":
    main()
