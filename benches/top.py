#!/usr/bin/env python3
"""Whole-circuit bench: finds the band and VTUNE for 1.89 GHz, then runs the IP from rest and measures its output."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import spectrum  # noqa: E402
from meas.spectrum import MeasurementError  # noqa: E402
from model_params import BenchError as ParameterError  # noqa: E402
from model_params import model_params, print_params, run_model  # noqa: E402
from stimulus import SimulationError, baseband_sources, ip_deck, run_ngspice  # noqa: E402
import trim_search  # noqa: E402

TARGET_MHZ = 1890.0
BB_HZ = 10e6
PERIODS = 2

# search
FIRST_BAND = 3
MOST_SEARCH_RUNS = 14
CLOSE_ENOUGH_MHZ = 1.0
TOP_MARGIN_MHZ = 10.0
# Each short run starts as the whole run does, since a large kick shifts the varactor bias
# and with it the frequency, for longer than a short run lasts.
SEARCH_NS = 30.0
SEARCH_FROM_NS = 18.0
KICK_V = 0.0005

# Every whole-IP run takes one step: the trapezoidal rule pulls an LC oscillator down by about
# (w h)^2/12 (0.56 MHz at 5 ps), so VTUNE found at one step is off by that at another.
STEP_PS = 5

# whole run from rest: the window starts once the QVCO has settled
WINDOW_START_NS = 130.0
SETTLED_RATIO = 0.97

# The varactor bias keeps moving after the short search runs, and the LO still falls by about
# 1 MHz over the window, fastest at its start. VTUNE is corrected once more from one run that
# lasts into the window and is measured where the LO sits midway between the window's first
# and last slices; the whole run's slices then show how well it holds.
SETTLED_FROM_NS = 200.0
SETTLED_TO_NS = 230.0
# The search's slope is taken over the band and the settled LO can still sit over 1 MHz off
# (ff_cold), so a second and third settled run may follow.
MOST_SETTLED_RUNS = 3
DRIFT_SLICE_NS = 40.0


class BenchError(Exception):
    pass


def deck(vdd, band, vtune, body, trim=(0, 0)):
    return ip_deck(vdd, band, vtune, baseband_sources(BB_HZ), body, trim=trim)


def kicked_frequency(vdd, band, vtune, count, name=None, stop_ns=SEARCH_NS, from_ns=SEARCH_FROM_NS):
    """LO frequency in MHz of a run started as the whole run is, measured from from_ns to stop_ns."""
    name = name or f"search{count:02d}"
    body = f"""
.ic v(xdut.tip)={vdd + KICK_V} v(xdut.tin)={vdd - KICK_V}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tip) v(xdut.tin)
tran {STEP_PS}p {stop_ns}n {from_ns}n {STEP_PS}p
wrdata {name}.txt v(xdut.tip) v(xdut.tin)
.endc
"""
    folder = run_ngspice(os.environ["SIGNOFF_DIR"], name, deck(vdd, band, vtune, body))
    table = spectrum.read_table(folder / f"{name}.txt", ["time", "v(xdut.tip)", "v(xdut.tin)"])
    wave = table["v(xdut.tip)"] - table["v(xdut.tin)"]
    frequency = spectrum.lo_frequency(table["time"], wave, least_cycles=8) / 1e6
    print(f"{name}: band {band}, VTUNE {vtune:.4f} V, {frequency:.2f} MHz", file=sys.stderr)
    return frequency


def find_lo(vdd):
    """Band and VTUNE that put the QVCO at the target, in at most MOST_SEARCH_RUNS short runs."""
    runs = iter(range(MOST_SEARCH_RUNS))
    known = {}

    def measure(band, vtune):
        if (band, vtune) not in known:
            count = next(runs, None)
            if count is None:
                raise BenchError(f"no band and VTUNE for {TARGET_MHZ} MHz within {MOST_SEARCH_RUNS} runs")
            known[band, vtune] = kicked_frequency(vdd, band, vtune, count)
        return known[band, vtune]

    # which VTUNE end gives the higher frequency, from the first band
    band = FIRST_BAND
    ends = (0.1, vdd - 0.1)
    if measure(band, ends[0]) > measure(band, ends[1]):
        ends = ends[::-1]
    low_end, high_end = ends

    # step one band at a time, measuring first the end that decides
    tried = set()
    while True:
        tried.add(band)
        if measure(band, high_end) < TARGET_MHZ:
            band -= 1
        elif measure(band, low_end) > TARGET_MHZ:
            band += 1
        else:
            break
        if not 0 <= band <= 7 or band in tried:
            raise BenchError(f"no band holds {TARGET_MHZ} MHz")

    # The varactor flattens at the top of a band, where a whole run's LO also sits a few MHz
    # above the short runs, so a band that only just reaches the target gives way to the next
    # band up in frequency when that one holds it too.
    if measure(band, high_end) < TARGET_MHZ + TOP_MARGIN_MHZ and band - 1 >= 0 and band - 1 not in tried:
        if measure(band - 1, low_end) < TARGET_MHZ:
            band -= 1

    # Illinois regula falsi on VTUNE inside the band, since f(VTUNE) bends strongly
    (v_a, f_a), (v_b, f_b) = [(v, measure(band, v) - TARGET_MHZ) for v in ends]
    best = min((abs(f_a), v_a), (abs(f_b), v_b))
    kept = 0
    while best[0] > CLOSE_ENOUGH_MHZ:
        vtune = v_a + f_a * (v_b - v_a) / (f_a - f_b)
        error = measure(band, vtune) - TARGET_MHZ
        best = min(best, (abs(error), vtune))
        if error * f_a > 0:
            v_a, f_a = vtune, error
            kept = kept - 1 if kept < 0 else -1
            if kept <= -2:
                f_b /= 2
        else:
            v_b, f_b = vtune, error
            kept = kept + 1 if kept > 0 else 1
            if kept >= 2:
                f_a /= 2
    return band, best[1], measure(band, best[1]), slope(known, band)


def slope(known, band):
    """MHz per volt of VTUNE in the band, from the two search points nearest the target."""
    points = sorted((abs(f - TARGET_MHZ), v, f) for (b, v), f in known.items() if b == band)
    (_, v_a, f_a), (_, v_b, f_b) = points[:2]
    if v_a == v_b or f_a == f_b:
        raise BenchError("the search left no slope of frequency against VTUNE")
    return (f_b - f_a) / (v_b - v_a)


def settle_lo(vdd, band, vtune, per_volt):
    """VTUNE corrected from runs that last into the window: by the search's slope, and where
    that leaves the LO more than CLOSE_ENOUGH_MHZ off, again, by the secant of the settled runs
    where it lies within a factor of 4 of the search's slope."""
    frequency = kicked_frequency(vdd, band, vtune, 0, "settled", SETTLED_TO_NS, SETTLED_FROM_NS)
    first = frequency
    corrected = min(max(vtune - (frequency - TARGET_MHZ) / per_volt, 0.0), vdd)
    for count in range(1, MOST_SETTLED_RUNS):
        if abs(frequency - TARGET_MHZ) <= CLOSE_ENOUGH_MHZ or corrected == vtune:
            break
        previous, vtune = (vtune, frequency), corrected
        frequency = kicked_frequency(vdd, band, vtune, 0, f"settled{count}", SETTLED_TO_NS, SETTLED_FROM_NS)
        secant = (frequency - previous[1]) / (vtune - previous[0])
        if 0.25 * per_volt < secant < 4 * per_volt:
            per_volt = secant
        corrected = min(max(vtune - (frequency - TARGET_MHZ) / per_volt, 0.0), vdd)
    return corrected, first


def whole_run(vdd, band, vtune, trim=(0, 0)):
    stop = WINDOW_START_NS + PERIODS / BB_HZ * 1e9
    nodes = "v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(rfp) v(rfn) i(vdd)"
    # a 1 mV imbalance of the I tank is all that starts the QVCO
    body = f"""
.ic v(xdut.tip)={vdd + KICK_V} v(xdut.tin)={vdd - KICK_V}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {nodes}
tran {STEP_PS}p {stop}n 0 {STEP_PS}p
wrdata whole.txt {nodes}
.endc
"""
    folder = run_ngspice(os.environ["SIGNOFF_DIR"], "whole", deck(vdd, band, vtune, body, trim))
    return spectrum.read_table(folder / "whole.txt", ["time", *nodes.split()])


def amplitude(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    return 0.5 * (np.max(wave[inside]) - np.min(wave[inside]))


def measure_whole(table, vdd):
    time = table["time"]
    start = WINDOW_START_NS * 1e-9
    stop = start + PERIODS / BB_HZ
    lo_i = table["v(xdut.tip)"] - table["v(xdut.tin)"]
    lo_q = table["v(xdut.tqp)"] - table["v(xdut.tqn)"]
    inside = (time >= start) & (time <= stop)

    early = amplitude(time, lo_i, start, start + 5e-9)
    late = amplitude(time, lo_i, stop - 5e-9, stop)
    if early < SETTLED_RATIO * late:
        raise BenchError(f"the QVCO had not settled when the window opened ({early:.3f} V against {late:.3f} V at its end)")

    lo_hz = spectrum.lo_frequency(time[inside], lo_i[inside])
    found = spectrum.demodulated_spectrum(time, table["v(rfp)"] - table["v(rfn)"], lo_i, lo_q, BB_HZ, start, PERIODS)
    slices = [(time >= begin) & (time <= begin + DRIFT_SLICE_NS * 1e-9)
              for begin in np.arange(start, stop - DRIFT_SLICE_NS * 1e-9 * 0.999, DRIFT_SLICE_NS * 1e-9)]
    local_mhz = [spectrum.lo_frequency(time[part], lo_i[part], least_cycles=40) / 1e6 for part in slices]
    figures = spectrum.figures(found, PERIODS, spectrum.band_bins(lo_hz, BB_HZ, PERIODS))
    supply = -np.trapezoid(table["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    figures |= {
        "power_mw": supply * vdd * 1e3,
        "flo_mhz": lo_hz / 1e6,
        "lo_drift_mhz": local_mhz[-1] - local_mhz[0],
        "lo_error_mhz": max(abs(value - TARGET_MHZ) for value in local_mhz),
        "lo_phase_deg": spectrum.lead_phase_deg(time[inside], lo_i[inside], lo_q[inside], lo_hz),
        "lo_swing_v": late,
    }
    Path(os.environ["SIGNOFF_DIR"], "spectrum.csv").write_text(
        "offset_mhz,amplitude_v\n" + "".join(f"{k * BB_HZ / PERIODS / 1e6:.3f},{abs(v):.6e}\n" for k, v in sorted(found.items()) if abs(k) <= 60))
    return figures


def main(trimmed=False):
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        band, vtune, searched, per_volt = find_lo(vdd)
        print(f"band = {band}")
        print(f"search_vtune_v = {vtune:.4f}")
        print(f"search_mhz = {searched:.2f}")
        vtune, settled = settle_lo(vdd, band, vtune, per_volt)
        print(f"vtune_v = {vtune:.4f}")
        print(f"settled_mhz = {settled:.2f}")
        codes = (0, 0)
        if trimmed:
            # the radio's calibration at the band and VTUNE found, then the whole run with its codes
            calibration = trim_search.calibrate(vdd, band, vtune)
            codes = calibration["codes"]
            print(f"code_i = {codes[0]}")
            print(f"code_q = {codes[1]}")
            print(f"search_lo_leak_dbc = {calibration['lo_leak_dbc']:.4f}")
        figures = measure_whole(whole_run(vdd, band, vtune, codes), vdd)

        # The model takes its parameters from block benches at this corner and the band and
        # VTUNE of the search, never from the whole run above.
        params, f_lo, notes = model_params(Path(os.environ["SIGNOFF_DIR"]) / "model", vdd, band, vtune)
        model = run_model(Path(os.environ["SIGNOFF_DIR"]) / "model", params, f_lo, BB_HZ)
    except (BenchError, ParameterError, MeasurementError, SimulationError, trim_search.BenchError) as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print_params(params, notes, prefix="model_param_")
    print(f"model_usb_dbm = {model['usb_dbm']:.4f}")
    print(f"model_image_dbc = {model['image_dbc']:.4f}")
    print(f"model_lo_leak_dbc = {model['lo_leak_dbc']:.4f}")
    print(f"model_err_db = {abs(model['usb_dbm'] - figures['usb_dbm']):.4f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--trimmed"]):
        sys.exit("usage: top.py [--trimmed]")
    sys.exit(main(trimmed=sys.argv[1:] == ["--trimmed"]))
