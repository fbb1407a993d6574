# ----------------------------------------------------------------------------
# model/case.py   link and sampler of one corner's model case
# ----------------------------------------------------------------------------

import numpy as np

from model import link as link_model
from model import prbs

TRIM_BITS = 6
SEEDS     = {"victim": 0b1111111, "ne1": 0b1010110, "ne3": 0b0110011}
PATTERN   = 2 * 127 + 16     # bits of each training pattern

REQUIRED = ("unit_interval", "time", "rise", "fall", "neighbour_rise", "neighbour_fall", "vref",
            "data_delay", "duty_error", "sampling_instant", "path_offset", "trim_lsb", "offsets")


def check(case):
    """The case as given, after checking that every field that the model reads is there."""
    if not isinstance(case, dict):
        raise ValueError(f"a model case is a dict, got {type(case).__name__}")
    missing = [key for key in REQUIRED if key not in case]
    if missing:
        raise ValueError("model case lacks " + ", ".join(missing))
    if set(case["offsets"]) != {"even", "odd", "scan"}:
        raise ValueError(f"model case offsets must be even, odd and scan, got {sorted(case['offsets'])}")
    return case


# ============================================================================
# Link and sampler
# ============================================================================

def link_of(case):
    case = check(case)
    return link_model.Link(np.asarray(case["time"]), np.asarray(case["rise"]), np.asarray(case["fall"]),
                           neighbour_rise=tuple(np.asarray(r) for r in case["neighbour_rise"]),
                           neighbour_fall=tuple(np.asarray(f) for f in case["neighbour_fall"]),
                           unit_interval=case["unit_interval"])


def odd_duty(case):
    """The odd slicer's delay error of a case, s, one figure or one a code.

    The odd slicer fires on ckb's rise. The case's settled delay of that rise
    places it where the case has one, since the lane holds its code and its
    duty loop settles. Else each code's own duty error does, read two periods
    after a code step, and else the one figure of the case.
    """
    duty = case.get("odd_delay_error", case.get("duty_per_code", case["duty_error"]))
    return np.asarray(duty) if np.ndim(duty) else float(duty)


def sampler_of(case, residuals, skew=0.0):
    """Sampler of a bit whose data arrive skew later, with the residual offsets after trim."""
    case = check(case)
    return link_model.Sampler(data_delay=np.asarray(case["data_delay"]),
                              sampling_instant=case["sampling_instant"],
                              scan_sampling_instant=case.get("scan_sampling_instant"),
                              path_offset=case["path_offset"] - skew, vref=case["vref"],
                              duty_error=odd_duty(case),
                              even_offset=residuals["even"], odd_offset=residuals["odd"],
                              scan_offset=residuals["scan"], unit_interval=case["unit_interval"])


def patterns(count=PATTERN):
    """PRBS7 of the victim and of each neighbour, one bit a UI."""
    return {name: prbs.generate(count, 7, seed) for name, seed in SEEDS.items()}


def neighbour_patterns(link, bits):
    """The neighbours' patterns for as many neighbours as the link has responses."""
    return tuple(bits[name] for name in ("ne1", "ne3"))[:len(link.neighbour_rise)]
