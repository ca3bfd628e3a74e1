"""Parameters of the behavioural model from block benches at the bench's own corner and sample.

The IP's whole output is never read here: the combiners, the QVCO, the RF tank and the
buffer are each measured on their own, and the model is compared with the transistors only
afterwards.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coredc import type_b_curve  # noqa: E402
from core_probe import core_devices  # noqa: E402
from meas import spectrum  # noqa: E402
from meas.spectrum import MeasurementError  # noqa: E402
from model import upc_model  # noqa: E402
from stimulus import ROOT, ip_deck, run_ngspice, with_signoff_cells  # noqa: E402

BB_AMP_V = 0.075
KICK_V = 0.0005
COMBINERS = range(1, 9)
PIN = {1: "bip", 2: "bin", 3: "bip", 4: "bin", 5: "bqp", 6: "bqn", 7: "bqp", 8: "bqn"}
PIN_SIGN = {1: 1, 2: -1, 3: 1, 4: -1, 5: 1, 6: -1, 7: 1, 8: -1}
LO_SIGN = {1: 1, 2: -1, 3: -1, 4: 1, 5: -1, 6: 1, 7: 1, 8: -1}

# IP at rest with the QVCO running, then a differential step of both channels up and down.
# The tanks start from a 1 mV kick as in the top bench; the LO is read over whole cycles of
# the rest window, and each step over the last part of its segment.
STEP_V = 0.005
REST_WINDOW_NS = (30.0, 40.0)
STEP_UP_NS = (40.0, 46.0)
STEP_DOWN_NS = (46.0, 52.0)
STEP_READ_NS = 3.0
EDGE_GUARD_S = 0.1e-9
# 6 ps: the 5 ps run gives the same image and LO leakage within 0.15 dB, trimmed or not, and
# 7 ps moves the trimmed LO leakage, a rounding residual, by 0.45 dB
REST_STEP_PS = 6
# baseband of the model's runs at rest, which sets only their length: 40 ns, 75 LO cycles
REST_BB_HZ = 50e6

# RF tank read at the LO and 10, 20 and 30 MHz either side
TANK_OFFSETS_HZ = np.arange(-30e6, 30.1e6, 10e6)


class BenchError(Exception):
    pass


def type_b_fingers(netlist_text):
    """Instance names of the type-B devices of each combiner: one device on the schematic, one per finger when extracted."""
    fingers = {k: [] for k in COMBINERS}
    for name, (drain, gate, source) in core_devices(netlist_text).items():
        gate_index = re.fullmatch(r"z([1-8])", gate)
        if gate_index and {drain, source} in ({"outp", "vss"}, {"outn", "vss"}):
            fingers[int(gate_index.group(1))].append(name)
    empty = [k for k, names in fingers.items() if not names]
    if empty:
        raise BenchError(f"no type-B device found for combiners {empty}")
    return fingers


def rest_baseband():
    """Baseband pins at 0.35 V through 50 ohm, both channels stepped up, then down."""
    lines = []
    for pin in ("bbip", "bbin", "bbqp", "bbqn"):
        sign = 1 if pin.endswith("p") else -1
        up, down = 0.35 + sign * STEP_V, 0.35 - sign * STEP_V
        points = [(0, 0.35), (STEP_UP_NS[0], 0.35), (STEP_UP_NS[0] + 0.1, up), (STEP_DOWN_NS[0], up),
                  (STEP_DOWN_NS[0] + 0.1, down)]
        lines.append(f"v{pin} s{pin} 0 pwl(" + " ".join(f"{t}n {v}" for t, v in points) + ")")
        lines.append(f"r{pin} s{pin} {pin} 50")
    return "\n".join(lines)


def rest_run(folder, vdd, band, vtune, fingers):
    """The IP at rest with its LO running, with each type-B device's g_m (its fingers summed) over time."""
    nodes = (["v(xdut.tip)", "v(xdut.tin)", "v(xdut.tqp)", "v(xdut.tqn)"] + [f"v(xdut.xcore.z{k})" for k in COMBINERS]
             + ["v(xdut.outp)", "v(xdut.outn)", "v(rfp)", "v(rfn)"])
    device = {k: [f"@m.xdut.xcore.{name}.msky130_fd_pr__nfet_01v8[gm]" for name in fingers[k]] for k in COMBINERS}
    every = [vector for k in COMBINERS for vector in device[k]]
    # KLU gives the same solution as the default solver and factors this matrix about 15% sooner
    body = f"""
.ic v(xdut.tip)={vdd + KICK_V} v(xdut.tin)={vdd - KICK_V}
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(nodes)} {' '.join(every)}
tran {REST_STEP_PS}p {STEP_DOWN_NS[1]}n 0 {REST_STEP_PS}p
wrdata rest.txt {' '.join(nodes)}
wrdata rest_gm.txt {' '.join(every)}
.endc
"""
    folder = run_ngspice(folder, "rest", ip_deck(vdd, band, vtune, rest_baseband(), body))
    table = spectrum.read_table(folder / "rest.txt", ["time", *nodes])
    devices = spectrum.read_table(folder / "rest_gm.txt", ["time", *every])
    if not np.array_equal(devices["time"], table["time"]):
        raise BenchError("the rest run wrote its g_m on other time points than its nodes")
    for k in COMBINERS:
        table[f"gm{k}"] = sum(devices[vector] for vector in device[k])
    return table


def phasor(time, wave, frequency, start, stop, harmonic=1):
    """Complex amplitude of the wave at a harmonic of frequency, over the whole cycles between start and stop."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 5:
        raise BenchError(f"only {cycles} LO cycles between {start*1e9:.1f} and {stop*1e9:.1f} ns")
    grid = start + np.arange(cycles * 64) / (64 * frequency)
    uniform = np.interp(grid, time, wave)
    return 2.0 * np.mean(uniform * np.exp(-2j * math.pi * harmonic * frequency * grid))


def mean_over(time, wave, frequency, start, stop):
    """Mean of the wave over the whole LO cycles that end at stop, sampled at mid-steps so
    that an edge at stop is left out."""
    cycles = math.floor((stop - start) * frequency)
    grid = stop - (np.arange(cycles * 64)[::-1] + 0.5) / (64 * frequency)
    return float(np.mean(np.interp(grid, time, wave)))


def lo_gain(time, gm, z, frequency, start, stop):
    """A device's LO current at its fundamental against its gate's, from its g_m and gate voltage over time.

    The fundamental of i = F(z) over whole cycles is the integral of g_m dz e^(-jwt) / (jwT)
    (by parts), which holds for any periodic z and needs no model of the device's curve.
    """
    cycles = math.floor((stop - start) * frequency)
    if cycles < 5:
        raise BenchError(f"only {cycles} LO cycles between {start*1e9:.1f} and {stop*1e9:.1f} ns")
    grid = start + np.arange(cycles * 512 + 1) / (512 * frequency)
    gate = np.interp(grid, time, z)
    middle = (grid[1:] + grid[:-1]) / 2
    current = np.sum(np.interp(middle, time, gm) * np.diff(gate) * np.exp(-2j * math.pi * frequency * middle))
    fundamental = 2 * current / (2j * math.pi * cycles)
    return fundamental / phasor(time, z, frequency, start, stop)


def model_lo_gain(params, k):
    """LO current against LO gate voltage of the model's device k beyond g_lin, with no offset:
    the cubic's share of a large b and the square's mixing of b with b2."""
    phase = np.arange(512) * 2 * math.pi / 512
    first = LO_SIGN[k] * params[f"b_v_{k}"] * np.exp(1j * math.radians(params[f"theta_deg_{k}"]))
    z = (first * np.exp(1j * phase)).real + params[f"b2_v_{k}"] * np.cos(2 * phase + math.radians(params[f"theta2_deg_{k}"]))
    current = params["g1_a_per_v2"] * z**2 + params["g3_a_per_v3"] * z**3
    return float((2 * np.mean(current * np.exp(-1j * phase)) / first).real)


def combiner_params(table, g1, g3):
    """Each combiner's gain, offset, LO at Z and phase, each type-B device's LO gain slope, the QVCO's quadrature error and frequency."""
    time = table["time"]
    rest = [t * 1e-9 for t in REST_WINDOW_NS]
    inside = (time >= rest[0]) & (time <= rest[1])
    lo_i = table["v(xdut.tip)"] - table["v(xdut.tin)"]
    lo_q = table["v(xdut.tqp)"] - table["v(xdut.tqn)"]
    try:
        f_lo = spectrum.lo_frequency(time[inside], lo_i[inside], least_cycles=10)
    except MeasurementError as error:
        raise BenchError(f"rest run: {error}") from None
    tank_i = phasor(time, lo_i, f_lo, *rest)
    tank_q = phasor(time, lo_q, f_lo, *rest)
    reference = {"i": tank_i / abs(tank_i), "q": tank_q / abs(tank_q)}
    # I leads Q: the Q tank's phasor lags the I tank's by 90 degrees plus the error
    quad_error = -math.degrees(np.angle(tank_q / tank_i)) - 90.0

    # Each step's Z mean is read over its last STEP_READ_NS, and its LO gain over the whole LO
    # cycles that end a little before the next edge
    steps = [(end * 1e-9 - STEP_READ_NS * 1e-9, end * 1e-9) for end in (STEP_UP_NS[1], STEP_DOWN_NS[1])]
    gain_windows = [(stop - EDGE_GUARD_S - (math.floor((STEP_READ_NS * 1e-9 - EDGE_GUARD_S) * f_lo) + 1e-6) / f_lo, stop - EDGE_GUARD_S)
                    for _, stop in steps]

    params = {"quad_error_deg": quad_error, "g1_a_per_v2": g1, "g3_a_per_v3": g3}
    gain, slope = {}, {}
    for k in COMBINERS:
        z = table[f"v(xdut.xcore.z{k})"]
        tank = reference["i" if k <= 4 else "q"]
        lo_at_z = phasor(time, z, f_lo, *rest) / (LO_SIGN[k] * tank)
        params[f"b_v_{k}"] = abs(lo_at_z)
        params[f"theta_deg_{k}"] = math.degrees(np.angle(lo_at_z))
        # second harmonic against twice the phase of the combiner's own tank
        second = phasor(time, z, f_lo, *rest, harmonic=2) / tank**2
        params[f"b2_v_{k}"] = abs(second)
        params[f"theta2_deg_{k}"] = math.degrees(np.angle(second))

        up, down = (mean_over(time, z, f_lo, *window) for window in steps)
        params[f"h3_{k}"] = PIN_SIGN[k] * (up - down) / (2 * STEP_V)

        # The type-B device's own LO gain at rest, and its slope between the steps
        gm = table[f"gm{k}"]
        gain[k] = lo_gain(time, gm, z, f_lo, *rest).real
        gain_up, gain_down = (lo_gain(time, gm, z, f_lo, *window).real for window in gain_windows)
        slope[k] = (gain_up - gain_down) / (2 * (up - down))

    # Each device's LO gain less the model's own cubic and b2 share is its linear term, and its
    # distance from the mean is referred to the input through 2 g1 h3_k
    linear = {k: gain[k] - model_lo_gain(params, k) for k in COMBINERS}
    g_lin = float(np.mean(list(linear.values())))
    params["g_lin_a_per_v"] = g_lin
    for k in COMBINERS:
        params[f"offset_v_{k}"] = (linear[k] - g_lin) / (2 * g1 * params[f"h3_{k}"])
    if not all(0.2 < params[f"h3_{k}"] < 5 for k in COMBINERS):
        raise BenchError("a combiner's baseband gain is out of range: " + ", ".join(f"{params[f'h3_{k}']:.3g}" for k in COMBINERS))
    return params, f_lo, slope


def rest_tank_lo(table, f_lo):
    """The transistors' LO at the tank in the rest window against the I tank, for comparison only."""
    time = table["time"]
    rest = [t * 1e-9 for t in REST_WINDOW_NS]
    reference = phasor(time, table["v(xdut.tip)"] - table["v(xdut.tin)"], f_lo, *rest)
    return phasor(time, table["v(xdut.outp)"] - table["v(xdut.outn)"], f_lo, *rest) / (reference / abs(reference))


def z_phasor(params, k):
    """Combiner k's LO at its Z node against the I tank, from b_k, theta_k and its tank's phase."""
    tank = 1.0 if k <= 4 else np.exp(-1j * (math.pi / 2 + math.radians(params["quad_error_deg"])))
    return LO_SIGN[k] * params[f"b_v_{k}"] * np.exp(1j * math.radians(params[f"theta_deg_{k}"])) * tank


def with_z_phasors(params, phasors):
    """The parameters with each combiner's b_k and theta_k set from its LO phasor at Z."""
    changed = dict(params)
    for k, value in phasors.items():
        own = value / z_phasor({**params, f"b_v_{k}": 1.0, f"theta_deg_{k}": 0.0}, k)
        changed[f"b_v_{k}"] = abs(own)
        changed[f"theta_deg_{k}"] = math.degrees(np.angle(own))
    return changed


def without_output_feedback(params, feedback, folder):
    """b_k and theta_k less the LO that the tank's own LO leakage puts back on each Z node.

    The rest run reads each Z node with the tank's LO leakage present, and feedback[k] of the
    tank voltage reaches Z node k through the type-B gate-drain capacitance. The tank fit
    holds that path already, so the model would count it twice. The tank's LO at rest is
    taken from the model itself: V solves V = model(b - feedback V), which is linear in the
    real and imaginary parts of V and is solved from three runs and confirmed by a fourth.
    Returns the parameters and the model's tank LO at rest.
    """
    folder = Path(folder)
    measured = {k: z_phasor(params, k) for k in COMBINERS}

    def residual(tank_lo, name):
        opened = with_z_phasors(params, {k: measured[k] - feedback[k] * tank_lo for k in COMBINERS})
        return upc_model.rest_tank_phasor(opened, folder / name) - tank_lo, opened

    try:
        closed, _ = residual(0.0, "feedback_0")
        scale = max(abs(closed), 1e-4)
        along_real, _ = residual(scale, "feedback_re")
        along_imag, _ = residual(1j * scale, "feedback_im")
        columns = [(along_real - closed) / scale, (along_imag - closed) / scale]
        system = np.array([[columns[0].real, columns[1].real], [columns[0].imag, columns[1].imag]])
        real, imag = np.linalg.solve(system, [-closed.real, -closed.imag])
        tank_lo = complex(real, imag)
        left, opened = residual(tank_lo, "feedback_solved")
    except (upc_model.ModelError, np.linalg.LinAlgError) as error:
        raise BenchError(f"output feedback: {error}") from None
    if abs(left) > 0.01 * abs(tank_lo) + 1e-6:
        raise BenchError(f"output feedback: the model's LO at rest is {abs(left)*1e3:.3g} mV off the solution")
    return opened, tank_lo


def tank_deck(vdd, band, f_lo):
    bits = [vdd if band >> bit & 1 else 0.0 for bit in range(3)]
    low, high = f_lo + TANK_OFFSETS_HZ[0], f_lo + TANK_OFFSETS_HZ[-1]
    return f"""RF tank impedance at the LO and its sidebands, QVCO off
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/upc_ind.spice
vsup vdd 0 {vdd}
xlrf outp outn vdd 0 upc_ind_rf
xamp outp outn band0 band1 band2 vq 0 upc_rfamp
xbuf outp outn rfp rfn vbuf vdd 0 upc_buf
rload rfp rfn 100
.include {ROOT}/benches/tank_load.spice
vb0 band0 0 {bits[0]}
vb1 band1 0 {bits[1]}
vb2 band2 0 {bits[2]}
iin outn outp dc 0 ac 1
.options noopiter
.control
set num_threads=1
ac lin {len(TANK_OFFSETS_HZ)} {low} {high}
let z = v(outp) - v(outn)
let count = length(z)
let index = 0
while index < count
  let f = real(frequency[index])
  let re = real(z[index])
  let im = imag(z[index])
  echo "tank $&f $&re $&im"
  let index = index + 1
end
{feedback_lines()}
.endc
.end
"""


def feedback_lines():
    """Control lines that print each Z node's voltage against the tank's at the LO, the middle frequency."""
    middle = len(TANK_OFFSETS_HZ) // 2
    lines = []
    for k in COMBINERS:
        lines += [f"let ratio = v(xcore.z{k})[{middle}] / z[{middle}]",
                  "let re = real(ratio)",
                  "let im = imag(ratio)",
                  f'echo "feedback {k} $&re $&im"']
    return "\n".join(lines)


def read_feedback(log):
    """Each Z node's voltage against the tank's at the LO, from the tank run's log."""
    feedback = {}
    for m in re.finditer(r"^feedback (\d) (\S+) (\S+)\s*$", log, re.M):
        try:
            value = complex(float(m.group(2)), float(m.group(3)))
        except ValueError:
            value = complex(math.nan)
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise BenchError(f"the tank run printed a feedback line that is not finite numbers: {m.group(0)}")
        feedback[int(m.group(1))] = value
    if sorted(feedback) != list(COMBINERS):
        raise BenchError(f"the tank run printed the feedback to {len(feedback)} of 8 Z nodes")
    return feedback


def tank_params(folder, vdd, band, f_lo):
    folder = run_ngspice(folder, "tank", tank_deck(vdd, band, f_lo))
    rows = [[float(value) for value in m.groups()]
            for m in re.finditer(r"^tank (\S+) (\S+) (\S+)\s*$", (folder / "tank.log").read_text(), re.M)]
    if len(rows) != len(TANK_OFFSETS_HZ):
        raise BenchError(f"the tank run printed {len(rows)} of {len(TANK_OFFSETS_HZ)} frequencies")
    frequency, real, imaginary = np.array(rows).T
    try:
        conductance, capacitance, inductance, error_db = upc_model.fit_tank(frequency, real + 1j * imaginary)
    except upc_model.ModelError as error:
        raise BenchError(str(error)) from None
    peak_mhz = 1e-6 / (2 * math.pi * math.sqrt(inductance * capacitance))
    feedback = read_feedback((folder / "tank.log").read_text())
    tank = {"tank_g_s": conductance, "tank_c_f": capacitance, "tank_l_h": inductance}
    return tank, feedback, error_db, peak_mhz


def buffer_gain(folder):
    text = with_signoff_cells(ROOT / "benches" / "buf.sp", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    folder = run_ngspice(folder, "buffer", text)
    found = re.search(r"^gain = (\S+)\s*$", (folder / "buffer.log").read_text(), re.M)
    if not found:
        raise BenchError("the buffer bench printed no gain")
    return float(found.group(1))


def model_params(folder, vdd, band, vtune):
    """Every parameter of the model at this corner and sample, and a few figures of the fits."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    curve = type_b_curve(folder)
    table = rest_run(folder, vdd, band, vtune, type_b_fingers(netlist))
    params, f_lo, slope = combiner_params(table, curve["g1_a_per_v2"], curve["g3_a_per_v3"])
    tank, feedback, error_db, peak_mhz = tank_params(folder, vdd, band, f_lo)
    params |= {"bb_amp_v": BB_AMP_V, "buf_gain": buffer_gain(folder)} | tank
    opened, tank_lo = without_output_feedback(upc_model.with_timing(params, f_lo, REST_BB_HZ), feedback, folder / "feedback")
    params |= {name: opened[name] for k in COMBINERS for name in (f"b_v_{k}", f"theta_deg_{k}")}
    transistors = rest_tank_lo(table, f_lo)
    notes = {"rest_lo_mhz": f_lo / 1e6, "tank_fit_error_db": error_db, "tank_peak_mhz": peak_mhz,
             "type_b_gm_ma_per_v": curve["gm_a_per_v"] * 1e3,
             "lo_gain_slope_a_per_v2": float(np.mean(list(slope.values()))),
             "feedback_z1": abs(feedback[1]), "feedback_z3": abs(feedback[3]),
             "rest_lo_tank_mv": abs(tank_lo) * 1e3, "rest_lo_tank_transistors_mv": abs(transistors) * 1e3,
             "rest_lo_tank_gap_db": 20 * math.log10(abs(transistors) / max(abs(tank_lo), 1e-12))}
    return params, f_lo, notes


def print_params(params, notes, prefix="param_"):
    """Every parameter on its own line, so the model's figures can be traced to their source."""
    for name in upc_model.parameter_names():
        if name in params:
            print(f"{prefix}{name} = {params[name]:.6g}")
    for name, value in notes.items():
        print(f"{prefix}{name} = {value:.6g}")


def run_model(folder, params, f_lo, f_bb):
    """The model's figures at the LO of the rest run and the given baseband."""
    try:
        return upc_model.predict(upc_model.with_timing(params, f_lo, f_bb), folder)
    except upc_model.ModelError as error:
        raise BenchError(f"model: {error}") from None

