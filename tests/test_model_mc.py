"""The model_mc bench's trim step from the environment: absent, read, and refused when garbled."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_mc  # noqa: E402
from model_params import BenchError  # noqa: E402


def test_step_absent_gives_none():
    assert model_mc.trim_step_v({}) is None


def test_step_read_in_millivolts():
    assert model_mc.trim_step_v({"SIGNOFF_TRIM_STEP_MV": "0.75"}) == pytest.approx(0.75e-3)
    assert model_mc.trim_step_v({"SIGNOFF_TRIM_STEP_MV": "1.2"}) == pytest.approx(1.2e-3)


@pytest.mark.parametrize("text", ["", "0.75mV", "nan", "0", "-0.75"])
def test_garbled_step_fails(text):
    with pytest.raises(BenchError, match="SIGNOFF_TRIM_STEP_MV"):
        model_mc.trim_step_v({"SIGNOFF_TRIM_STEP_MV": text})


def test_step_deck_keeps_the_dac_circuit():
    text = model_mc.step_deck("/kit/header.spice", "/run/cells.spice")
    assert text.count(".control") == 1 and text.rstrip().endswith(".end")
    assert ".include /kit/header.spice" in text and ".include /run/cells.spice" in text
    assert "xtrim ibias trimi0" in text
    assert "step_i_mv" in text and "step_q_mv" in text
