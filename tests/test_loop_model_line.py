import json
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import loop_model
import measure
from model import fit as model_fit
from model.loop import load_fit

VDD = 1.8

NETLIST = """.subckt dll_stage inp inn outp outn vctrl vbp b3 b4 b5 b6 vdd vss
r1 inp outp 1k
.ends dll_stage
.subckt dll_interp a0p a0n a180p a180n b90p b90n b270p b270n sela selb w1 w0 outp outn vctrl vdd vss
xpair_a outp a0p tail_a tail_a sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
.ends dll_interp
"""


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST + ".subckt dll_tapload inp inn vctrl vdd vss\n.ends dll_tapload\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    return path


class FlatFit:
    """A fitted line of one delay at every level of every band."""

    def __init__(self, delay):
        self.delay_s = delay

    def delay(self, band, vctrl):
        return self.delay_s


class SlopedFit:
    """A fitted line whose delay falls from 3 ns at 0.7 V by 4 ns a volt, in every band."""

    def delay(self, band, vctrl):
        return 3e-9 - (vctrl - 0.7) * 4e-9


def test_each_level_is_read_after_its_settling_time():
    for band in range(5):
        period = 1e-6 / loop_model.band_frequency_mhz(band)
        steps = loop_model.line_steps(band, [period] * len(loop_model.LINE_FRACTIONS))
        assert [fraction for fraction, _, _ in steps] == list(loop_model.LINE_FRACTIONS)
        for index, (fraction, _, periods) in enumerate(steps[1:], start=1):
            lower = fraction < loop_model.FRACTION_KNEE
            settle = (loop_model.LOWER_SETTLE if lower else loop_model.UPPER_SETTLE)[band]
            # the last edge of a level enters the line (periods − 1) periods after its step
            assert (periods - 1) * period >= settle - 1e-15
            assert (periods - 2) * period < settle
    # band 4 at 800 MHz: 6.5 ns below the knee is six periods, and the read edge a seventh
    fractions = len(loop_model.LINE_FRACTIONS)
    assert [cycles for _, _, cycles in loop_model.line_steps(4, [1.25e-9] * fractions)] == [4, 4, 4, 7, 7, 7, 7, 7, 7]
    assert [cycles for _, _, cycles in loop_model.line_steps(0, [2.5e-9] * fractions)] == [4, 4, 4, 5, 5, 5, 5, 5, 5]


def test_line_periods_follow_the_fit_within_the_input_rates():
    periods = loop_model.line_periods(SlopedFit(), 2, VDD)
    expected = [min(max(3e-9 - (fraction * VDD - 0.7) * 4e-9, 1.25e-9), 2.5e-9)
                for fraction in loop_model.LINE_FRACTIONS]
    assert periods == pytest.approx(expected)
    assert periods[0] == pytest.approx(1.25e-9) and periods[-1] == pytest.approx(2.5e-9)
    assert any(1.25e-9 < period < 2.5e-9 for period in periods)


def pwl_points(deck, source):
    found = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)", deck, re.MULTILINE)
    values = np.array([float(value) for value in found.group(1).split()])
    return values[0::2], values[1::2]


def test_line_deck_steps_vctrl_just_before_input_edges(netlist):
    band = 4
    period = 1.25e-9
    fit = FlatFit(period)
    deck = loop_model.line_deck(band, VDD, fit)
    times, levels = pwl_points(deck, "vctrl")
    steps = loop_model.line_steps(band, loop_model.line_periods(fit, band, VDD))
    # the line starts from its operating point at the top level and the full supply
    assert levels[0] == pytest.approx(0.75 * VDD)
    assert re.search(rf"^vsupply vdd 0 {VDD:g}$", deck, re.MULTILINE)
    edge = loop_model.LINE_START
    for k, ((fraction, _, periods), (following, _, _)) in enumerate(zip(steps, steps[1:])):
        edge += periods * period
        start, end = times[1 + 2 * k], times[2 + 2 * k]
        assert levels[1 + 2 * k] == pytest.approx(fraction * VDD, abs=1e-5)
        assert levels[2 + 2 * k] == pytest.approx(following * VDD, abs=1e-5)
        # each step ends before the input edge that opens the next level
        assert edge - 100e-12 < start < end < edge
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.MULTILINE).group(1))
    assert edge + steps[-1][2] * period - 100e-12 < stop < edge + steps[-1][2] * period
    assert "dll_interp_static" not in deck


def test_line_deck_clock_takes_each_level_period(netlist):
    fit = SlopedFit()
    deck = loop_model.line_deck(2, VDD, fit)
    steps = loop_model.line_steps(2, loop_model.line_periods(fit, 2, VDD))
    times, values = pwl_points(deck, "vclock_p")
    grid = np.arange(0, times[-1], 1e-12)
    rises = measure.crossings(grid, np.interp(grid, times, values), 0.6, "rise")
    expected = np.concatenate([np.full(cycles, period) for _, period, cycles in steps])
    assert rises.size == expected.size
    assert np.diff(rises) == pytest.approx(expected[:-1], abs=2e-12)
    negative_times, negative = pwl_points(deck, "vclock_n")
    assert negative == pytest.approx(1.2 - values)
    step = float(re.search(r"^\.tran (\S+)", deck, re.MULTILINE).group(1))
    assert step == pytest.approx(min(period for _, period, _ in steps) / 30, rel=1e-3)


def settling_line(path, period, levels, true_delay, early_error):
    """A line whose first edges after each vctrl step are early_error off and whose last
    edge of a level has the level's true delay."""
    edges_per_level = 5
    time = np.arange(0, period * edges_per_level * levels.size, period / 200)
    level = np.minimum((time // (edges_per_level * period)).astype(int), levels.size - 1)
    vctrl = levels[level]
    edge_index = np.floor(time / period)
    last = (edge_index % edges_per_level) == edges_per_level - 1
    delay = np.where(last, true_delay(vctrl), true_delay(vctrl) * (1 + early_error))
    stage = (delay - 20e-12) / 4
    phase = time - edge_index * period
    columns = [time]
    for lag in (np.zeros_like(stage), stage + 20e-12, 2 * stage + 20e-12):
        columns.append(0.3 * np.sin(2 * np.pi * (phase - lag) / period))
    columns.append(vctrl)
    with open(path, "w") as file:
        file.write("time t0 t1 t2 v(vctrl)\n")
        for row in zip(*columns):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_line_curve_reads_the_settled_last_edge_of_each_level(tmp_path):
    period = 2.5e-9
    levels = np.array([1.35, 1.2, 1.05, 0.9])

    def true_delay(vctrl):
        return (1500 + 1000 * (1.35 - vctrl)) * 1e-12

    settling_line(tmp_path / "line", period, levels, true_delay, 0.2)
    grid, delays = model_fit.line_curve(str(tmp_path / "line"), period, VDD)
    assert np.allclose(grid, levels[::-1], atol=1e-3)
    assert np.allclose(delays * 1e12, true_delay(grid) * 1e12, rtol=0.01, atol=0)


def test_agree_takes_the_committed_fit_of_its_corner_and_supply():
    fit = loop_model.committed_fit("tt", load_fit("tt").vdd)
    assert fit.corner == "tt"
    with pytest.raises(measure.MeasureError):
        loop_model.committed_fit("tt", 1.71)
    with pytest.raises(ValueError):
        loop_model.committed_fit("nokit", VDD)


def test_agree_skips_the_block_decks(tmp_path, monkeypatch):
    called = {}
    monkeypatch.setattr(loop_model, "measure_blocks", lambda *args: called.setdefault("blocks", True))
    monkeypatch.setattr(loop_model, "agree_rows", lambda folder, vdd, fit: called.setdefault("fit", fit))
    monkeypatch.setattr(sys, "argv", ["loop_model.py", "agree"])
    committed = load_fit("ss_hot")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "ss_hot"),
                        ("SIGNOFF_VDD", str(committed.vdd)), ("SIGNOFF_TEMP", str(committed.data["temp_c"]))):
        monkeypatch.setenv(name, value)
    loop_model.main()
    assert "blocks" not in called
    assert called["fit"].corner == "ss_hot"
    assert json.dumps(called["fit"].data) == json.dumps(committed.data)
    monkeypatch.setattr(loop_model, "measure_line", lambda *args: called.setdefault("line", True))
    loop_model.main()
    assert "line" not in called


def conditions(monkeypatch, tmp_path, corner, mode):
    committed = load_fit(corner)
    monkeypatch.setattr(sys, "argv", ["loop_model.py", mode])
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", corner),
                        ("SIGNOFF_VDD", str(committed.vdd)), ("SIGNOFF_TEMP", str(committed.data["temp_c"]))):
        monkeypatch.setenv(name, value)
    return committed


def test_model_takes_the_committed_line_and_runs_no_line_deck(tmp_path, monkeypatch):
    called = {}
    committed = conditions(monkeypatch, tmp_path, "ff_cold", "model")
    monkeypatch.setattr(loop_model, "measure_line", lambda *args: called.setdefault("line", True))
    monkeypatch.setattr(loop_model, "measure_blocks", lambda *args: called.setdefault("blocks", True))
    monkeypatch.setattr(loop_model.model_fit, "build",
                        lambda folder, corner, vdd, temp, line: called.setdefault("built", line) and dict(committed.data))
    monkeypatch.setattr(loop_model, "model_rows", lambda fit, corner: None)
    monkeypatch.setattr(loop_model, "jitter_rows", lambda *args: None)
    loop_model.main()
    assert "line" not in called and called["blocks"]
    assert called["built"] == committed.data["line"]


def test_line_fit_runs_only_the_line_decks(tmp_path, monkeypatch):
    called = {}
    conditions(monkeypatch, tmp_path, "tt", "line_fit")
    monkeypatch.setattr(loop_model, "measure_line", lambda *args: called.setdefault("line", True))
    monkeypatch.setattr(loop_model, "measure_blocks", lambda *args: called.setdefault("blocks", True))
    monkeypatch.setattr(loop_model, "line_rows", lambda folder, corner, vdd: called.setdefault("rows", corner))
    loop_model.main()
    assert called == {"line": True, "rows": "tt"}


def test_line_rows_hold_the_fresh_curves_to_the_committed_ones(tmp_path, monkeypatch, capsys):
    committed = load_fit("tt")
    line = json.loads(json.dumps(committed.data["line"]))
    monkeypatch.setattr(loop_model.model_fit, "line_section", lambda folder, vdd: line)
    loop_model.line_rows(str(tmp_path), "tt", committed.vdd)
    assert "agrees = 1" in capsys.readouterr().out
    assert json.loads((tmp_path / "line.json").read_text()) == line
    # band 2 4 % long at one level
    line["delay_ps"][2][3] *= 1.04
    loop_model.line_rows(str(tmp_path), "tt", committed.vdd)
    captured = capsys.readouterr()
    assert "agrees = 0" in captured.out and "line delay differs" in captured.err
