import glob
import math
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

CONFIG = "signoff/dll.toml"
BENCH = "loop_mismatch"
SEED = 1
SAMPLES = 5
FIGURES = ("spe_ps", "spacing1_error_ps", "spacing2_error_ps", "spacing3_error_ps",
           "spacing4_error_ps", "cpu_s")
# an unlocked sample prints none of these, and the table shows it as a miss
LOCK_FIGURES = ("pfd_error_ps", "settle_cycles", "lane_phase_error_max_lsb")
LINE = re.compile(r"^(\w+) = (\S+)$")


def samples_config():
    """The loop bench under a name that no row holds, so that signoff sim runs only the samples
    and not also the nominal run that the rows ask for. It runs the whole settling on transistors."""
    with open(CONFIG, "rb") as file:
        benches = {bench["name"]: bench for bench in tomllib.load(file)["bench"]}
    if "loop" not in benches or "cell" not in benches["loop"]:
        raise measure.MeasureError(f"{CONFIG} has no loop bench with its cells")
    cells = ", ".join(f'"{cell}"' for cell in benches["loop"]["cell"])
    return (f'include = "{CONFIG}"\n\n[[bench]]\nname = "{BENCH}"\n'
            f'command = "python3 benches/loop.py settling"\ncell = [{cells}]\nminutes = 60\n')


def read_figures(path):
    """The `name = number` lines of one run's log."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise measure.MeasureError(f"{path}: {line.strip()!r} is not a finite number")
            figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
    return figures


def sample_runs(spec_folder, samples):
    """Sample number and log of each loop run under spec_folder, one for each sample."""
    runs = []
    for path in sorted(glob.glob(os.path.join(spec_folder, BENCH, "*_sample_*", "command.log"))):
        sample = re.search(r"_sample_(\d+)$", os.path.dirname(path)).group(1)
        runs.append((int(sample), path))
    if len(runs) != samples:
        raise measure.MeasureError(f"{len(runs)} loop samples under {spec_folder}, {samples} expected")
    return runs


def shown(value, width, decimals):
    return f"{'miss':>{width}}" if value is None else f"{value:{width}.{decimals}f}"


def table(runs):
    """The result file's text from (sample, figures) pairs."""
    spacing_names = [f"spacing{k}_error_ps" for k in range(1, 5)]
    lines = [
        "Closed loop on transistors (schematic) at tt, 800 MHz, under fixed-seed mismatch,",
        f"from benches/mismatch_loop.py: the loop bench by signoff sim --corner tt --at fin_mhz=800",
        f"--samples {SAMPLES} --seed {SEED}.",
        "",
        f"{'sample':>8} {'spe_ps':>8} {'pfd_ps':>8} {'sp1_ps':>8} {'sp2_ps':>8} {'sp3_ps':>8} "
        f"{'sp4_ps':>8} {'settle':>7} {'lane_lsb':>9} {'cpu_s':>7}",
    ]
    for sample, figures in runs:
        pfd, settle, lane = (figures.get(name) for name in LOCK_FIGURES)
        lines.append(
            f"{sample:>8d} {figures['spe_ps']:8.1f} {shown(pfd, 8, 1)} "
            + " ".join(f"{figures[name]:8.1f}" for name in spacing_names)
            + f" {shown(settle, 7, 0)} {shown(lane, 9, 2)} {figures['cpu_s']:7.0f}")
    spe = [figures["spe_ps"] for _, figures in runs]
    spacings = [figures[name] for _, figures in runs for name in spacing_names]
    unlocked = [sample for sample, figures in runs if "settle_cycles" not in figures]
    lines += [
        "",
        f"samples not locked within the run: {' '.join(map(str, unlocked)) or 'none'}",
        f"worst static phase error: {max(spe, key=abs):.1f} ps (limit 60 ps)",
        f"worst in-loop spacing error: {max(spacings, key=abs):.1f} ps (limit 20 ps)",
        f"CPU time of the five runs: {sum(figures['cpu_s'] for _, figures in runs):.0f} s",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        raise measure.MeasureError("usage: mismatch_loop.py OUT_FOLDER RESULT_FILE [CORES]")
    out_folder, result_file = argv[1], argv[2]
    cores = argv[3] if len(argv) == 4 else "1"

    # signoff sim empties its out folder, so the configuration goes beside it.
    config = out_folder.rstrip("/") + ".toml"
    with open(config, "w") as output:
        output.write(samples_config())

    # A failing sample still leaves its log, so the return code is read through the figures.
    subprocess.run(["signoff", "sim", config, BENCH, "--corner", "tt", "--at", "fin_mhz=800",
                    "-j", cores, "--samples", str(SAMPLES), "--seed", str(SEED), "--out", out_folder],
                   check=False)
    runs = [(sample, read_figures(path))
            for sample, path in sample_runs(os.path.join(out_folder, "spec"), SAMPLES)]
    text = table(runs)
    with open(result_file, "w") as output:
        output.write(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except measure.MeasureError as error:
        print(f"mismatch_loop: {error}", file=sys.stderr)
        sys.exit(1)
