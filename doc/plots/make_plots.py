import csv
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import measure

HERE = os.path.dirname(os.path.abspath(__file__))
RUNS = os.path.join(HERE, "..", "..", "build", "signoff", "dll", "spec")


def tuning_curves(line_folder, dline_folder, vdd, title):
    """The line_fit bench's curves, each level read at the period at which it locks, with the
    dline bench's held levels marked on them."""
    line = json.load(open(os.path.join(line_folder, "line.json")))
    rows = list(csv.DictReader(open(os.path.join(dline_folder, "dline.csv"))))
    figure, axes = plot.subplots(figsize=(6, 4), dpi=100)
    for code in range(5):
        color = f"C{code}"
        axes.plot(line["vctrl_v"], [delay / 1000 for delay in line["delay_ps"][code]], color=color,
                  label=f"band {code}")
        held = [(float(row["vctrl_v"]), float(row["delay_ps"])) for row in rows if int(row["code"]) == code]
        axes.plot([p[0] for p in held], [p[1] / 1000 for p in held], linestyle="none", marker="o",
                  markersize=3, color=color)
    for fraction in (0.44, 0.45, 0.66, 0.70):
        axes.axvline(fraction * vdd, color="grey", linewidth=0.6, linestyle=":")
    for period, label in ((1.25, "800 MHz"), (2.5, "400 MHz")):
        axes.axhline(period, color="black", linewidth=0.6, linestyle="--")
        axes.text(axes.get_xlim()[0], period, label, va="bottom", fontsize=8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("line delay t4 - t0 (ns)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "tuning_curves.png"))


def lock_transient(run_folder, vdd, period, title):
    wave = measure.read_wrdata(os.path.join(run_folder, "loop.txt"))
    time = wave["time"]
    release = measure.crossings(time, wave["v(preset)"], vdd / 2, "fall")[0]
    taps = [measure.crossings(time, wave[f"t{k}"], 0.0, "rise") for k in range(5)]
    starts, delays = measure.chained_delays(taps, period / 2)
    keep = starts >= release
    cycles = (starts[keep] - release) / period
    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot(cycles, (delays[keep] - period) * 1e12, marker=".", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.6)
    upper.set_ylabel("phase error at the taps (ps)")
    upper.set_title(title, fontsize=9)
    after = time >= release - 5 * period
    lower.plot((time[after] - release) / period, wave["v(vctrl)"][after])
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("reference cycles after release")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "lock_transient.png"))


def main():
    runs = sys.argv[1] if len(sys.argv) > 1 else RUNS
    tuning_curves(os.path.join(runs, "line_fit", "tt"), os.path.join(runs, "dline", "tt"), 1.8,
                  "line_fit (lines) and dline (held levels, dots) at tt, schematic")
    lock_transient(os.path.join(runs, "loop", "tt_fin_mhz_800"), 1.8, 1.25e-9,
                   "loop bench at tt, 800 MHz, schematic: release from VC_PRE to lock")


if __name__ == "__main__":
    main()
