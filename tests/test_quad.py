import os
import subprocess
import sys

import numpy as np
import pytest

import measure
import quad

PERIOD = 1.25e-9
START = 4e-9
END = 24e-9
BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def line_data(errors_ps, delay_error_ps=0.0, fall_skew_ps=40.0, stop=END + 1.5 * PERIOD):
    """Taps whose rising edges are spaced a quarter period plus errors_ps, on a line that is held
    at one level, with delay_error_ps added to the last stage.

    The falling edges lag the rising ones by fall_skew_ps more on every tap, so that reading
    falling edges gives other spacings.
    """
    errors = np.asarray(errors_ps, dtype=float) * 1e-12
    errors[-1] += delay_error_ps * 1e-12
    time = np.arange(0, stop, 2e-12)
    rises = [[] for _ in range(quad.TAPS)]
    for start in np.arange(0.3e-9, stop, PERIOD):
        edge = start
        rises[0].append(edge)
        for stage in range(1, quad.TAPS):
            edge += PERIOD / 4 + errors[stage - 1]
            rises[stage].append(edge)

    data = {"time": time}
    edge_time = 60e-12
    for tap in range(quad.TAPS):
        level = np.full(time.size, -1.0)
        for rise in rises[tap]:
            fall = rise + PERIOD / 2 + tap * fall_skew_ps * 1e-12
            up = np.clip((time - rise) / edge_time, -0.5, 0.5)
            down = np.clip((time - fall) / edge_time, -0.5, 0.5)
            level += 2 * (up - down)
        data[f"v(t{tap}p)"] = 0.5 + 0.25 * level
        data[f"v(t{tap}n)"] = 0.5 - 0.25 * level
    data["v(vctrl)"] = np.full(time.size, 0.95)
    data["v(period_probe)"] = np.full(time.size, PERIOD)
    data["v(start_probe)"] = np.full(time.size, START)
    data["v(end_probe)"] = np.full(time.size, END)
    return data


def write_wrdata(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "quad.py")], env=environment,
                          capture_output=True, text=True)


def test_known_spacings_are_read_with_their_signs():
    errors, delay_error, vctrl = quad.spacing_errors(line_data([6.0, -9.0, 1.0, 2.0]))
    assert errors == pytest.approx([6.0, -9.0, 1.0, 2.0], abs=0.2)
    assert delay_error == pytest.approx(0.0, abs=0.2)
    assert vctrl == pytest.approx(0.95)


def test_even_line_reads_zero():
    errors, delay_error, _ = quad.spacing_errors(line_data([0.0, 0.0, 0.0, 0.0]))
    assert errors == pytest.approx([0.0] * 4, abs=0.2)
    assert delay_error == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("delay_error_ps", [3.0, -4.0])
def test_line_delay_error_is_read_with_its_sign(delay_error_ps):
    errors, delay_error, _ = quad.spacing_errors(line_data([0.0] * 4, delay_error_ps))
    assert delay_error == pytest.approx(delay_error_ps, abs=0.2)
    assert errors[-1] == pytest.approx(delay_error_ps, abs=0.2)


def test_window_without_a_whole_chain_fails():
    data = line_data([0.0] * 4)
    data["v(start_probe)"][:] = END + 0.5 * PERIOD
    data["v(end_probe)"][:] = END + 0.6 * PERIOD
    with pytest.raises(measure.MeasureError, match="no edge passes"):
        quad.spacing_errors(data)


def test_run_that_stops_before_the_window_ends_fails():
    with pytest.raises(measure.MeasureError, match="before the end of the read window"):
        quad.spacing_errors(line_data([0.0] * 4, stop=END - PERIOD))


@pytest.mark.parametrize("values, worst", [
    ([3.0, -7.0, 1.0, 2.0], -7.0),
    ([-7.0, 3.0, 1.0, 2.0], -7.0),
    ([2.0, 1.0, 3.0, 7.0], 7.0),
    ([7.0, 1.0, 3.0, -2.0], 7.0),
])
def test_worst_keeps_its_sign_in_either_order(values, worst):
    assert quad.worst_signed(values) == worst


def test_post_script_prints_the_worst_spacing(tmp_path):
    write_wrdata(tmp_path / "quad.dat", line_data([-4.0, 11.0, -5.0, -2.0]))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["spacing_error_ps"]) == pytest.approx(11.0, abs=0.2)
    assert float(figures["spacing1_error_ps"]) == pytest.approx(-4.0, abs=0.2)
    assert float(figures["cpu_s"]) == 12.5


@pytest.mark.parametrize("delay_error_ps", [4.9, -4.9])
def test_trim_within_limit_passes(delay_error_ps):
    quad.check_trim(delay_error_ps)


@pytest.mark.parametrize("delay_error_ps", [5.2, -5.2])
def test_trim_off_by_more_than_five_ps_fails(delay_error_ps):
    with pytest.raises(measure.MeasureError, match="from one period"):
        quad.check_trim(delay_error_ps)


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "quad_garbled.dat")) as handle:
        (tmp_path / "quad.dat").write_text(handle.read())
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_column_fails(tmp_path):
    data = line_data([0.0] * 4)
    del data["v(t3n)"]
    write_wrdata(tmp_path / "quad.dat", data)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(t3n)" in result.stderr


def test_post_script_withholds_the_row_of_a_line_off_its_trim(tmp_path):
    write_wrdata(tmp_path / "quad.dat", line_data([1.0, -1.0, 0.0, 0.0], delay_error_ps=7.0))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "from one period" in result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["line_delay_error_ps"]) == pytest.approx(7.0, abs=0.2)
    assert "spacing_error_ps" not in figures
