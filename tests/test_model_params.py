"""Known answers of the model's parameter extraction: a rest run on synthetic waveforms, and the output feedback."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_params  # noqa: E402
from model import upc_model  # noqa: E402

F_LO = 1.9e9
G1 = 6.3e-3
G3 = -5.0e-3


def synthetic_run(quad_error_deg, b, theta_deg, h3, gm, b2=None, theta2_deg=None, g1=None):
    """Tanks, Z nodes and type-B g_m as the rest run writes them, with known LO, second harmonic,
    gains, steps and cubic devices (linear term gm[k], square term g1[k], cubic G3)."""
    g1 = g1 or {k: G1 for k in range(1, 9)}
    time = np.arange(0, 52e-9, 2e-12)
    omega = 2 * math.pi * F_LO
    table = {"time": time,
             "v(xdut.tip)": 1.8 + 0.5 * np.cos(omega * time), "v(xdut.tin)": 1.8 - 0.5 * np.cos(omega * time),
             "v(xdut.tqp)": 1.8 + 0.5 * np.sin(omega * time - math.radians(quad_error_deg)),
             "v(xdut.tqn)": 1.8 - 0.5 * np.sin(omega * time - math.radians(quad_error_deg))}
    step = np.where(time < 40e-9, 0.0, np.where(time < 46e-9, 1.0, -1.0)) * model_params.STEP_V
    for k in range(1, 9):
        tank_phase = omega * time if k <= 4 else omega * time - math.pi / 2 - math.radians(quad_error_deg)
        lo = model_params.LO_SIGN[k] * b[k] * np.cos(tank_phase + math.radians(theta_deg[k]))
        if b2:
            lo = lo + b2[k] * np.cos(2 * tank_phase + math.radians(theta2_deg[k]))
        swing = h3[k] * model_params.PIN_SIGN[k] * step + lo
        table[f"v(xdut.xcore.z{k})"] = 0.74 + swing
        table[f"gm{k}"] = gm[k] + 2 * g1[k] * swing + 3 * G3 * swing**2
    return table


def test_rest_run_parameters_come_back():
    b = {k: 0.10 + 0.002 * k for k in range(1, 9)}
    theta = {k: 90.0 + k for k in range(1, 9)}
    h3 = {k: 1.20 + 0.01 * k for k in range(1, 9)}
    gm = {k: 3.6e-3 for k in range(1, 9)}
    gm[3] = 3.7e-3
    g1 = {k: G1 * (1 + 0.01 * (k - 4)) for k in range(1, 9)}
    params, f_lo, slope = model_params.combiner_params(synthetic_run(0.8, b, theta, h3, gm, g1=g1), G1, G3)
    assert f_lo == pytest.approx(F_LO, rel=1e-4)
    assert params["quad_error_deg"] == pytest.approx(0.8, abs=0.01)
    for k in range(1, 9):
        assert params[f"b_v_{k}"] == pytest.approx(b[k], rel=1e-3)
        assert params[f"theta_deg_{k}"] == pytest.approx(theta[k], abs=0.05)
        assert params[f"h3_{k}"] == pytest.approx(h3[k], rel=1e-3)
        assert slope[k] == pytest.approx(g1[k], rel=2e-3)
    assert params["g1_a_per_v2"] == G1
    assert params["g3_a_per_v3"] == G3

    # the one strong device reads as a positive offset, the others share the mean
    mean = np.mean(list(gm.values()))
    g1_mean = G1
    assert params["g_lin_a_per_v"] == pytest.approx(mean, rel=1e-3)
    assert params["offset_v_3"] == pytest.approx((3.7e-3 - mean) / (2 * g1_mean * h3[3]), rel=0.01)
    assert params["offset_v_1"] == pytest.approx((3.6e-3 - mean) / (2 * g1_mean * h3[1]), rel=0.01)


def test_lo_gain_of_a_square_law_device():
    # i = gm z + g1 z^2 with z = b cos: the fundamental is gm b whatever g1 is
    time = np.arange(0, 12e-9, 3e-12)
    z = 0.7 + 0.12 * np.cos(2 * math.pi * F_LO * time + 0.3)
    gm = 3.6e-3 + 2 * G1 * (z - 0.7)
    gain = model_params.lo_gain(time, gm, z, F_LO, 1e-9, 11e-9)
    assert gain.real == pytest.approx(3.6e-3, rel=1e-3)
    assert abs(gain.imag) < 1e-3 * 3.6e-3


def test_quadrature_error_sign():
    flat = {k: 0.1 for k in range(1, 9)}
    params, _, _ = model_params.combiner_params(
        synthetic_run(-1.5, flat, {k: 90.0 for k in range(1, 9)}, {k: 1.2 for k in range(1, 9)}, {k: 3.6e-3 for k in range(1, 9)}),
        G1, G3)
    assert params["quad_error_deg"] == pytest.approx(-1.5, abs=0.01)


def test_stopped_lo_fails():
    flat = {k: 0.1 for k in range(1, 9)}
    table = synthetic_run(0.0, flat, {k: 90.0 for k in range(1, 9)}, {k: 1.2 for k in range(1, 9)},
                          {k: 3.6e-3 for k in range(1, 9)})
    table["v(xdut.tip)"] = np.full_like(table["time"], 1.8)
    table["v(xdut.tin)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(model_params.BenchError, match="not running"):
        model_params.combiner_params(table, G1, G3)


def test_type_b_fingers_of_the_extracted_core():
    netlist = """.subckt upc_core BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS
X11 VSS z1 OUTP VSS sky130_fd_pr__nfet_01v8 w=5.75 l=0.4
X105 OUTP z1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.75 l=0.4
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.75 l=0.4
X0 BIP VB1 z1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25
""" + "".join(f"X{20 + k} OUTN z{k} VSS VSS sky130_fd_pr__nfet_01v8 w=5.75 l=0.4\n" for k in range(2, 9)) + ".ends\n"
    fingers = model_params.type_b_fingers(netlist)
    assert fingers[1] == ["x11", "x105"]
    assert fingers[5] == ["x25"]


def test_missing_type_b_device_fails():
    netlist = ".subckt upc_core A B\nX11 VSS z1 OUTP VSS sky130_fd_pr__nfet_01v8 w=5.75 l=0.4\n.ends\n"
    with pytest.raises(model_params.BenchError, match="no type-B device"):
        model_params.type_b_fingers(netlist)


def test_second_harmonic_comes_back():
    flat = {k: 0.1 for k in range(1, 9)}
    b2 = {k: 0.002 + 0.0007 * k for k in range(1, 9)}
    theta2 = {k: -170.0 + 40.0 * k for k in range(1, 9)}
    params, _, _ = model_params.combiner_params(
        synthetic_run(1.2, flat, {k: 95.0 for k in range(1, 9)}, {k: 1.2 for k in range(1, 9)},
                      {k: 3.6e-3 for k in range(1, 9)}, b2, theta2), G1, G3)
    for k in range(1, 9):
        assert params[f"b2_v_{k}"] == pytest.approx(b2[k], rel=1e-3)
        assert (params[f"theta2_deg_{k}"] - theta2[k] + 180) % 360 - 180 == pytest.approx(0, abs=0.1)
        assert params[f"b_v_{k}"] == pytest.approx(0.1, rel=1e-3)


def model_at_rest(offset_i_v=0.0):
    """Eight equal combiners with a tank centred on the LO, and a differential offset on I."""
    params = {"bb_amp_v": 0.075, "quad_error_deg": 1.0, "g_lin_a_per_v": 3.6e-3, "g1_a_per_v2": G1,
              "g3_a_per_v3": G3, "tank_g_s": 1.2e-3, "tank_l_h": 10e-9, "buf_gain": 0.5}
    params["tank_c_f"] = 1.0 / ((2 * math.pi * F_LO) ** 2 * params["tank_l_h"])
    for k in range(1, 9):
        params |= {f"h3_{k}": 1.25, f"offset_v_{k}": 0.0, f"b_v_{k}": 0.12, f"theta_deg_{k}": 93.0,
                   f"b2_v_{k}": 0.0, f"theta2_deg_{k}": 0.0}
    for k in range(1, 5):
        params[f"offset_v_{k}"] = (0.5 if k % 2 else -0.5) * offset_i_v
    return upc_model.with_timing(params, F_LO, 10e6)


def test_tank_lo_at_rest_from_an_offset(tmp_path):
    # 2 g1 h3 O b into 1/G, opposite in sign to the I combiners' LO at Z
    params = model_at_rest(4e-3)
    tank_lo = upc_model.rest_tank_phasor(params, tmp_path)
    assert abs(tank_lo) == pytest.approx(2 * G1 * 1.25 * 4e-3 * 0.12 / 1.2e-3, rel=0.01)
    assert math.degrees(np.angle(tank_lo)) == pytest.approx(93.0 - 180.0, abs=1.0)


# a B1 Z node follows the tank voltage, a B2 Z node follows it reversed
FEEDBACK = {k: (1 if k in (1, 2, 5, 6) else -1) * 0.05 * np.exp(1j * math.radians(22.0)) for k in range(1, 9)}


@pytest.mark.parametrize("offset_mv, theta_step", [(4.0, 0.0), (-2.5, 0.4)])
def test_output_feedback_is_taken_out(tmp_path, offset_mv, theta_step):
    opened = model_at_rest(offset_mv * 1e-3)
    for k in range(1, 9):
        opened[f"theta_deg_{k}"] += theta_step * k
    true_lo = upc_model.rest_tank_phasor(opened, tmp_path / "truth")
    measured = model_params.with_z_phasors(
        opened, {k: model_params.z_phasor(opened, k) + FEEDBACK[k] * true_lo for k in range(1, 9)})
    closed_lo = upc_model.rest_tank_phasor(measured, tmp_path / "closed")
    # the feedback counted twice moves the LO by several dB, so the test can see it
    assert abs(20 * math.log10(abs(closed_lo) / abs(true_lo))) > 3

    found, tank_lo = model_params.without_output_feedback(measured, FEEDBACK, tmp_path / "found")
    assert abs(tank_lo - true_lo) < 0.01 * abs(true_lo)
    for k in range(1, 9):
        assert found[f"b_v_{k}"] == pytest.approx(opened[f"b_v_{k}"], rel=1e-4)
        assert found[f"theta_deg_{k}"] == pytest.approx(opened[f"theta_deg_{k}"], abs=0.01)


def test_no_feedback_leaves_the_combiners(tmp_path):
    params = model_at_rest(3e-3)
    found, tank_lo = model_params.without_output_feedback(params, {k: 0j for k in range(1, 9)}, tmp_path)
    assert tank_lo == pytest.approx(upc_model.rest_tank_phasor(params, tmp_path / "plain"), rel=1e-3)
    for k in range(1, 9):
        assert found[f"b_v_{k}"] == pytest.approx(0.12, rel=1e-9)
        assert found[f"theta_deg_{k}"] == pytest.approx(93.0, abs=1e-6)


FEEDBACK_LOG = "".join(f"feedback {k} {0.022 * (1 if k in (1, 2, 5, 6) else -1):.4f} 0.0089\n" for k in range(1, 9))


def test_feedback_read_from_the_tank_log():
    feedback = model_params.read_feedback("tank 1.86e9 700 90\n" + FEEDBACK_LOG)
    assert feedback[1] == pytest.approx(0.022 + 0.0089j)
    assert feedback[3] == pytest.approx(-0.022 + 0.0089j)


@pytest.mark.parametrize("log", [
    FEEDBACK_LOG.replace("feedback 5", "feedback_5"),
    FEEDBACK_LOG.replace("0.0089\nfeedback 2", "nan?\nfeedback 2"),
    FEEDBACK_LOG.replace("0.0089\nfeedback 3", "nan\nfeedback 3"),
    "",
])
def test_missing_or_garbled_feedback_fails(log):
    with pytest.raises(model_params.BenchError, match="feedback"):
        model_params.read_feedback(log)
