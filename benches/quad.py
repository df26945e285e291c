import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

TAPS = 5
TRIM_LIMIT_PS = 5.0


def stage_edges(time, taps, period):
    """Rising edges of taps t0 to t4 followed stage by stage.

    taps holds (vp, vn) for each tap. Each t0 edge takes the first t1 edge after it, and so on
    to t4, and a chain is kept only if every step is shorter than half a period. Returns an
    array of shape (chains, 5) of edge times in seconds.
    """
    if len(taps) != TAPS:
        raise measure.MeasureError(f"need {TAPS} taps, got {len(taps)}")
    edges = [measure.differential_crossings(time, vp, vn, "rise") for vp, vn in taps]
    chain = edges[0].copy()
    rows = [chain]
    complete = np.ones(chain.size, dtype=bool)
    for later in edges[1:]:
        if later.size == 0:
            raise measure.MeasureError("a tap has no rising edge")
        index = np.searchsorted(later, chain, side="right")
        found = index < later.size
        following = np.where(found, later[np.minimum(index, later.size - 1)], np.inf)
        complete &= found & (following - chain < period / 2)
        chain = np.where(complete, following, chain)
        rows.append(chain)
    chains = np.stack(rows, axis=1)[complete]
    if chains.shape[0] < 2:
        raise measure.MeasureError("fewer than two edges pass through the whole line")
    return chains


def read_settled(chains, first, last):
    """Mean spacings t1 - t0 to t4 - t3 over the chains whose t0 edge lies in [first, last).

    Returns (middle of the window's chains in s, spacings in s)."""
    chains = chains[(chains[:, 0] >= first) & (chains[:, 0] < last)]
    if chains.shape[0] < 1:
        raise measure.MeasureError(f"no edge passes through the whole line between {first:g} and {last:g} s")
    spacings = np.diff(chains, axis=1).mean(axis=0)
    moment = float(((chains[:, 0] + chains[:, -1]) / 2).mean())
    return moment, spacings


def worst_signed(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise measure.MeasureError("no values to pick from")
    return float(values[int(np.argmax(np.abs(values)))])


def spacing_errors(data):
    """Spacing errors in ps, line delay error over the read window in ps, and vctrl there."""
    time = data["time"]
    period = float(np.median(data["v(period_probe)"]))
    start = float(np.median(data["v(start_probe)"]))
    end = float(np.median(data["v(end_probe)"]))
    if not (0 < period and 0 < start < end):
        raise measure.MeasureError(f"timing probes out of order: period {period}, start {start}, end {end}")
    if time[-1] < end:
        raise measure.MeasureError("the run stops before the end of the read window")
    taps = [(data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(TAPS)]
    chains = stage_edges(time, taps, period)

    moment, spacings = read_settled(chains, start, end)
    errors_ps = (spacings - period / 4) * 1e12
    delay_error_ps = (spacings.sum() - period) * 1e12
    return errors_ps, delay_error_ps, float(np.interp(moment, time, data["v(vctrl)"]))


def check_trim(delay_error_ps):
    if not abs(delay_error_ps) <= TRIM_LIMIT_PS:
        raise measure.MeasureError(
            f"the spacings at the trimmed level add up to {delay_error_ps:.2f} ps from one period, "
            f"more than {TRIM_LIMIT_PS} ps")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.read_wrdata(os.path.join(folder, "quad.dat"))
    names = [f"v(t{k}{side})" for k in range(TAPS) for side in "pn"]
    for name in names + ["v(vctrl)", "v(period_probe)", "v(start_probe)", "v(end_probe)"]:
        if name not in data:
            raise measure.MeasureError(f"quad.dat has no column {name}")

    errors_ps, delay_error_ps, vctrl = spacing_errors(data)
    for stage, error in enumerate(errors_ps, 1):
        measure.emit(f"spacing{stage}_error_ps", error)
    measure.emit("line_delay_error_ps", delay_error_ps)
    measure.emit("vctrl_read", vctrl)
    measure.emit("cpu_s", measure.analysis_seconds(folder))
    check_trim(delay_error_ps)
    measure.emit("spacing_error_ps", worst_signed(errors_ps))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)
