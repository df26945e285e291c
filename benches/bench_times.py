import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure


def bench_times(folder):
    """CPU seconds of every ngspice run below folder that reports them, keyed by the run's folder."""
    times = {}
    for root, _, files in os.walk(folder):
        if "run.log" not in files:
            continue
        try:
            times[os.path.relpath(root, folder)] = measure.analysis_seconds(root)
        except measure.MeasureError:
            continue
    return times


def main():
    folder = sys.argv[1]
    if not os.path.isdir(folder):
        print(f"bench_times: no folder {folder}", file=sys.stderr)
        return 1
    times = bench_times(folder)
    if not times:
        print(f"bench_times: no ngspice run below {folder}", file=sys.stderr)
        return 1
    print("CPU seconds of each bench run:")
    for run in sorted(times):
        print(f"  {run:60s} {times[run]:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
