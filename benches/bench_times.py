import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure


def bench_times(folder):
    """CPU seconds of every ngspice run below folder, keyed by the run's folder.

    A run whose log gives no time raises MeasureError, so that a bench that stopped early is
    never left out of the table.
    """
    times = {}
    for root, _, files in os.walk(folder):
        if "run.log" in files:
            times[os.path.relpath(root, folder)] = measure.analysis_seconds(root)
    return times


def main():
    folder = sys.argv[1]
    if not os.path.isdir(folder):
        print(f"bench_times: no folder {folder}", file=sys.stderr)
        return 1
    try:
        times = bench_times(folder)
    except measure.MeasureError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    if not times:
        print(f"bench_times: no ngspice run below {folder}", file=sys.stderr)
        return 1
    print("CPU seconds of each bench run:")
    for run in sorted(times):
        print(f"  {run:60s} {times[run]:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
