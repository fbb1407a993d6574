# ----------------------------------------------------------------------------
# training_plot.py   deskew trace of one bit on the model
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

matplotlib.use("Agg")
import matplotlib.pyplot as plt      # noqa: E402
from PIL import Image                # noqa: E402

from model import case as model_case  # noqa: E402
from model import training            # noqa: E402


def trace(case, skew):
    """Codes visited by deskew in order, each with its error count, and the training's result."""
    link = model_case.link_of(case)
    bits = model_case.patterns()
    trims = training.calibrate_case(case)
    sampler = model_case.sampler_of(case, {slicer: trim.residual for slicer, trim in trims.items()}, skew)
    errors_at = training.scan_errors(link, sampler, bits["victim"], model_case.neighbour_patterns(link, bits))
    visits = []

    def recorded(code, previous=None):
        errors = errors_at(code, previous)
        visits.append((code, errors, previous is None))
        return errors

    return visits, training.deskew(recorded)


def main(case_path, output, skew_ps):
    case = json.loads(Path(case_path).read_text())
    visits, result = trace(case, skew_ps * 1e-12)
    steps = np.arange(len(visits))
    codes = np.array([code for code, _, _ in visits])
    errors = np.array([count for _, count, _ in visits])
    locks = np.array([lock for _, _, lock in visits])

    # Codes over the search, error counts below
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.6), dpi=100, sharex=True)
    upper.plot(steps, codes, color="tab:blue", linewidth=0.8, marker=".", markersize=3)
    upper.plot(steps[locks], codes[locks], "o", color="tab:red", markersize=4, label="lock attempt")
    for eye, colour in zip(result.eyes, ("tab:green", "tab:purple")):
        upper.axhline(eye.centre, color=colour, linewidth=0.8, linestyle="--",
                      label=f"eye centre {eye.centre:.2f}")
    upper.axhline(result.data_code, color="black", linewidth=0.8, label=f"data code {result.data_code}")
    upper.set_ylabel("scan code")
    upper.set_ylim(-2, 66)
    upper.legend(loc="upper right", fontsize=7, ncol=2)
    lower.bar(steps, errors, color=np.where(errors > 0, "tab:red", "tab:gray"), width=0.8)
    lower.set_ylabel("PRBS7 errors")
    lower.set_xlabel("step of the search")
    upper.set_title(f"Deskew on the model at {case.get('corner', '?')}, skew {skew_ps:+.1f} ps, "
                    f"{len(visits)} codes visited", fontsize=9)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)

    # Palette of 64 colours keeps the committed plot small
    Image.open(output).convert("RGB").quantize(colors=64).save(output, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: training_plot.py CASE_JSON OUTPUT.png [SKEW_PS]")
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]) if len(sys.argv) == 4 else 0.0)
