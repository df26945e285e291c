import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb", "logic"))
import checks


def test_lane_state_in_each_quadrant():
    assert checks.lane_state(0) == (0, 0, 0x0000)
    assert checks.lane_state(5) == (0, 0, 0x001F)
    assert checks.lane_state(16) == (1, 0, 0xFFFF)
    assert checks.lane_state(21) == (1, 0, 0x07FF)
    assert checks.lane_state(32) == (1, 1, 0x0000)
    assert checks.lane_state(47) == (1, 1, 0x7FFF)
    assert checks.lane_state(48) == (0, 1, 0xFFFF)
    assert checks.lane_state(63) == (0, 1, 0x0001)
    with pytest.raises(ValueError):
        checks.lane_state(64)


def test_lane_phase_inverts_the_map():
    for code in range(64):
        assert checks.lane_phase(*checks.lane_state(code)) == code
    assert checks.lane_phase(0, 0, 0xFFFF) == 16
    assert checks.lane_phase(0, 1, 0x0000) == 0
    with pytest.raises(ValueError):
        checks.lane_phase(0, 0, 0x0005)


def test_steps_of_the_map_are_clean():
    assert checks.step_violations((0, 0, 0x0007), (0, 0, 0x000F)) == []
    assert checks.step_violations((0, 0, 0xFFFF), (1, 0, 0xFFFF)) == []
    assert checks.step_violations((1, 0, 0x0000), (1, 1, 0x0000)) == []
    assert checks.step_violations((0, 1, 0x0001), (0, 1, 0x0000)) == []


def test_two_bits_in_one_step_is_caught():
    assert checks.step_violations((0, 0, 0x0003), (0, 0, 0x000F)) == ["2 w bits changed in one step"]
    assert checks.step_violations((0, 0, 0x000F), (0, 0, 0x0003)) == ["2 w bits changed in one step"]


def test_select_with_the_wrong_w_is_caught():
    assert len(checks.step_violations((0, 0, 0x7FFF), (1, 0, 0xFFFF))) == 1
    assert len(checks.step_violations((0, 0, 0xFFFF), (1, 0, 0x7FFF))) == 1
    assert len(checks.step_violations((1, 0, 0x0001), (1, 1, 0x0000))) == 1
    assert len(checks.step_violations((1, 1, 0x0000), (1, 0, 0x0001))) == 1
    assert len(checks.step_violations((0, 0, 0x0000), (0, 1, 0xFFFF))) >= 1


def test_broken_thermometer_is_caught():
    assert checks.step_violations((0, 0, 0x0004), (0, 0, 0x0004)) == ["w 0004 is not a thermometer code"] * 2


def test_short_distance_both_ways():
    assert checks.short_distance(0, 63) == -1
    assert checks.short_distance(63, 0) == 1
    assert checks.short_distance(10, 40) == 30
    assert checks.short_distance(40, 10) == -30
    assert checks.short_distance(0, 32) == 32
    assert checks.short_distance(5, 5) == 0
