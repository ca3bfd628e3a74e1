"""Runs the real-number model upc_model.sv in Icarus and measures its output with the benches' spectrum code."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from meas import spectrum
from meas.spectrum import MeasurementError

SOURCE = Path(__file__).resolve().parent / "upc_model.sv"
PERIODS = 2
# The tank settles in about 1 ns, and the spectrum code needs 20 samples a cycle
LEAD_IN_S = 20e-9
SAMPLES_PER_CYCLE = 24
COMBINERS = range(1, 9)

# parameters that a bench may leave out: the baseband offset trim of each channel
DEFAULT_ZERO = ("trim_offset_i_v", "trim_offset_q_v")


class ModelError(Exception):
    """The model could not be built, run or measured."""


def parameter_names():
    """Names in the order in which upc_model.sv reads them."""
    names = ["f_lo_hz", "f_bb_hz", "bb_amp_v", "lead_in_s", "record_s", "samples_per_cycle"]
    for k in COMBINERS:
        names += [f"h3_{k}", f"offset_v_{k}", f"b_v_{k}", f"theta_deg_{k}", f"b2_v_{k}", f"theta2_deg_{k}"]
    names += ["quad_error_deg", "g_lin_a_per_v", "g1_a_per_v2", "g3_a_per_v3",
              "tank_g_s", "tank_c_f", "tank_l_h", "buf_gain"] + list(DEFAULT_ZERO)
    return names


def write_params(params, path):
    """The parameter file, a 'name value' line each; every parameter but the trims must be there and finite."""
    params = {name: 0.0 for name in DEFAULT_ZERO} | dict(params)
    missing = [name for name in parameter_names() if name not in params]
    if missing:
        raise ModelError(f"the model lacks the parameters {', '.join(missing)}")
    extra = sorted(set(params) - set(parameter_names()))
    if extra:
        raise ModelError(f"the model has no parameters named {', '.join(extra)}")
    bad = [name for name in parameter_names() if not math.isfinite(float(params[name]))]
    if bad:
        raise ModelError(f"the parameters {', '.join(bad)} are not finite")
    Path(path).write_text("".join(f"{name} {float(params[name]):.12e}\n" for name in parameter_names()))


def with_timing(params, f_lo_hz, f_bb_hz):
    """The parameters with the LO, the baseband and the record of two baseband periods set."""
    return {**params, "f_lo_hz": f_lo_hz, "f_bb_hz": f_bb_hz, "lead_in_s": LEAD_IN_S,
            "record_s": PERIODS / f_bb_hz, "samples_per_cycle": SAMPLES_PER_CYCLE}


def run_model(param_file, folder):
    """Compiles and runs the model on a written parameter file; returns the output table."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder = Path(folder)
    binary = folder / "upc_model.vvp"
    wave = folder / "model_wave.txt"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(SOURCE)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    wave.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={Path(param_file).resolve()}", f"+out={wave.resolve()}"],
                          capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        lines = [line for line in (done.stdout + done.stderr).split("\n") if line.strip()]
        raise ModelError(f"the model stopped: {lines[0] if lines else 'exit code ' + str(done.returncode)}")
    try:
        return spectrum.read_table(wave, ["time", "v_out", "lo_i", "lo_q"])
    except MeasurementError as error:
        raise ModelError(str(error)) from None


def measure(table, f_bb_hz, lead_in_s=LEAD_IN_S):
    """USB power and the other tones against it, mixed down by the model's own LO."""
    time = table["time"]
    found = spectrum.demodulated_spectrum(time, table["v_out"], table["lo_i"], table["lo_q"],
                                          f_bb_hz, lead_in_s, PERIODS)
    lo_hz = spectrum.lo_frequency(time, table["lo_i"])
    return spectrum.figures(found, PERIODS, spectrum.band_bins(lo_hz, f_bb_hz, PERIODS)), found


def rest_tank_phasor(params, folder):
    """The model's LO at the tank with the baseband at rest, as a phasor against its own LOI."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    param_file = folder / "model_params.txt"
    write_params({**params, "bb_amp_v": 0.0}, param_file)
    table = run_model(param_file, folder)
    cycles = len(table["time"]) // SAMPLES_PER_CYCLE
    if cycles < 20:
        raise ModelError(f"the model's record holds {cycles} LO cycles, too few for its LO at rest")
    time = table["time"][-cycles * SAMPLES_PER_CYCLE:]
    tank = table["v_out"][-cycles * SAMPLES_PER_CYCLE:] / params["buf_gain"]
    return complex(2.0 * np.mean(tank * np.exp(-2j * math.pi * params["f_lo_hz"] * time)))


def predict(params, folder):
    """Writes the parameters into folder, runs the model and returns its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    param_file = folder / "model_params.txt"
    write_params(params, param_file)
    table = run_model(param_file, folder)
    try:
        figures, _ = measure(table, params["f_bb_hz"], params["lead_in_s"])
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    return figures


def fit_tank(frequencies_hz, impedances):
    """Parallel G, C and L whose admittance fits the tank's at the given frequencies.

    G is the mean real part of the admittance, and C and 1/L fit its imaginary part
    w C - 1/(w L) by least squares. Returns G, C, L and the worst error of |Z| in dB.
    """
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    impedances = np.asarray(impedances, dtype=complex)
    if len(frequencies_hz) < 3 or len(frequencies_hz) != len(impedances):
        raise ModelError("the tank fit needs at least three frequencies, each with an impedance")
    if not np.all(np.isfinite(impedances)) or np.any(impedances == 0):
        raise ModelError("the tank impedance holds a zero or a value that is not finite")
    omega = 2 * math.pi * frequencies_hz
    admittance = 1.0 / impedances
    conductance = float(np.mean(admittance.real))
    # columns scaled to the middle frequency, so that the solve is well conditioned
    middle = float(np.mean(omega))
    basis = np.column_stack([omega / middle, -middle / omega])
    (scaled_c, scaled_inverse_l), *_ = np.linalg.lstsq(basis, admittance.imag, rcond=None)
    capacitance, inverse_l = scaled_c / middle, scaled_inverse_l * middle
    if conductance <= 0 or capacitance <= 0 or inverse_l <= 0:
        raise ModelError(f"the tank does not fit a parallel resonator (G {conductance:.3g}, C {capacitance:.3g}, 1/L {inverse_l:.3g})")
    fitted = 1.0 / (conductance + 1j * (omega * capacitance - inverse_l / omega))
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(impedances)))))
    return conductance, float(capacitance), float(1.0 / inverse_l), error_db


def lo_phasor(params, folder):
    """The model's figures and the complex LO bin at the output, against the model's own LOI."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    param_file = folder / "model_params.txt"
    write_params(params, param_file)
    table = run_model(param_file, folder)
    try:
        figures, found = measure(table, params["f_bb_hz"], params["lead_in_s"])
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    return figures, complex(found[0])


def trim_step(step_v):
    """The trim's input-referred volts per code, refused unless a positive finite number."""
    try:
        step = float(step_v)
    except (TypeError, ValueError):
        raise ModelError(f"the trim step '{step_v}' is not a number") from None
    if not math.isfinite(step) or step <= 0:
        raise ModelError(f"the trim step {step_v} is not a positive finite number of volts")
    return step


def calibrate_trim(params, step_v, code_range, folder, probe_code=8):
    """Trim codes for the least LO leakage, found from the output as a radio would find them.

    The model runs untrimmed and with each channel alone at probe_code. The LO phasor at the
    output is linear in the trim, so the two probes give a 2x2 real system whose solution is
    rounded to codes within code_range and confirmed by one more run.
    """
    step = trim_step(step_v)
    try:
        low, high = (int(code) for code in code_range)
    except (TypeError, ValueError):
        raise ModelError(f"the trim code range {code_range} is not two integers") from None
    if not low < 0 < high or not low <= probe_code <= high or probe_code == 0:
        raise ModelError(f"probe code {probe_code} and code range {low} to {high} do not fit a signed trim")
    folder = Path(folder)

    def run(code_i, code_q):
        trimmed = {**params, "trim_offset_i_v": code_i * step, "trim_offset_q_v": code_q * step}
        return lo_phasor(trimmed, folder / f"trim_{code_i}_{code_q}")

    untrimmed, lo_zero = run(0, 0)
    _, lo_i = run(probe_code, 0)
    _, lo_q = run(0, probe_code)
    per_code_i = (lo_i - lo_zero) / probe_code
    per_code_q = (lo_q - lo_zero) / probe_code
    system = np.array([[per_code_i.real, per_code_q.real], [per_code_i.imag, per_code_q.imag]])
    # The I and Q trims move the LO phasor about 90 degrees apart; a small determinant means they don't.
    if abs(np.linalg.det(system)) < 1e-3 * abs(per_code_i) * abs(per_code_q):
        raise ModelError("the I and Q trims move the LO at the output along one line, so no codes can be solved for")
    exact = np.linalg.solve(system, [-lo_zero.real, -lo_zero.imag])
    code_i, code_q = (int(min(max(round(float(code)), low), high)) for code in exact)

    trimmed, lo_trimmed = run(code_i, code_q)
    return {"code_i": code_i, "code_q": code_q, "exact_i": float(exact[0]), "exact_q": float(exact[1]),
            "lo_leak_dbc": trimmed["lo_leak_dbc"], "untrimmed_lo_leak_dbc": untrimmed["lo_leak_dbc"],
            "figures": trimmed}
