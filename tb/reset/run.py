import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FIGURES = ("checks", "unknown_outputs", "preset_missing")


class BenchError(Exception):
    pass


def parse(text):
    """Figures of the reset testbench's log, which must hold each once and end at $finish."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("the testbench printed no " + ", ".join(missing))
    if "$finish called" not in text:
        raise BenchError("the testbench did not reach its end")
    if figures["checks"] < 1:
        raise BenchError("the testbench checked nothing")
    return figures


def run(rtl_folder, work_folder):
    sources = sorted(os.path.join(rtl_folder, name) for name in os.listdir(rtl_folder) if name.endswith(".sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {rtl_folder}")
    image = os.path.join(work_folder, "reset_tb.vvp")
    compile_step = subprocess.run(
        ["iverilog", "-g2012", "-o", image, *sources, os.path.join(ROOT, "tb", "reset", "reset_tb.sv")],
        capture_output=True, text=True)
    if compile_step.returncode != 0:
        raise BenchError("iverilog failed:\n" + compile_step.stdout + compile_step.stderr)
    simulation = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=120)
    log = simulation.stdout + simulation.stderr
    with open(os.path.join(work_folder, "reset.log"), "w") as handle:
        handle.write(log)
    if simulation.returncode != 0:
        raise BenchError("vvp failed:\n" + log)
    for line in log.splitlines():
        if line.startswith("miss "):
            print(line)
    return parse(log)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory(prefix="reset_") as scratch:
        try:
            figures = run(arguments.rtl, os.environ.get("SIGNOFF_DIR") or scratch)
        except (BenchError, OSError, subprocess.TimeoutExpired) as error:
            print(f"reset bench failed to run: {error}", file=sys.stderr)
            return 2
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 1 if figures["unknown_outputs"] or figures["preset_missing"] else 0


if __name__ == "__main__":
    sys.exit(main())
