import range_crossings

LINE = ("search_range ff_189_cold_passives_low: d_b0_search_ps=2650.3, period_b0_search_ps=2630.0, "
        "rate_error_pct=0.77, f_min_mhz=377.31, d_b4_preset_ps=510.1, f_max_mhz=1960.4, cpu_s=80.1")


def corners():
    return [{"name": "ff_189_cold_passives_low"}, {"name": "ss_171_hot_passives_high"}]


def test_figures_are_read_by_corner():
    found = range_crossings.figures(LINE + "\nNot a sign-off.\n")
    assert set(found) == {"ff_189_cold_passives_low"}
    assert found["ff_189_cold_passives_low"]["f_min_mhz"] == "377.31"


def test_table_counts_a_missing_corner_and_each_end_of_the_range():
    slow = LINE.replace("ff_189_cold_passives_low", "ss_171_hot_passives_high")
    lines, misses = range_crossings.table(corners(), range_crossings.figures(LINE))
    assert misses == 1
    assert any("FAILED" in line and "ss_171_hot" in line for line in lines)
    assert range_crossings.table(corners(), range_crossings.figures(LINE + "\n" + slow))[1] == 0
    short = LINE.replace("f_min_mhz=377.31", "f_min_mhz=401.0")
    assert range_crossings.table(corners(), range_crossings.figures(short + "\n" + slow))[1] == 1
    long = slow.replace("f_max_mhz=1960.4", "f_max_mhz=799.0")
    assert range_crossings.table(corners(), range_crossings.figures(LINE + "\n" + long))[1] == 1


def test_a_line_without_a_figure_fails():
    garbled = LINE.replace("f_max_mhz=1960.4, ", "")
    assert range_crossings.table(corners()[:1], range_crossings.figures(garbled))[1] == 1
