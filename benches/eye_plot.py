# ----------------------------------------------------------------------------
# eye_plot.py   eye of a lane run at the slicer input
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402


def main(run_folder, output):
    summary = json.loads((Path(run_folder) / "eye.json").read_text())
    table = np.loadtxt(summary["data"], skiprows=1)
    names = Path(summary["data"]).read_text().split("\n", 1)[0].split()
    time, volts = table[:, 0], table[:, names.index(summary["node"])]
    unit = summary["unit_interval"]
    samples = np.asarray(summary["samples"])

    # Two UI around every sample, sample at the centre
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    offsets = np.linspace(-unit, unit, 401)
    for sample in samples:
        axes.plot(offsets * 1e12, np.interp(sample + offsets, time, volts) * 1e3, color="tab:blue",
                  linewidth=0.5, alpha=0.35)
    axes.axhline(summary["vref"] * 1e3, color="tab:red", linewidth=0.8, label="Vref")
    axes.axvline(0, color="black", linewidth=0.8, linestyle="--", label="data phase")
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"Lane at {summary['corner']}, transistors: height {summary['height'] * 1e3:.1f} mV, "
                   f"width {summary['width'] / unit:.3f} UI, {samples.size} samples", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)

    # Palette of 64 colours keeps the committed plot small
    image = Image.open(output).convert("RGB").quantize(colors=64)
    image.save(output, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: eye_plot.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
