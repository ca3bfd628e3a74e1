"""Output spectrum of the upconverter from a transient run.

The differential output is mixed down by the LO of the same run, and a Hann-windowed FFT
of the complex envelope over exactly two baseband periods puts the USB, image, LO and
LO-3BB on their own bins. The LO is taken either as one frequency (envelope_spectrum) or
as the running phase of both QVCO tanks (demodulated_spectrum), which follows a drifting LO.
"""

import math

import numpy as np

LOAD_OHM = 100.0


class MeasurementError(Exception):
    """The waveform can't give the figure asked for."""


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"can't read the waveform file {path}: {error.strerror}") from None
    if not header:
        raise MeasurementError(f"{path} is empty")
    header = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} (it has {', '.join(header)})")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two samples")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} has a line that is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise from row to row")
    return {name: data[:, header.index(name.lower())] for name in names}


def rising_crossings(time, wave):
    """Times at which the wave rises through zero, by linear interpolation."""
    below = wave[:-1] < 0
    above = wave[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def lo_frequency(time, wave, least_cycles=20):
    """Frequency of a running oscillator, from a straight-line fit to its rising zero crossings."""
    crossings = rising_crossings(time, wave)
    if len(crossings) < least_cycles:
        raise MeasurementError(f"the LO made {len(crossings)} rising crossings, fewer than {least_cycles}: it is not running")
    count = np.arange(len(crossings))
    period = np.polyfit(count, crossings, 1)[0]
    spread = np.max(np.abs(np.diff(crossings) - period))
    if spread > 0.05 * period:
        raise MeasurementError(f"the LO period wanders by {spread / period:.1%} of a period: it has not settled")
    return 1.0 / period


def lead_phase_deg(time, lead, lag, frequency):
    """Phase in degrees by which the wave lead runs ahead of the wave lag, in (-180, 180]."""
    first = rising_crossings(time, lead)
    second = rising_crossings(time, lag)
    if len(first) < 2 or len(second) < 2:
        raise MeasurementError("too few crossings to measure a phase")
    delays = [second[second >= moment][0] - moment for moment in first[:-1] if np.any(second >= moment)]
    phase = np.degrees(2 * math.pi * frequency * np.median(delays)) % 360.0
    return phase - 360.0 if phase > 180.0 else phase


def window_grid(time, lo_hz, bb_hz, start, periods, samples):
    """Uniform time grid over exactly `periods` baseband periods from start, checked against the run."""
    span = periods / bb_hz
    if start < time[0] or start + span > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the run covers {time[0]*1e9:.1f} to {time[-1]*1e9:.1f} ns, not the window {start*1e9:.1f} to {(start+span)*1e9:.1f} ns")
    step = np.max(np.diff(time[(time >= start) & (time <= start + span)]), initial=0.0)
    if step * lo_hz > 0.05:
        raise MeasurementError(f"the run's time step of {step*1e12:.1f} ps is too coarse for the LO")
    return start + np.arange(samples) * (span / samples)


def hann_bins(envelope):
    """Hann-windowed FFT of a complex envelope, as a dict from bin number to peak amplitude."""
    samples = len(envelope)
    window = np.hanning(samples + 1)[:-1]
    spectrum = np.fft.fft(envelope * window) / np.sum(window)
    bins = np.fft.fftfreq(samples, d=1.0 / samples).astype(int)
    return dict(zip(bins.tolist(), spectrum))


def envelope_spectrum(time, wave, lo_hz, bb_hz, start, periods=2, samples=2**16):
    """Complex amplitudes of the envelope on bins of bb_hz/periods, from start over exactly `periods` baseband periods.

    Bin k holds the tone at lo_hz + k*bb_hz/periods, as the peak amplitude of the real output.
    """
    grid = window_grid(time, lo_hz, bb_hz, start, periods, samples)
    uniform = np.interp(grid, time, wave)
    return hann_bins(2.0 * uniform * np.exp(-2j * math.pi * lo_hz * grid))


def lo_phase(time, lo_i, lo_q, least_cycles=20):
    """Running LO phase phi in radians from the two tank voltages, with LOI = cos(phi) and LOQ = sin(phi).

    Each tank is taken about its own mean and scaled by its own RMS, and the Q tank is made
    orthogonal to the I tank over the record. A steady amplitude or phase imbalance of the
    tanks then leaves no ripple at twice the LO in phi; such a ripple would fold the
    output's negative-frequency half back onto the image and LO bins. phi follows the I tank.
    """
    lo_i = np.asarray(lo_i, dtype=float)
    lo_q = np.asarray(lo_q, dtype=float)
    if not (len(time) == len(lo_i) == len(lo_q)) or len(time) < 2:
        raise MeasurementError(f"the LO tanks hold {len(lo_i)} and {len(lo_q)} samples against {len(time)} times")
    if not (np.all(np.isfinite(lo_i)) and np.all(np.isfinite(lo_q))):
        raise MeasurementError("an LO tank holds a value that is not finite")
    # Averages are taken with the time step and a Hann taper as weights, so that neither
    # uneven steps nor a part cycle at the ends bias them.
    weight = np.gradient(time) * (1.0 - np.cos(2.0 * math.pi * (time - time[0]) / (time[-1] - time[0])))

    def average(values):
        return float(np.sum(weight * values) / np.sum(weight))

    centred_i = lo_i - average(lo_i)
    centred_q = lo_q - average(lo_q)
    rms_i = math.sqrt(average(centred_i**2))
    rms_q = math.sqrt(average(centred_q**2))
    if rms_i == 0.0 or rms_q == 0.0:
        raise MeasurementError("an LO tank does not swing: the QVCO is not running")
    unit_i = centred_i / (rms_i * math.sqrt(2.0))
    unit_q = centred_q / (rms_q * math.sqrt(2.0))

    # Gram-Schmidt: the Q tank less its share of the I tank
    skew = 2.0 * average(unit_i * unit_q)
    if abs(skew) > math.sin(math.radians(30.0)):
        raise MeasurementError(f"the LO tanks are {math.degrees(math.acos(max(-1.0, min(1.0, skew)))):.1f} degrees apart, not in quadrature")
    orthogonal_q = (unit_q - skew * unit_i) / math.sqrt(1.0 - skew**2)

    phase = np.unwrap(np.arctan2(orthogonal_q, unit_i))
    if np.max(np.abs(np.diff(phase))) > math.pi / 4:
        raise MeasurementError("the LO phase steps by more than 45 degrees between samples: the run is too coarse for it")
    cycles = abs(phase[-1] - phase[0]) / (2.0 * math.pi)
    if cycles < least_cycles:
        raise MeasurementError(f"the LO turned {cycles:.1f} cycles, fewer than {least_cycles}: it is not running")
    return phase


def demodulated_spectrum(time, wave, lo_i, lo_q, bb_hz, start, periods=2, samples=2**16):
    """Complex amplitudes of the output on bins of bb_hz/periods, mixed down by the LO's own phase.

    lo_i and lo_q are the differential voltages of the I and Q tanks on the same time points
    as wave, with I leading Q. Bin k holds the tone at the LO plus k*bb_hz/periods, as the
    peak amplitude of the real output, however the LO drifts in the window.
    """
    for name, record in (("output", wave), ("I tank", lo_i), ("Q tank", lo_q)):
        if len(record) != len(time):
            raise MeasurementError(f"the {name} holds {len(record)} samples against {len(time)} times")
    lo_i = np.asarray(lo_i, dtype=float)
    lo_q = np.asarray(lo_q, dtype=float)
    span = periods / bb_hz
    inside = (time >= start) & (time <= start + span)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"the run holds no samples in the window {start*1e9:.1f} to {(start+span)*1e9:.1f} ns")
    phase = lo_phase(time[inside], lo_i[inside], lo_q[inside])
    mean_hz = abs(phase[-1] - phase[0]) / (2.0 * math.pi * (time[inside][-1] - time[inside][0]))
    grid = window_grid(time, mean_hz, bb_hz, start, periods, samples)
    uniform = np.interp(grid, time, wave)
    phase_on_grid = np.interp(grid, time[inside], phase)
    return hann_bins(2.0 * uniform * np.exp(-1j * phase_on_grid))


def dbm(amplitude, load=LOAD_OHM):
    power = amplitude**2 / (2.0 * load)
    return 10.0 * math.log10(max(power, 1e-30) / 1e-3)


def lead_db(spectrum, wanted, band_bins):
    """How far the tone on bin `wanted` stands above every other bin of the band, its own Hann neighbours aside."""
    low, high = band_bins
    others = [abs(value) for k, value in spectrum.items() if low <= k <= high and abs(k - wanted) > 1]
    if not others:
        raise MeasurementError("the band holds no other bin to compare with")
    return 20.0 * math.log10(max(abs(spectrum[wanted]), 1e-30) / max(max(others), 1e-30))


def figures(spectrum, periods=2, band_bins=None):
    """USB power and the ratios of the other tones to it, for a USB at +1 baseband frequency."""
    usb, image, lo, im3 = (abs(spectrum[k * periods]) for k in (1, -1, 0, -3))
    if usb == 0.0:
        raise MeasurementError("there is no USB at all")
    return {
        "usb_dbm": dbm(usb),
        "image_dbc": 20.0 * math.log10(max(image, 1e-30) / usb),
        "lo_leak_dbc": 20.0 * math.log10(max(lo, 1e-30) / usb),
        "im3_dbc": 20.0 * math.log10(max(im3, 1e-30) / usb),
        "usb_lead_db": lead_db(spectrum, periods, band_bins or (-38, 42)),
    }


def band_bins(lo_hz, bb_hz, periods=2, low_hz=1.7e9, high_hz=2.1e9):
    """The envelope bins that lie between low_hz and high_hz."""
    width = bb_hz / periods
    return math.ceil((low_hz - lo_hz) / width), math.floor((high_hz - lo_hz) / width)
