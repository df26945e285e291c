import crossings


def test_summary_line_with_settings():
    match = crossings.SUMMARY.match("interp ss_cold fin_mhz=400 band=2: dnl_worst_lsb=0.41, monotonic=1")
    assert match.group(1) == "interp"
    assert match.group(2) == "ss_cold"
    assert match.group(3) == "dnl_worst_lsb=0.41, monotonic=1"


def test_summary_line_without_settings():
    match = crossings.SUMMARY.match("pump tt_passives_low: mismatch_max_pct=0.3")
    assert match.group(2) == "tt_passives_low"


def test_other_lines_are_not_figures():
    assert crossings.SUMMARY.match("Not a sign-off. Schematic of dll_cp") is None


def test_toml_values():
    assert crossings.toml_value('say "x"') == '"say \\"x\\""'
    assert crossings.toml_value(["a", 3]) == '["a", 3]'
    assert crossings.toml_value(True) == "true"
