import math

import numpy as np
import pytest

from meas import spectrum
from meas.spectrum import MeasurementError

LO_HZ = 1.8912345e9
BB_HZ = 10e6
START = 20e-9


def uneven_time(stop=230e-9, largest_step=2e-12, seed=7):
    """Time points with the uneven steps of a simulator, at most largest_step apart."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.0, int(stop / largest_step * 1.7)) * largest_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tones(time, usb=0.1, image=0.0, lo=0.0, im3=0.0, lo_hz=LO_HZ):
    """The real output for a wanted USB and three unwanted tones, each given as a peak amplitude."""
    return (usb * np.cos(2 * math.pi * (lo_hz + BB_HZ) * time + 0.3)
            + image * np.cos(2 * math.pi * (lo_hz - BB_HZ) * time + 1.1)
            + lo * np.cos(2 * math.pi * lo_hz * time + 2.0)
            + im3 * np.cos(2 * math.pi * (lo_hz - 3 * BB_HZ) * time - 0.7))


def measure(time, wave, lo_hz=LO_HZ):
    found = spectrum.envelope_spectrum(time, wave, lo_hz, BB_HZ, START)
    return spectrum.figures(found, band_bins=spectrum.band_bins(lo_hz, BB_HZ))


def db(ratio):
    return 20 * math.log10(ratio)


# known answers

def test_usb_power_into_100_ohm():
    time = uneven_time()
    found = measure(time, tones(time, usb=0.2))
    # 0.2 V peak across 100 ohm is 0.2 mW, -6.99 dBm
    assert found["usb_dbm"] == pytest.approx(-6.990, abs=0.02)


def test_ratios_of_unwanted_tones():
    time = uneven_time()
    found = measure(time, tones(time, usb=0.1, image=0.1 * 10**(-37 / 20), lo=0.1 * 10**(-22 / 20), im3=0.1 * 10**(-45 / 20)))
    assert found["image_dbc"] == pytest.approx(-37.0, abs=0.1)
    assert found["lo_leak_dbc"] == pytest.approx(-22.0, abs=0.1)
    assert found["im3_dbc"] == pytest.approx(-45.0, abs=0.2)
    assert found["usb_lead_db"] == pytest.approx(22.0, abs=0.1)


def test_a_factor_of_two_shows():
    time = uneven_time()
    once = measure(time, tones(time, usb=0.05))["usb_dbm"]
    twice = measure(time, tones(time, usb=0.1))["usb_dbm"]
    assert twice - once == pytest.approx(6.02, abs=0.02)


def test_lower_sideband_reads_as_image():
    time = uneven_time()
    found = measure(time, tones(time, usb=0.01, image=0.1))
    assert found["image_dbc"] == pytest.approx(20.0, abs=0.1)
    assert found["usb_lead_db"] == pytest.approx(-20.0, abs=0.1)


def test_lo_frequency_from_the_same_run():
    time = uneven_time()
    wave = np.sin(2 * math.pi * LO_HZ * time + 0.4)
    assert spectrum.lo_frequency(time, wave) == pytest.approx(LO_HZ, rel=1e-6)


def test_lo_off_its_bin_is_followed():
    # an LO 3 MHz away from the one the envelope is taken at would smear every tone
    time = uneven_time()
    wave = tones(time, usb=0.1, image=0.001, lo_hz=LO_HZ + 3e6)
    measured = spectrum.lo_frequency(time, np.sin(2 * math.pi * (LO_HZ + 3e6) * time))
    found = measure(time, wave, lo_hz=measured)
    assert found["usb_dbm"] == pytest.approx(spectrum.dbm(0.1), abs=0.02)
    assert found["image_dbc"] == pytest.approx(-40.0, abs=0.1)
    blurred = measure(time, wave, lo_hz=LO_HZ)
    assert blurred["usb_dbm"] < spectrum.dbm(0.1) - 1.0


# quadrature sequence

def modulator(time, q_sign=1.0, lo_q_sign=1.0):
    """BBI*LOI - BBQ*LOQ with I = cos and Q = sin, as the core makes it."""
    bbi, bbq = np.cos(2 * math.pi * BB_HZ * time), q_sign * np.sin(2 * math.pi * BB_HZ * time)
    loi, loq = np.cos(2 * math.pi * LO_HZ * time), lo_q_sign * np.sin(2 * math.pi * LO_HZ * time)
    return 0.1 * (bbi * loi - bbq * loq)


def test_quadrature_modulator_gives_the_usb():
    time = uneven_time()
    found = measure(time, modulator(time))
    assert found["usb_dbm"] == pytest.approx(spectrum.dbm(0.1), abs=0.02)
    assert found["image_dbc"] < -80


def test_swapped_lo_edge_gives_the_image():
    time = uneven_time()
    found = measure(time, modulator(time, lo_q_sign=-1.0))
    assert found["image_dbc"] > 80
    assert found["usb_lead_db"] < -80


def test_lead_phase_sign():
    time = uneven_time(stop=20e-9)
    lo_i = np.cos(2 * math.pi * LO_HZ * time)
    lo_q = np.sin(2 * math.pi * LO_HZ * time)  # lags I by 90 degrees
    assert spectrum.lead_phase_deg(time, lo_i, lo_q, LO_HZ) == pytest.approx(90.0, abs=0.2)
    assert spectrum.lead_phase_deg(time, lo_q, lo_i, LO_HZ) == pytest.approx(-90.0, abs=0.2)
    assert spectrum.lead_phase_deg(time, lo_i, -lo_q, LO_HZ) == pytest.approx(-90.0, abs=0.2)


# picking the worst tone, in both orders

@pytest.mark.parametrize("image, lo", [(10**(-30 / 20), 10**(-24 / 20)), (10**(-24 / 20), 10**(-30 / 20))])
def test_lead_is_over_the_larger_spur(image, lo):
    time = uneven_time()
    found = measure(time, tones(time, usb=1.0, image=image, lo=lo))
    assert found["usb_lead_db"] == pytest.approx(24.0, abs=0.1)


@pytest.mark.parametrize("usb, lo", [(0.1, 0.01), (0.01, 0.1)])
def test_image_lead_in_both_orders(usb, lo):
    time = uneven_time()
    wave = tones(time, usb=usb, image=1.0, lo=lo)
    found = spectrum.envelope_spectrum(time, wave, LO_HZ, BB_HZ, START)
    assert spectrum.lead_db(found, -2, spectrum.band_bins(LO_HZ, BB_HZ)) == pytest.approx(20.0, abs=0.1)


def test_spur_outside_the_band_is_left_out():
    time = uneven_time()
    # a tone 250 MHz below the LO lies under 1.7 GHz
    wave = tones(time, usb=1.0, lo=0.01) + 0.5 * np.cos(2 * math.pi * (LO_HZ - 250e6) * time)
    assert measure(time, wave)["usb_lead_db"] == pytest.approx(40.0, abs=0.1)
    # and one 150 MHz below it lies inside
    wave = tones(time, usb=1.0, lo=0.01) + 0.5 * np.cos(2 * math.pi * (LO_HZ - 150e6) * time)
    assert measure(time, wave)["usb_lead_db"] == pytest.approx(db(2.0), abs=0.1)


# inputs that must fail

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="can't read"):
        spectrum.read_table(tmp_path / "absent.txt", ["time", "v(rfp)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        spectrum.read_table(path, ["time"])


def test_garbled_line(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(rfp)\n0 1\n1e-12 2\n2e-12 x7\n")
    with pytest.raises(MeasurementError, match="not numbers"):
        spectrum.read_table(path, ["time", "v(rfp)"])


def test_cut_line(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("time v(rfp)\n0 1\n1e-12 2\n2e-12\n")
    with pytest.raises(MeasurementError, match="unequal"):
        spectrum.read_table(path, ["time", "v(rfp)"])


def test_missing_column(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(rfp)\n0 1\n1e-12 2\n")
    with pytest.raises(MeasurementError, match="no column v.rfn."):
        spectrum.read_table(path, ["time", "v(rfp)", "v(rfn)"])


def test_time_running_backwards(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text("time v(rfp)\n0 1\n2e-12 2\n1e-12 3\n")
    with pytest.raises(MeasurementError, match="does not rise"):
        spectrum.read_table(path, ["time", "v(rfp)"])


def test_good_table_reads(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time  v(rfp)  v(rfn)\n 0 1 -1\n 1e-12 2 -2\n")
    table = spectrum.read_table(path, ["time", "v(rfn)"])
    assert table["v(rfn)"].tolist() == [-1.0, -2.0]


def test_dead_lo_fails():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="not running"):
        spectrum.lo_frequency(time, 1e-3 * np.ones_like(time))


def test_window_past_the_run_fails():
    time = uneven_time(stop=150e-9)
    with pytest.raises(MeasurementError, match="not the window"):
        spectrum.envelope_spectrum(time, tones(time), LO_HZ, BB_HZ, START)


def test_coarse_run_fails():
    time = np.linspace(0, 230e-9, 2000)
    with pytest.raises(MeasurementError, match="too coarse"):
        spectrum.envelope_spectrum(time, tones(time), LO_HZ, BB_HZ, START)


def test_no_usb_fails():
    with pytest.raises(MeasurementError, match="no USB"):
        spectrum.figures({k: 0j for k in range(-40, 41)})
