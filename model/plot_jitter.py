"""Plot of the jitter estimate by source.

    python3 -m model.plot_jitter RUN_FOLDER [--out FILE]

reads jitter.json from the run folder of the bench model (by default at tt) and writes
doc/plots/jitter_by_source.png.
"""

import argparse
import json
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.plot_jitter")
    parser.add_argument("run_folder")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "jitter_by_source.png"))
    arguments = parser.parse_args()
    with open(os.path.join(arguments.run_folder, "jitter.json")) as file:
        estimate = json.load(file)

    frequency = np.array(estimate["frequency_hz"])
    figure, axes = plot.subplots(figsize=(6, 4), dpi=100)
    total = np.zeros_like(frequency)
    for name, source in estimate["sources"].items():
        density = np.array(source["density_s2_per_hz"])
        total += density
        axes.loglog(frequency, np.sqrt(density) * 1e15,
                    label=f"{name}: {source['rms_ps']:.2f} ps (budget {source['budget_ps']} ps)")
    rms = np.sqrt(np.trapezoid(total, frequency)) * 1e12
    axes.loglog(frequency, np.sqrt(total) * 1e15, color="black", linewidth=1.5, label=f"sum: {rms:.2f} ps")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("edge-time noise density (fs/√Hz)")
    axes.set_title(f"Lane jitter estimate by source, {estimate['corner']}, {estimate['fin_mhz']:.0f} MHz, "
                   f"band {estimate['band']} (schematic)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
