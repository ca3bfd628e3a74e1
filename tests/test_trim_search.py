"""Trim search: the probe codes of a held run and the range over the offset."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim_search  # noqa: E402


def test_search_probes_from_zero_as_before():
    assert trim_search.probe_codes((0, 0)) == {"code_i": (8, 0), "code_q": (0, 8)}


def test_probes_step_inward_near_the_top_end():
    probes = trim_search.probe_codes((25, -30))
    assert probes["code_i"] == (17, -30)
    assert probes["code_q"] == (25, -22)


def test_each_segment_takes_its_probe_and_the_rest_holds():
    steps = trim_search.schedule(("rest", "code_i", "code_q", "input_i"), (5, -3))
    assert [step[0] for step in steps] == [(5, -3), (13, -3), (5, 5), (5, -3)]
    assert steps[3][1] == pytest.approx(2 * trim_search.INPUT_STEP_V)
    assert steps[3][2] == 0.0


@pytest.mark.parametrize("worse", ["i", "q"])
def test_range_picks_the_worse_channel(worse):
    better = "q" if worse == "i" else "i"
    # a negative offset is reached by the 31 codes above 0, a positive one by the 32 below
    found = {f"offset_{worse}_mv": -10.0, f"step_{worse}_mv": 0.5,
             f"offset_{better}_mv": 4.0, f"step_{better}_mv": 0.5}
    assert trim_search.range_over_offset(found) == pytest.approx(31 * 0.5 / 10.0)


def test_range_uses_the_side_the_offset_needs():
    found = {"offset_i_mv": 8.0, "step_i_mv": 0.5, "offset_q_mv": -8.0, "step_q_mv": 0.5}
    assert trim_search.range_over_offset(found) == pytest.approx(31 * 0.5 / 8.0)
