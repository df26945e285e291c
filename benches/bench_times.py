import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

ALLOCATION = os.path.join(os.path.dirname(os.path.abspath(__file__)), "bench_allocation.csv")
COLUMNS = ["run", "sections", "cycles", "cost_s", "cost_from"]
RUN_LIMIT_S = 600.0
TOTAL_LIMIT_S = 6000.0


def bench_times(folder):
    """CPU seconds of every ngspice run below folder, keyed by the run's folder.

    A run whose log gives no time raises MeasureError, so that a bench that stopped early is
    never left out of the table.
    """
    times = {}
    for root, _, files in os.walk(folder):
        if "run.log" in files:
            times[os.path.relpath(root, folder).replace(os.sep, "/")] = measure.analysis_seconds(root)
    return times


def _positive(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{path} line {line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"{path} line {line}: {name} {text!r} is not positive")
    return value


def read_allocation(path=ALLOCATION):
    """Allocation in CPU seconds of each run, as cost per section-cycle times sections times cycles.

    Every row must be whole, no run may be given twice, and the allocations together may not
    pass the limit of all runs.
    """
    try:
        text = open(path, newline="").read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != COLUMNS:
        raise measure.MeasureError(f"{path} does not begin with the columns {','.join(COLUMNS)}")
    allocation = {}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS) or not all(cell.strip() for cell in row):
            raise measure.MeasureError(f"{path} line {line}: expected {len(COLUMNS)} filled cells")
        run = row[0].strip()
        if run in allocation:
            raise measure.MeasureError(f"{path} line {line}: run {run} is given twice")
        seconds = 1.0
        for name, cell in zip(COLUMNS[1:4], row[1:4]):
            seconds *= _positive(path, line, name, cell)
        allocation[run] = seconds
    if not allocation:
        raise measure.MeasureError(f"{path} allocates no run")
    total = sum(allocation.values())
    if total > TOTAL_LIMIT_S:
        raise measure.MeasureError(
            f"{path} allocates {total:.0f} s in all, over {TOTAL_LIMIT_S:.0f} s")
    return allocation


def report(times, allocation):
    """Lines of each run's CPU against its allocation and of the sum against the whole limit.

    A run over its allocation is marked, and so is a run over the limit of one run. A run missing
    from the table, or a table row with no run, raises MeasureError, because the sum would then
    not be that of the whole run.
    """
    unknown = sorted(set(times) - set(allocation))
    if unknown:
        raise measure.MeasureError(f"no allocation for the run {', '.join(unknown)}")
    absent = sorted(set(allocation) - set(times))
    if absent:
        raise measure.MeasureError(f"no run for the allocation {', '.join(absent)}")
    lines = [f"  {'run':40s} {'cpu_s':>9s} {'allocated':>9s}"]
    for run in sorted(times):
        marks = []
        if times[run] > allocation[run]:
            marks.append("over")
        if times[run] > RUN_LIMIT_S:
            marks.append(f"over {RUN_LIMIT_S:.0f} s")
        mark = "".join(f"  {text}" for text in marks)
        lines.append(f"  {run:40s} {times[run]:9.1f} {allocation[run]:9.1f}{mark}")
    total = sum(times.values())
    mark = "  over" if total > TOTAL_LIMIT_S else ""
    lines.append(f"  {'all runs':40s} {total:9.1f} {TOTAL_LIMIT_S:9.1f}{mark}")
    return lines


def allocation_rows(times, source):
    """Rows of an allocation table that gives each run the same share of its measured cpu_s,
    the largest share in thousandths that keeps all runs within the limit of all runs."""
    if not times:
        raise measure.MeasureError("no run to allocate")
    total = sum(times.values())
    share = min(1.0, math.floor(TOTAL_LIMIT_S / total * 1000) / 1000)
    note = (f"written by benches/bench_times.py --allocate from the whole cpu_s of the run in {source}; "
            "cycles is the share of that run which the limit of all runs leaves")
    return [COLUMNS] + [[run, "1", f"{share:g}", f"{times[run]:.1f}", note] for run in sorted(times)]


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--allocate":
        try:
            times = bench_times(sys.argv[2])
            rows = allocation_rows(times, sys.argv[3])
        except measure.MeasureError as error:
            print(f"bench_times: {error}", file=sys.stderr)
            return 1
        with open(sys.argv[4], "w", newline="") as file:
            csv.writer(file, lineterminator="\n").writerows(rows)
        return 0
    if len(sys.argv) not in (2, 3):
        print("usage: bench_times.py RUN_FOLDER [ALLOCATION]\n"
              "       bench_times.py --allocate RUN_FOLDER SOURCE ALLOCATION", file=sys.stderr)
        return 1
    folder = sys.argv[1]
    if not os.path.isdir(folder):
        print(f"bench_times: no folder {folder}", file=sys.stderr)
        return 1
    try:
        allocation = read_allocation(sys.argv[2] if len(sys.argv) == 3 else ALLOCATION)
        times = bench_times(folder)
        if not times:
            raise measure.MeasureError(f"no ngspice run below {folder}")
        lines = report(times, allocation)
    except measure.MeasureError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("CPU seconds of each bench run against its allocation:")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
