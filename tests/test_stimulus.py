"""Trim code levels that the whole-circuit benches put on the 12 trim pins."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stimulus  # noqa: E402


def test_zero_codes_hold_every_pin_low():
    assert stimulus.trim_levels(1.8, (0, 0)) == [0.0] * 12


def test_positive_and_negative_codes_in_twos_complement():
    # I = +5 is 000101, Q = -3 is 111101, bit 0 first
    levels = stimulus.trim_levels(1.8, (5, -3))
    assert levels[:6] == [1.8, 0.0, 1.8, 0.0, 0.0, 0.0]
    assert levels[6:] == [1.8, 0.0, 1.8, 1.8, 1.8, 1.8]


def test_end_codes_and_channel_order():
    assert stimulus.trim_levels(1.0, (31, -32)) == [1.0] * 5 + [0.0] + [0.0] * 5 + [1.0]
    assert stimulus.trim_levels(1.0, (-32, 31)) == [0.0] * 5 + [1.0] + [1.0] * 5 + [0.0]


@pytest.mark.parametrize("trim", [(32, 0), (0, -33), (0,), (0, 0, 0)])
def test_code_out_of_range_or_missing_fails(trim):
    with pytest.raises(ValueError):
        stimulus.trim_levels(1.8, trim)


def test_pins_follow_the_port_order():
    assert stimulus.TRIM_PINS == tuple([f"trimi{bit}" for bit in range(6)] + [f"trimq{bit}" for bit in range(6)])


def test_static_codes_give_static_sources():
    text = stimulus.trim_sources(1.8, (5, 0))
    assert "vtrimi0 strimi0 0 1.8" in text and "vtrimi1 strimi1 0 0.0" in text
    assert "pwl" not in text


def test_code_changes_give_edges_on_the_pins_that_change():
    text = stimulus.trim_sources(1.8, [(0.0, (0, 0)), (38.0, (8, 0)), (46.0, (0, 8))])
    lines = dict(line.split(" ", 1) for line in text.split("\n"))
    # I bit 3 rises at 38 ns and falls at 46 ns; Q bit 3 rises at 46 ns; bit 0 never moves
    assert lines["vtrimi3"] == "strimi3 0 pwl(0.000n 0.0 38.000n 0.0 38.100n 1.8 46.000n 1.8 46.100n 0.0)"
    assert lines["vtrimq3"] == "strimq3 0 pwl(0.000n 0.0 46.000n 0.0 46.100n 1.8)"
    assert lines["vtrimi0"] == "strimi0 0 0.0"


def test_code_changes_out_of_order_fail():
    with pytest.raises(ValueError):
        stimulus.trim_sources(1.8, [(0.0, (0, 0)), (46.0, (8, 0)), (38.0, (0, 8))])
    with pytest.raises(ValueError):
        stimulus.trim_sources(1.8, [(5.0, (0, 0))])
