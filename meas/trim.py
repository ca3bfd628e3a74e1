"""Baseband offset trim: the output's LO phasor, the codes that cancel it, and the LO leakage left.

Phasors are complex amplitudes against the LO's own phase, with LOI = cos(phi): a wave
Re{P exp(j phi)} has phasor P. A differential DC input v on the I channel gives an output
phasor G_I v, and on the Q channel G_Q v, so baseband I = A cos(wb t) and Q = A sin(wb t)
put A/2 |G_I - j G_Q| on the upper sideband.
"""

import math

import numpy as np

from meas import spectrum
from meas.spectrum import MeasurementError


def lo_phasor(time, wave, lo_i, lo_q, start, stop, least_cycles=5):
    """Complex amplitude of wave at the LO over the whole LO cycles between start and stop."""
    time = np.asarray(time, dtype=float)
    for name, record in (("output", wave), ("I tank", lo_i), ("Q tank", lo_q)):
        if len(record) != len(time):
            raise MeasurementError(f"the {name} holds {len(record)} samples against {len(time)} times")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasurementError(f"the run holds too few samples from {start*1e9:.1f} to {stop*1e9:.1f} ns")
    part = time[inside]
    values = np.asarray(wave, dtype=float)[inside]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the output holds a value that is not finite")
    phase = spectrum.lo_phase(part, np.asarray(lo_i, dtype=float)[inside], np.asarray(lo_q, dtype=float)[inside],
                              least_cycles=least_cycles)

    # whole cycles from the first sample, sampled uniformly in phase
    turns = math.floor(abs(phase[-1] - phase[0]) / (2.0 * math.pi))
    direction = 1.0 if phase[-1] > phase[0] else -1.0
    grid = phase[0] + direction * 2.0 * math.pi * np.arange(turns * 64) / 64
    order = np.argsort(phase)
    at = np.interp(grid, phase[order], values[order])
    return complex(2.0 * np.mean(at * np.exp(-1j * grid)))


def usb_amplitude(gain_i, gain_q, amplitude):
    """Upper-sideband amplitude for a differential baseband of the given peak on both channels."""
    return 0.5 * amplitude * abs(gain_i - 1j * gain_q)


def lo_leak_dbc(rest, gain_i, gain_q, amplitude):
    """LO at rest against the USB that the channel gains make of the given baseband."""
    usb = usb_amplitude(gain_i, gain_q, amplitude)
    if not usb > 0.0:
        raise MeasurementError("the channel gains make no upper sideband")
    return 20.0 * math.log10(max(abs(rest), 1e-30) / usb)


def trim_codes(rest, per_code_i, per_code_q, low, high):
    """Codes that cancel the rest phasor, from the phasor one code adds on each channel.

    Returns the exact solution and the nearest codes within low..high.
    """
    values = [complex(rest), complex(per_code_i), complex(per_code_q)]
    if not all(math.isfinite(v.real) and math.isfinite(v.imag) for v in values):
        raise MeasurementError("a phasor of the trim search is not finite")
    matrix = np.array([[values[1].real, values[2].real], [values[1].imag, values[2].imag]])
    scale = abs(values[1]) * abs(values[2])
    if scale == 0.0 or abs(np.linalg.det(matrix)) < 0.1 * scale:
        raise MeasurementError("the I and Q trim steps move the output in nearly the same direction")
    exact = np.linalg.solve(matrix, [-values[0].real, -values[0].imag])
    rounded = tuple(int(min(max(round(float(x)), low), high)) for x in exact)
    return (float(exact[0]), float(exact[1])), rounded


def code_use_pct(code, low, high):
    """How far a code lies toward the end of the range on its own side, in percent."""
    return 100.0 * (code / high if code >= 0 else code / low)
