#!/usr/bin/env python3
"""Core DC sweep with the LO driver at rest: fits the combiner coefficients h1, h3, h4 and the type-B K (g1 = -Z_Y K) from operating points."""

import os
import re
import sys

import numpy as np

from stimulus import SimulationError, run_ngspice

CM = 0.35
BB_STEPS = np.linspace(-0.1, 0.1, 21)
LO_STEPS = np.linspace(-10e-6, 10e-6, 11)
GRID_BB = np.linspace(-0.06, 0.06, 5)
GRID_LO = np.linspace(-30e-6, 30e-6, 5)

# Type-B curve: Z1 forced about its rest value over about the peak of a + b. The points are
# taken from a slow ramp in a transient, because every point of a DC sweep of this circuit
# falls back on gmin stepping. At 10 us a point the capacitive current is about 2 nA.
CURVE_SPAN_V = 0.2
CURVE_STEPS = 41
CURVE_POINT_S = 10e-6

# LO sign of each LA node for an I-channel drive (LA1 +, LA2 -, LA3 -, LA4 +)
I_SIGNS = {1: 1, 2: -1, 3: -1, 4: 1}


class BenchError(Exception):
    pass


def deck(points, curve_around=None):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = []
    for index, (x, lo) in enumerate(points):
        lines.append(f"alter vbip dc = {CM + x:.6f}")
        lines.append(f"alter vbin dc = {CM - x:.6f}")
        for node in range(1, 9):
            current = lo.get(node, 0.0)
            lines.append(f"alter ila{node} dc = {current:.9e}")
        lines.append("op")
        lines.append(
            f'echo "point {index} $&v(xcore.z1) $&v(xcore.z2) $&v(la1) $&i(voutp) $&i(voutn) $&v(xbias.vgb)"'
        )
        lines.append("destroy all")
    force = ""
    if curve_around is not None:
        # held at the first point for one point's time, then one ramp through the rest
        low, high = curve_around - CURVE_SPAN_V, curve_around + CURVE_SPAN_V
        force = (f"vforce xcore.z1 0 pwl(0 {low:.6f} {CURVE_POINT_S:.9g} {low:.6f} "
                 f"{CURVE_STEPS * CURVE_POINT_S:.9g} {high:.6f})")
        lines = [f"tran {CURVE_POINT_S:.9g} {CURVE_STEPS * CURVE_POINT_S:.9g} 0 {CURVE_POINT_S / 4:.9g}",
                 "linearize",
                 "let count = length(i(voutp))",
                 "let index = 1",
                 "while index < count",
                 "  let force_v = v(xcore.z1)[index]",
                 "  let drawn = i(voutp)[index]",
                 '  echo "curve $&force_v $&drawn"',
                 "  let index = index + 1",
                 "end"]
    control = "\n".join(lines)
    return f"""* core DC sweep
.include {header}
.include {netlist}
vsup vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ren 0 en_qvco 1k
vbip sbip 0 {CM}
vbin sbin 0 {CM}
vbqp sbqp 0 {CM}
vbqn sbqn 0 {CM}
rbip sbip bbip 50
rbin sbin bbin 50
rbqp sbqp bbqp 50
rbqn sbqn bbqn 50
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd 0 upc_bias
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd 0 upc_core
* LO driver at rest with its tank inputs at VDD, and added LO currents for the sweep
rtip vdd tip 1
rtin vdd tin 1
rtqp vdd tqp 1
rtqn vdd tqn 1
xlo tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv
ila1 la1 0 0
ila2 la2 0 0
ila3 la3 0 0
ila4 la4 0 0
ila5 la5 0 0
ila6 la6 0 0
ila7 la7 0 0
ila8 la8 0 0
* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim
* type-B drains held at VDD through ammeters
voutp vdd outp 0
voutn vdd outn 0
{force}
* a direct start never converges here, so go to gmin stepping at once
.options noopiter
.control
set num_threads=1
{control}
.endc
.end
"""


def simulate(points, folder=None):
    work = run_ngspice(folder or os.environ["SIGNOFF_DIR"], "coredc", deck(points))
    log = (work / "coredc.log").read_text()
    rows = {}
    for match in re.finditer(r"^point (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        rows[int(match.group(1))] = [float(value) for value in match.groups()[1:]]
    if sorted(rows) != list(range(len(points))):
        raise BenchError(f"{len(rows)} of {len(points)} operating points were printed")
    return np.array([rows[index] for index in range(len(points))])


def type_b_curve(folder=None):
    """Linear, square and cubic terms of one type-B device's current about its rest point.

    Z1 is forced by a source over +/- CURVE_SPAN_V about the value that the bias gives it,
    and the change of the OUTP current, which only xb1 of the OUTP devices sees, is fitted
    by a cubic in the distance from rest.
    """
    folder = folder or os.environ["SIGNOFF_DIR"]
    rest = simulate([(0.0, {})], folder)[0][0]
    work = run_ngspice(folder, "coredc_curve", deck([], curve_around=rest))
    rows = [(float(m.group(1)), float(m.group(2)))
            for m in re.finditer(r"^curve (\S+) (\S+)\s*$", (work / "coredc_curve.log").read_text(), re.M)]
    if len(rows) != CURVE_STEPS:
        raise BenchError(f"the type-B curve printed {len(rows)} of {CURVE_STEPS} points")
    force, drawn = np.array(rows).T
    g3, g1, gm, _ = np.polyfit(force - rest, drawn, 3)
    if not (gm > 0 and g1 > 0):
        raise BenchError(f"the type-B curve does not rise as a square law (gm {gm:.3g}, g1 {g1:.3g})")
    return {"z_rest_v": rest, "gm_a_per_v": gm, "g1_a_per_v2": g1, "g3_a_per_v3": g3}


def main():
    bb_points = [(x, {}) for x in BB_STEPS]
    lo_points = [(0.0, {1: y}) for y in LO_STEPS]
    grid_points = [(x, {node: sign * y for node, sign in I_SIGNS.items()}) for x in GRID_BB for y in GRID_LO]
    data = simulate(bb_points + lo_points + grid_points)
    bb = data[: len(bb_points)]
    lo = data[len(bb_points) : len(bb_points) + len(lo_points)]
    grid = data[len(bb_points) + len(lo_points) :]

    # h1 and h3: Z1 against the baseband pin voltage
    h1, h3, z0 = np.polyfit(BB_STEPS, bb[:, 0], 2)

    # h4: Z1 against the LA1 voltage, moved by the LO current
    la = lo[:, 2]
    h4 = np.polyfit(la - la.mean(), lo[:, 0], 1)[0]
    transresistance = np.polyfit(LO_STEPS, lo[:, 0], 1)[0]

    # type-B K: OUTP current against the half difference of Z1 and Z2
    half = (bb[:, 0] - bb[:, 1]) / 2
    k_b = np.polyfit(half, bb[:, 3], 2)[0] / 2

    # product term: differential output current against baseband and LO current
    x = np.repeat(GRID_BB, len(GRID_LO))
    y = np.tile(GRID_LO, len(GRID_BB))
    differential = grid[:, 3] - grid[:, 4]
    basis = np.column_stack([np.ones_like(x), x, y, x * y, x * x, y * y])
    coefficients, *_ = np.linalg.lstsq(basis, differential, rcond=None)
    product = coefficients[3]

    # in the I drive both combiners on a baseband node move, which lowers the LO transresistance
    z1_fit, *_ = np.linalg.lstsq(basis, grid[:, 0], rcond=None)
    transresistance_iq = z1_fit[2]
    cross = z1_fit[3]
    predicted = 8 * k_b * h3 * transresistance_iq

    if not (0.1 < abs(h3) < 10 and 0.1 < abs(h4) < 100 and k_b > 0):
        raise BenchError(f"fit out of range: h3 {h3}, h4 {h4}, K_B {k_b}")

    print(f"z0_v = {z0:.5g}")
    print(f"vgb_v = {bb[len(bb) // 2, 5]:.5g}")
    print(f"h1_per_v = {h1:.5g}")
    print(f"h3 = {h3:.5g}")
    print(f"h4 = {h4:.5g}")
    print(f"lo_transresistance_ohm = {transresistance:.5g}")
    print(f"lo_transresistance_iq_ohm = {transresistance_iq:.5g}")
    print(f"z_cross_per_v_a = {cross:.5g}")
    print(f"kb_ma_per_v2 = {k_b * 1e3:.5g}")
    print(f"product_per_v = {product:.5g}")
    print(f"product_predicted_per_v = {predicted:.5g}")
    print(f"product_ratio = {product / predicted:.4f}")

    curve = type_b_curve()
    print(f"typeb_gm_ma_per_v = {curve['gm_a_per_v'] * 1e3:.5g}")
    print(f"typeb_g1_ma_per_v2 = {curve['g1_a_per_v2'] * 1e3:.5g}")
    print(f"typeb_g3_ma_per_v3 = {curve['g3_a_per_v3'] * 1e3:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, ValueError, KeyError) as error:
        print(f"coredc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
