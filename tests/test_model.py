"""Known answers of the real-number model: matched image, gain error, offset, LO sequence, trim, bad parameter files."""

import math

import numpy as np
import pytest

from meas import spectrum
from model import upc_model
from model.upc_model import ModelError

F_LO = 1.89e9
F_BB = 10e6
AMP = 0.075


def matched():
    """Eight equal combiners, exact quadrature and a tank centred on the LO."""
    params = {"bb_amp_v": AMP, "quad_error_deg": 0.0, "g_lin_a_per_v": 3.6e-3, "g1_a_per_v2": 6.3e-3,
              "g3_a_per_v3": -5.1e-3, "tank_g_s": 1.16e-3, "tank_l_h": 10e-9, "buf_gain": 0.51}
    params["tank_c_f"] = 1.0 / ((2 * math.pi * F_LO) ** 2 * params["tank_l_h"])
    for k in range(1, 9):
        params |= {f"h3_{k}": 1.26, f"offset_v_{k}": 0.0, f"b_v_{k}": 0.11, f"theta_deg_{k}": 93.0,
                   f"b2_v_{k}": 0.0, f"theta2_deg_{k}": 0.0}
    return upc_model.with_timing(params, F_LO, F_BB)


def image_formula_dbc(gain_ratio, phase_deg):
    """Image against USB for an I/Q amplitude ratio and phase error."""
    phase = math.radians(phase_deg)
    image = 1 + gain_ratio**2 - 2 * gain_ratio * math.cos(phase)
    wanted = 1 + gain_ratio**2 + 2 * gain_ratio * math.cos(phase)
    return 10 * math.log10(image / wanted)


def test_matched_usb_and_image(tmp_path):
    params = matched()
    figures = upc_model.predict(params, tmp_path)
    assert figures["image_dbc"] < -80
    assert figures["lo_leak_dbc"] < -80

    # USB: 8 g1 h3 A b into half the tank's impedance at LO + BB, through the buffer
    omega = 2 * math.pi * (F_LO + F_BB)
    tank = 1 / (params["tank_g_s"] + 1j * (omega * params["tank_c_f"] - 1 / (omega * params["tank_l_h"])))
    current = 8 * params["g1_a_per_v2"] * 1.26 * AMP * 0.11
    expected = spectrum.dbm(abs(tank) * current / 2 * params["buf_gain"])
    assert figures["usb_dbm"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("combiner", [1, 6])
def test_gain_error_on_one_combiner(tmp_path, combiner):
    params = matched()
    params[f"h3_{combiner}"] *= 1.02
    figures = upc_model.predict(params, tmp_path)
    # one combiner of four carries 2% more, so its channel is 0.5% up
    expected = image_formula_dbc(1.005, 0.0)
    assert figures["image_dbc"] == pytest.approx(expected, abs=0.5)


def test_quadrature_error(tmp_path):
    params = matched()
    params["quad_error_deg"] = 2.0
    figures = upc_model.predict(params, tmp_path)
    assert figures["image_dbc"] == pytest.approx(image_formula_dbc(1.0, 2.0), abs=0.5)


def plant_offset(params, channel, offset_v):
    """A differential input offset: half on the P pin's combiners, minus half on the N pin's."""
    first = 1 if channel == "i" else 5
    for k in range(first, first + 4):
        params[f"offset_v_{k}"] = params[f"offset_v_{k}"] + (0.5 if k % 2 else -0.5) * offset_v
    return params


@pytest.mark.parametrize("channel, offset_mv", [("i", 4.0), ("q", 2.5)])
def test_offset_gives_lo_leakage(tmp_path, channel, offset_mv):
    params = plant_offset(matched(), channel, offset_mv * 1e-3)
    figures = upc_model.predict(params, tmp_path)
    expected = 20 * math.log10(offset_mv * 1e-3 / (2 * AMP))
    assert figures["lo_leak_dbc"] == pytest.approx(expected, abs=0.5)


def test_second_harmonic_mixes_into_the_lo(tmp_path):
    # On one combiner the square of b and b2 leaves g1 b b2 at the LO, against 8 g1 h3 A b at the USB
    params = matched() | {"b2_v_1": 0.005}
    figures = upc_model.predict(params, tmp_path / "one")
    omega_lo, omega_usb = 2 * math.pi * F_LO, 2 * math.pi * (F_LO + F_BB)

    def tank(omega):
        return abs(1 / (params["tank_g_s"] + 1j * (omega * params["tank_c_f"] - 1 / (omega * params["tank_l_h"]))))

    expected = 20 * math.log10(0.005 * tank(omega_lo) / (8 * 1.26 * AMP * tank(omega_usb)))
    assert figures["lo_leak_dbc"] == pytest.approx(expected, abs=0.3)

    # the same harmonic on combiners 1 and 2, whose LO is opposite on one side, cancels
    cancelled = upc_model.predict(params | {"b2_v_2": 0.005}, tmp_path / "two")
    assert cancelled["lo_leak_dbc"] < -80


def test_reversed_lo_gives_lower_sideband(tmp_path):
    params = matched()
    params["quad_error_deg"] = 180.0
    param_file = tmp_path / "params.txt"
    upc_model.write_params(params, param_file)
    table = upc_model.run_model(param_file, tmp_path)
    bins = spectrum.envelope_spectrum(table["time"], table["v_out"], F_LO, F_BB, params["lead_in_s"])
    lower, upper = abs(bins[-2]), abs(bins[2])
    assert 20 * math.log10(lower / upper) > 40


def test_tank_fit_recovers_a_resonator():
    conductance, capacitance, inductance = 1.2e-3, 0.7e-12, 10e-9
    frequencies = 1.89e9 + np.arange(-30e6, 31e6, 10e6)
    omega = 2 * math.pi * frequencies
    impedances = 1 / (conductance + 1j * (omega * capacitance - 1 / (omega * inductance)))
    fitted = upc_model.fit_tank(frequencies, impedances)
    assert fitted[0] == pytest.approx(conductance, rel=1e-6)
    assert fitted[1] == pytest.approx(capacitance, rel=1e-6)
    assert fitted[2] == pytest.approx(inductance, rel=1e-6)
    assert fitted[3] < 1e-6


def test_missing_parameter_is_refused(tmp_path):
    params = matched()
    del params["g1_a_per_v2"]
    with pytest.raises(ModelError, match="g1_a_per_v2"):
        upc_model.write_params(params, tmp_path / "params.txt")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="can't open the parameter file"):
        upc_model.run_model(tmp_path / "absent.txt", tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:20], "not 'name value'"),
    (lambda lines: [lines[7], lines[6]] + lines[:6] + lines[8:], "where"),
    (lambda lines: lines[:3] + ["bb_amp_v seventy"] + lines[4:], "not 'name value'|where"),
    (lambda lines: lines + ["buf_gain 0.5"], "after the last parameter"),
])
def test_garbled_parameter_file_fails(tmp_path, damage, message):
    param_file = tmp_path / "params.txt"
    upc_model.write_params(matched(), param_file)
    lines = param_file.read_text().split("\n")[:-1]
    param_file.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(ModelError, match=message):
        upc_model.run_model(param_file, tmp_path)


STEP_V = 0.75e-3
CODES = (-32, 31)


@pytest.mark.parametrize("channel, offset_mv", [("i", 4.0), ("q", -2.5)])
def test_opposite_trim_cancels_offset(tmp_path, channel, offset_mv):
    params = plant_offset(matched(), channel, offset_mv * 1e-3)
    untrimmed = upc_model.predict(params, tmp_path / "untrimmed")
    same_sign = upc_model.predict(params | {f"trim_offset_{channel}_v": offset_mv * 1e-3}, tmp_path / "doubled")
    trimmed = upc_model.predict(params | {f"trim_offset_{channel}_v": -offset_mv * 1e-3}, tmp_path / "trimmed")
    assert same_sign["lo_leak_dbc"] - untrimmed["lo_leak_dbc"] == pytest.approx(6.02, abs=0.3)
    assert trimmed["lo_leak_dbc"] < -60


@pytest.mark.parametrize("channel", ["i", "q"])
def test_positive_trim_acts_like_the_p_pin_raised(tmp_path, channel):
    _, trim = upc_model.lo_phasor(matched() | {f"trim_offset_{channel}_v": 3e-3}, tmp_path / "trim")
    _, planted = upc_model.lo_phasor(plant_offset(matched(), channel, 3e-3), tmp_path / "planted")
    assert abs(trim - planted) < 0.01 * abs(planted)


@pytest.mark.parametrize("offset_codes", [(6.6, -2.8), (-2.8, 6.6), (-9.3, 4.1), (4.1, -9.3)])
def test_calibration_finds_the_codes(tmp_path, offset_codes):
    params = matched()
    for channel, codes in zip("iq", offset_codes):
        plant_offset(params, channel, codes * STEP_V)
    found = upc_model.calibrate_trim(params, STEP_V, CODES, tmp_path)
    assert abs(found["code_i"] + offset_codes[0]) <= 1
    assert abs(found["code_q"] + offset_codes[1]) <= 1
    assert found["exact_i"] == pytest.approx(-offset_codes[0], abs=0.2)
    assert found["exact_q"] == pytest.approx(-offset_codes[1], abs=0.2)
    # at most half a code left on each channel
    assert found["lo_leak_dbc"] < 20 * math.log10(math.hypot(0.5, 0.5) * STEP_V / (2 * AMP)) + 0.5
    assert found["untrimmed_lo_leak_dbc"] > found["lo_leak_dbc"] + 10


def test_calibration_stops_at_the_range(tmp_path):
    params = plant_offset(matched(), "i", 40 * STEP_V)
    found = upc_model.calibrate_trim(params, STEP_V, CODES, tmp_path)
    assert found["code_i"] == CODES[0]
    assert found["exact_i"] == pytest.approx(-40, abs=0.5)


@pytest.mark.parametrize("step", [None, "", "0.75 mV", float("nan"), float("inf"), 0.0, -0.75e-3])
def test_missing_or_garbled_trim_step_fails(tmp_path, step):
    with pytest.raises(ModelError, match="trim step"):
        upc_model.calibrate_trim(matched(), step, CODES, tmp_path)


@pytest.mark.parametrize("code_range", [None, (0, 31), (-32, "top"), (31, -32)])
def test_garbled_code_range_fails(tmp_path, code_range):
    with pytest.raises(ModelError, match="range"):
        upc_model.calibrate_trim(matched(), STEP_V, code_range, tmp_path)
