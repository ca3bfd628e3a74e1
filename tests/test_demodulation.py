import math

import numpy as np
import pytest

from meas import spectrum
from meas.spectrum import MeasurementError

LO_HZ = 1.8912345e9
BB_HZ = 10e6
START = 20e-9
SPAN = 2 / BB_HZ
# the LO rises by 1 MHz across the window, as a settling varactor bias makes it
DRIFT_HZ = 1e6


def uneven_time(stop=230e-9, largest_step=2e-12, seed=11):
    steps = np.random.default_rng(seed).uniform(0.3, 1.0, int(stop / largest_step * 1.7)) * largest_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def drifting_phase(time, drift_hz=DRIFT_HZ):
    rate = drift_hz / SPAN
    return 2 * math.pi * (LO_HZ * time + 0.5 * rate * (time - START) ** 2) + 0.25


def output(phase, time, usb=0.1, image=0.0, lo=0.0, im3=0.0):
    """Real output around the LO phase, each tone given as a peak amplitude."""
    baseband = 2 * math.pi * BB_HZ * time
    return (usb * np.cos(phase + baseband + 0.3)
            + image * np.cos(phase - baseband + 1.1)
            + lo * np.cos(phase + 2.0)
            + im3 * np.cos(phase - 3 * baseband - 0.7))


def tanks(phase, gain_q=1.0, skew_deg=0.0, swing=0.6):
    """I and Q tank voltages, I leading Q, with the Q tank's own amplitude and phase error."""
    return swing * np.cos(phase), gain_q * swing * np.sin(phase - math.radians(skew_deg))


def measure(time, wave, lo_i, lo_q):
    found = spectrum.demodulated_spectrum(time, wave, lo_i, lo_q, BB_HZ, START)
    return spectrum.figures(found, band_bins=spectrum.band_bins(LO_HZ, BB_HZ))


def ratio(dbc):
    return 10 ** (dbc / 20)


# drift

def test_lo_leak_under_drift():
    time = uneven_time()
    phase = drifting_phase(time)
    wave = output(phase, time, usb=0.1, lo=0.1 * ratio(-70))
    assert measure(time, wave, *tanks(phase))["lo_leak_dbc"] == pytest.approx(-70.0, abs=1.0)


def test_fixed_lo_reads_drift_as_leak():
    # the measurement floor that the running phase removes
    time = uneven_time()
    phase = drifting_phase(time)
    wave = output(phase, time, usb=0.1, lo=0.1 * ratio(-70))
    lo_hz = spectrum.lo_frequency(time, tanks(phase)[0])
    found = spectrum.envelope_spectrum(time, wave, lo_hz, BB_HZ, START)
    assert spectrum.figures(found)["lo_leak_dbc"] > -60.0


def test_known_tones_under_drift():
    time = uneven_time()
    phase = drifting_phase(time)
    wave = output(phase, time, usb=0.2, image=0.2 * ratio(-37), lo=0.2 * ratio(-22), im3=0.2 * ratio(-45))
    found = measure(time, wave, *tanks(phase))
    # 0.2 V peak across 100 ohm is -6.99 dBm
    assert found["usb_dbm"] == pytest.approx(-6.990, abs=0.02)
    assert found["image_dbc"] == pytest.approx(-37.0, abs=0.1)
    assert found["lo_leak_dbc"] == pytest.approx(-22.0, abs=0.1)
    assert found["im3_dbc"] == pytest.approx(-45.0, abs=0.2)
    assert found["usb_lead_db"] == pytest.approx(22.0, abs=0.1)


def test_a_factor_of_two_shows():
    time = uneven_time()
    phase = drifting_phase(time)
    once = measure(time, output(phase, time, usb=0.05), *tanks(phase))["usb_dbm"]
    twice = measure(time, output(phase, time, usb=0.1), *tanks(phase))["usb_dbm"]
    assert twice - once == pytest.approx(6.02, abs=0.02)


def test_tank_swing_does_not_scale_the_output():
    time = uneven_time()
    phase = drifting_phase(time)
    wave = output(phase, time, usb=0.1)
    small = measure(time, wave, *tanks(phase, swing=0.3))["usb_dbm"]
    large = measure(time, wave, *tanks(phase, swing=1.2))["usb_dbm"]
    assert small == pytest.approx(spectrum.dbm(0.1), abs=0.01)
    assert large == pytest.approx(small, abs=0.01)


# sequence of the tanks

def test_swapped_tanks_turn_the_usb_into_the_image():
    time = uneven_time()
    phase = drifting_phase(time)
    lo_i, lo_q = tanks(phase)
    wave = output(phase, time, usb=0.1, image=0.1 * ratio(-40))
    right = measure(time, wave, lo_i, lo_q)
    swapped = measure(time, wave, lo_q, lo_i)
    assert right["image_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert swapped["image_dbc"] == pytest.approx(40.0, abs=0.1)
    assert swapped["usb_lead_db"] == pytest.approx(-40.0, abs=0.1)


def test_inverted_q_tank_turns_the_usb_into_the_image():
    time = uneven_time()
    phase = drifting_phase(time)
    lo_i, lo_q = tanks(phase)
    found = measure(time, output(phase, time, usb=0.1, image=0.1 * ratio(-40)), lo_i, -lo_q)
    assert found["image_dbc"] == pytest.approx(40.0, abs=0.1)


def test_lower_sideband_and_lo_3bb_on_their_own_bins():
    time = uneven_time()
    phase = drifting_phase(time)
    wave = output(phase, time, usb=0.1, image=0.1 * ratio(-30), im3=0.1 * ratio(-50))
    found = spectrum.demodulated_spectrum(time, wave, *tanks(phase), BB_HZ, START)
    assert abs(found[2]) == pytest.approx(0.1, rel=1e-3)
    assert abs(found[-2]) == pytest.approx(0.1 * ratio(-30), rel=1e-2)
    assert abs(found[-6]) == pytest.approx(0.1 * ratio(-50), rel=3e-2)
    # LO+3BB is empty, so a sign slip on the LO-3BB bin would show
    assert abs(found[6]) < 0.1 * ratio(-90)


# imbalance of the tanks, in both orders

@pytest.mark.parametrize("gain_q, skew_deg", [(1.05, 3.0), (0.95, -3.0), (1.0, 3.0), (1.05, 0.0)])
def test_tank_imbalance_leaves_image_and_leak(gain_q, skew_deg):
    time = uneven_time()
    phase = drifting_phase(time)
    wave = output(phase, time, usb=0.1, image=0.1 * ratio(-60), lo=0.1 * ratio(-70))
    found = measure(time, wave, *tanks(phase, gain_q, skew_deg))
    assert found["image_dbc"] == pytest.approx(-60.0, abs=1.0)
    assert found["lo_leak_dbc"] == pytest.approx(-70.0, abs=1.0)


@pytest.mark.parametrize("first, second", [(0.6, 0.4), (0.4, 0.6)])
def test_unequal_tank_swings_in_both_orders(first, second):
    time = uneven_time()
    phase = drifting_phase(time)
    wave = output(phase, time, usb=0.1, image=0.1 * ratio(-50))
    lo_i = first * np.cos(phase)
    lo_q = second * np.sin(phase)
    found = measure(time, wave, lo_i, lo_q)
    assert found["usb_dbm"] == pytest.approx(spectrum.dbm(0.1), abs=0.01)
    assert found["image_dbc"] == pytest.approx(-50.0, abs=0.3)


def test_tank_harmonics_and_offset():
    time = uneven_time()
    phase = drifting_phase(time)
    lo_i = 0.6 * np.cos(phase) + 0.03 * np.cos(3 * phase) + 0.01
    lo_q = 0.6 * np.sin(phase) - 0.03 * np.sin(3 * phase) - 0.02
    wave = output(phase, time, usb=0.1, image=0.1 * ratio(-60), lo=0.1 * ratio(-70))
    found = measure(time, wave, lo_i, lo_q)
    assert found["image_dbc"] == pytest.approx(-60.0, abs=1.0)
    assert found["lo_leak_dbc"] == pytest.approx(-70.0, abs=1.0)


def test_phase_follows_the_i_tank():
    time = uneven_time(stop=40e-9)
    phase = drifting_phase(time)
    found = spectrum.lo_phase(time, *tanks(phase, 1.03, 2.0))
    error = np.angle(np.exp(1j * (found - phase)))
    assert np.max(np.abs(error)) < 1e-3


# inputs that must fail

def test_dead_lo_fails():
    time = uneven_time()
    wave = output(drifting_phase(time), time)
    flat = np.full_like(time, 1.8)
    with pytest.raises(MeasurementError, match="does not swing"):
        spectrum.demodulated_spectrum(time, wave, flat, flat, BB_HZ, START)


def test_tanks_in_phase_fail():
    time = uneven_time()
    phase = drifting_phase(time)
    lo_i, _ = tanks(phase)
    with pytest.raises(MeasurementError, match="not in quadrature"):
        spectrum.demodulated_spectrum(time, output(phase, time), lo_i, 0.9 * lo_i, BB_HZ, START)


def test_slow_lo_fails():
    # a tank swinging at 10 MHz turns only twice in the window
    time = uneven_time()
    slow = 2 * math.pi * BB_HZ * time
    with pytest.raises(MeasurementError, match="not running"):
        spectrum.demodulated_spectrum(time, output(drifting_phase(time), time), np.cos(slow), np.sin(slow), BB_HZ, START)


def test_short_tank_record_fails():
    time = uneven_time()
    phase = drifting_phase(time)
    lo_i, lo_q = tanks(phase)
    with pytest.raises(MeasurementError, match="samples"):
        spectrum.demodulated_spectrum(time, output(phase, time), lo_i[:-5], lo_q, BB_HZ, START)


def test_short_output_record_fails():
    time = uneven_time()
    phase = drifting_phase(time)
    with pytest.raises(MeasurementError, match="samples"):
        spectrum.demodulated_spectrum(time, output(phase, time)[:-5], *tanks(phase), BB_HZ, START)


def test_tank_with_nan_fails():
    time = uneven_time()
    phase = drifting_phase(time)
    lo_i, lo_q = tanks(phase)
    lo_q[len(lo_q) // 2] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        spectrum.demodulated_spectrum(time, output(phase, time), lo_i, lo_q, BB_HZ, START)


def test_window_past_the_run_fails():
    time = uneven_time(stop=150e-9)
    phase = drifting_phase(time)
    with pytest.raises(MeasurementError, match="not the window"):
        spectrum.demodulated_spectrum(time, output(phase, time), *tanks(phase), BB_HZ, START)


def test_coarse_run_fails():
    time = np.linspace(0, 230e-9, 3000)
    phase = drifting_phase(time)
    with pytest.raises(MeasurementError, match="coarse"):
        spectrum.demodulated_spectrum(time, output(phase, time), *tanks(phase), BB_HZ, START)
