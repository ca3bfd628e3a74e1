"""Known answers of the trim measurement: LO phasor, codes, and LO leakage against the USB."""

import cmath
import math

import numpy as np
import pytest

from meas import trim
from meas.spectrum import MeasurementError

F_LO = 1.89e9


def tanks(time, drift_hz=0.0, quad_error_deg=0.0):
    """I and Q tank voltages with I leading Q, the LO drifting linearly by drift_hz over the record."""
    phase = 2 * math.pi * (F_LO * time + 0.5 * drift_hz / time[-1] * time**2) + 0.4
    return 0.6 * np.cos(phase), 0.55 * np.sin(phase - math.radians(quad_error_deg)), phase


def test_phasor_of_a_known_tone_under_drift():
    time = np.arange(0, 10e-9, 1.3e-12)
    lo_i, lo_q, phase = tanks(time, drift_hz=3e6)
    wanted = 0.012 * cmath.exp(1j * math.radians(-70))
    wave = np.real(wanted * np.exp(1j * phase)) + 0.3 + 0.02 * np.cos(2 * phase)
    found = trim.lo_phasor(time, wave, lo_i, lo_q, 2e-9, 9e-9)
    assert abs(found - wanted) < 0.002 * abs(wanted)


def test_phasor_follows_the_i_tank_not_the_q_tank():
    time = np.arange(0, 10e-9, 1e-12)
    lo_i, lo_q, phase = tanks(time, quad_error_deg=2.0)
    wave = 0.01 * np.sin(phase)
    found = trim.lo_phasor(time, wave, lo_i, lo_q, 1e-9, 9e-9)
    # sin(phi) = Re{-j exp(j phi)}
    assert abs(found - (-0.01j)) < 1e-4


def test_phasor_of_half_the_amplitude_reads_half():
    time = np.arange(0, 10e-9, 1e-12)
    lo_i, lo_q, phase = tanks(time)
    full = trim.lo_phasor(time, 0.02 * np.cos(phase), lo_i, lo_q, 1e-9, 9e-9)
    half = trim.lo_phasor(time, 0.01 * np.cos(phase), lo_i, lo_q, 1e-9, 9e-9)
    assert abs(full / half - 2.0) < 1e-3


def test_phasor_refuses_a_short_or_broken_record():
    time = np.arange(0, 10e-9, 1e-12)
    lo_i, lo_q, phase = tanks(time)
    wave = 0.01 * np.cos(phase)
    with pytest.raises(MeasurementError):
        trim.lo_phasor(time, wave[:-5], lo_i, lo_q, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        trim.lo_phasor(time, wave, lo_i, lo_q, 20e-9, 30e-9)
    broken = wave.copy()
    broken[4000] = float("nan")
    with pytest.raises(MeasurementError):
        trim.lo_phasor(time, broken, lo_i, lo_q, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        trim.lo_phasor(time, wave, np.zeros_like(time), lo_q, 1e-9, 9e-9)


def test_usb_of_an_ideal_modulator_is_the_amplitude_times_the_gain():
    # out = BBI LOI - BBQ LOQ gives G_I = g and G_Q = j g
    gain = 0.8 * cmath.exp(0.3j)
    assert trim.usb_amplitude(gain, 1j * gain, 0.15) == pytest.approx(0.15 * 0.8)
    # the reversed sequence puts everything on the image
    assert trim.usb_amplitude(gain, -1j * gain, 0.15) == pytest.approx(0.0, abs=1e-12)


def test_lo_leakage_of_a_known_offset():
    gain = 0.8
    offset_i, offset_q = 0.003, -0.004
    rest = gain * offset_i + 1j * gain * offset_q
    # 5 mV of offset against a 150 mV USB
    assert trim.lo_leak_dbc(rest, gain, 1j * gain, 0.15) == pytest.approx(20 * math.log10(0.005 / 0.15), abs=1e-9)
    with pytest.raises(MeasurementError):
        trim.lo_leak_dbc(rest, gain, -1j * gain, 0.15)


@pytest.mark.parametrize("code_i, code_q", [(7, -12), (-12, 7), (-31, 3), (0, 19)])
def test_codes_cancel_planted_offsets_of_both_signs(code_i, code_q):
    per_code_i = 0.0007 * cmath.exp(0.2j)
    per_code_q = 0.00064 * cmath.exp(0.2j + 1.5j)
    rest = -(code_i + 0.3) * per_code_i - (code_q - 0.2) * per_code_q
    exact, rounded = trim.trim_codes(rest, per_code_i, per_code_q, -32, 31)
    assert exact == pytest.approx((code_i + 0.3, code_q - 0.2), abs=1e-9)
    assert rounded == (code_i, code_q)


def test_codes_stop_at_the_ends_of_the_range():
    exact, rounded = trim.trim_codes(-40.0 - 50.0j, 1.0, 1.0j, -32, 31)
    assert exact == pytest.approx((40.0, 50.0))
    assert rounded == (31, 31)
    _, rounded = trim.trim_codes(40.0 + 50.0j, 1.0, 1.0j, -32, 31)
    assert rounded == (-32, -32)


def test_codes_refuse_steps_in_one_direction_or_not_finite():
    with pytest.raises(MeasurementError):
        trim.trim_codes(1.0, 1.0 + 1.0j, 2.0 + 2.02j, -32, 31)
    with pytest.raises(MeasurementError):
        trim.trim_codes(complex("nan"), 1.0, 1.0j, -32, 31)
    with pytest.raises(MeasurementError):
        trim.trim_codes(1.0, 0.0, 1.0j, -32, 31)


def test_code_use_on_each_side():
    assert trim.code_use_pct(-24, -32, 31) == pytest.approx(75.0)
    assert trim.code_use_pct(31, -32, 31) == pytest.approx(100.0)
    assert trim.code_use_pct(-8, -32, 31) < trim.code_use_pct(8, -32, 31)
