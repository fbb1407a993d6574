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
    time = table[:, 0]
    unit = summary["unit_interval"]
    slicers = [("even", summary["node"], summary["samples"], "tab:blue")]
    if "odd_node" in summary:
        slicers.append(("odd", summary["odd_node"], summary["odd_samples"], "tab:orange"))

    # Two UI around every sample, each slicer on its own input
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    offsets = np.linspace(-unit, unit, 401)
    count = 0
    for label, node, samples, colour in slicers:
        volts = table[:, names.index(node)]
        for index, sample in enumerate(samples):
            axes.plot(offsets * 1e12, np.interp(sample + offsets, time, volts) * 1e3, color=colour,
                      linewidth=0.5, alpha=0.35, label=f"{label} slicer" if index == 0 else None)
        count += len(samples)
    axes.axhline(summary["vref"] * 1e3, color="tab:red", linewidth=0.8, label="Vref")
    axes.axvline(0, color="black", linewidth=0.8, linestyle="--", label="data phase")
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("slicer input (mV)")
    height = min(summary["height"], summary.get("odd_height", summary["height"]))
    width = min(summary["width"], summary.get("odd_width", summary["width"]))
    axes.set_title(f"Lane at {summary['corner']}, transistors: height {height * 1e3:.1f} mV, "
                   f"width {width / unit:.3f} UI, worse slicer, {count} samples", fontsize=9)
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
