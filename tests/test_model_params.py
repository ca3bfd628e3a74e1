"""Known answers of the model's parameter extraction from a rest run, on synthetic waveforms."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_params  # noqa: E402

F_LO = 1.9e9
G1 = 6.3e-3
G3 = -5.0e-3


def synthetic_run(quad_error_deg, b, theta_deg, h3, gm):
    """Tanks and Z nodes as the rest run writes them, with known LO, gains and steps."""
    time = np.arange(0, 52e-9, 2e-12)
    omega = 2 * math.pi * F_LO
    table = {"time": time,
             "v(xdut.tip)": 1.8 + 0.5 * np.cos(omega * time), "v(xdut.tin)": 1.8 - 0.5 * np.cos(omega * time),
             "v(xdut.tqp)": 1.8 + 0.5 * np.sin(omega * time - math.radians(quad_error_deg)),
             "v(xdut.tqn)": 1.8 - 0.5 * np.sin(omega * time - math.radians(quad_error_deg))}
    step = np.where(time < 40e-9, 0.0, np.where(time < 46e-9, 1.0, -1.0)) * model_params.STEP_V
    operating = {}
    for k in range(1, 9):
        tank_phase = omega * time if k <= 4 else omega * time - math.pi / 2 - math.radians(quad_error_deg)
        lo = model_params.LO_SIGN[k] * b[k] * np.cos(tank_phase + math.radians(theta_deg[k]))
        table[f"v(xdut.xcore.z{k})"] = 0.74 + h3[k] * model_params.PIN_SIGN[k] * step + lo
        operating[k] = (gm[k], 0.74)
    return operating, table


def test_rest_run_parameters_come_back():
    b = {k: 0.10 + 0.002 * k for k in range(1, 9)}
    theta = {k: 90.0 + k for k in range(1, 9)}
    h3 = {k: 1.20 + 0.01 * k for k in range(1, 9)}
    gm = {k: 3.6e-3 for k in range(1, 9)}
    gm[3] = 3.7e-3
    params, f_lo = model_params.combiner_params(*synthetic_run(0.8, b, theta, h3, gm), G1, G3)
    assert f_lo == pytest.approx(F_LO, rel=1e-4)
    assert params["quad_error_deg"] == pytest.approx(0.8, abs=0.01)
    for k in range(1, 9):
        assert params[f"b_v_{k}"] == pytest.approx(b[k], rel=1e-3)
        assert params[f"theta_deg_{k}"] == pytest.approx(theta[k], abs=0.05)
        assert params[f"h3_{k}"] == pytest.approx(h3[k], rel=1e-3)

    # the one strong device reads as a positive offset, the others share the mean
    mean = np.mean(list(gm.values()))
    assert params["g_lin_a_per_v"] == pytest.approx(mean, rel=1e-6)
    assert params["offset_v_3"] == pytest.approx((3.7e-3 - mean) / (2 * G1 * h3[3]), rel=1e-3)
    assert params["offset_v_1"] == pytest.approx((3.6e-3 - mean) / (2 * G1 * h3[1]), rel=1e-3)


def test_quadrature_error_sign():
    flat = {k: 0.1 for k in range(1, 9)}
    params, _ = model_params.combiner_params(
        *synthetic_run(-1.5, flat, {k: 90.0 for k in range(1, 9)}, {k: 1.2 for k in range(1, 9)}, {k: 3.6e-3 for k in range(1, 9)}),
        G1, G3)
    assert params["quad_error_deg"] == pytest.approx(-1.5, abs=0.01)


def test_stopped_lo_fails():
    flat = {k: 0.1 for k in range(1, 9)}
    operating, table = synthetic_run(0.0, flat, {k: 90.0 for k in range(1, 9)}, {k: 1.2 for k in range(1, 9)},
                                     {k: 3.6e-3 for k in range(1, 9)})
    table["v(xdut.tip)"] = np.full_like(table["time"], 1.8)
    table["v(xdut.tin)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(model_params.BenchError, match="not running"):
        model_params.combiner_params(operating, table, G1, G3)


def test_type_b_fingers_of_the_extracted_core():
    netlist = """.subckt upc_core BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS
X11 VSS z1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=5.75 l=0.4
X105 OUTP z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.75 l=0.4
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.75 l=0.4
X0 BIP VB1 z1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25
""" + "".join(f"X{20 + k} OUTN z{k} VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.75 l=0.4\n" for k in range(2, 9)) + ".ends\n"
    fingers = model_params.type_b_fingers(netlist)
    assert fingers[1] == ["x11", "x105"]
    assert fingers[5] == ["x25"]


def test_missing_type_b_device_fails():
    netlist = ".subckt upc_core A B\nX11 VSS z1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=5.75 l=0.4\n.ends\n"
    with pytest.raises(model_params.BenchError, match="no type-B device"):
        model_params.type_b_fingers(netlist)
