import sampler_crossings

LINE = ("sampler ss_171_cold_passives_high fin_mhz=800 temp=-40.0: instant_rise_ps=361.0, "
        "instant_fall_ps=409.8, lock_margin_ps=264.0, double_margin_ps=215.2, margin_ps=215.2, "
        "lock_reads_lock=1, double_reads_harmonic=1, clock_delay_ps=275.3, cpu_s=12.3")


def test_corners_cover_every_end_of_the_ranges_once():
    corners = sampler_crossings.sampler_corners()
    names = [corner["name"] for corner in corners]
    assert len(names) == len(set(names)) == 16
    ends = {(c["process"], c["vdd"], c["temp"]) for c in corners}
    for process in ("tt", "ss", "ff"):
        for vdd in (1.71, 1.89):
            for temp in (-40, 125):
                assert (process, vdd, temp) in ends
    assert {c.get("res") for c in corners if c["process"] == "ss"} == {"high", "low"}


def test_figures_are_read_by_corner_and_rate():
    found = sampler_crossings.figures(LINE + "\nNot a sign-off.\n")
    assert set(found) == {("ss_171_cold_passives_high", 800)}
    assert found[("ss_171_cold_passives_high", 800)]["double_margin_ps"] == "215.2"


def corners():
    return [{"name": "ss_171_cold_passives_high"}]


def test_table_counts_a_missing_run_and_a_narrow_margin():
    found = sampler_crossings.figures(LINE)
    lines, misses = sampler_crossings.table(corners(), found)
    assert misses == 1
    assert any("FAILED" in line and " 400 " in line for line in lines)
    narrow = sampler_crossings.figures(LINE.replace("double_margin_ps=215.2", "double_margin_ps=149.0")
                                       + "\n" + LINE.replace("fin_mhz=800", "fin_mhz=400"))
    assert sampler_crossings.table(corners(), narrow)[1] == 1
    good = sampler_crossings.figures(LINE + "\n" + LINE.replace("fin_mhz=800", "fin_mhz=400"))
    assert sampler_crossings.table(corners(), good)[1] == 0


def test_table_counts_a_false_reading():
    text = LINE.replace("lock_reads_lock=1", "lock_reads_lock=0")
    found = sampler_crossings.figures(text + "\n" + LINE.replace("fin_mhz=800", "fin_mhz=400"))
    assert sampler_crossings.table(corners(), found)[1] == 1
