#!/usr/bin/env python3
"""Core DC sweep: fits the combiner coefficients h1, h3, h4 and the type-B K (g1 = -Z_Y K) from operating points."""

import os
import re
import sys

import numpy as np

from stimulus import SimulationError, run_ngspice

CM = 0.35
# Half a 28-unit LO pair tail as it runs at tt. The tails sit at a VDS near 0.22 V, so they
# carry 260 uA rather than 28 units of 10.25 uA.
LO_DC = 130e-6
BB_STEPS = np.linspace(-0.1, 0.1, 21)
LO_STEPS = np.linspace(-10e-6, 10e-6, 11)
GRID_BB = np.linspace(-0.06, 0.06, 5)
GRID_LO = np.linspace(-30e-6, 30e-6, 5)

# LO sign of each LA node for an I-channel drive (LA1 +, LA2 -, LA3 -, LA4 +)
I_SIGNS = {1: 1, 2: -1, 3: -1, 4: 1}


class BenchError(Exception):
    pass


def deck(points):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = []
    for index, (x, lo) in enumerate(points):
        lines.append(f"alter vbip dc = {CM + x:.6f}")
        lines.append(f"alter vbin dc = {CM - x:.6f}")
        for node in range(1, 9):
            current = LO_DC + lo.get(node, 0.0)
            lines.append(f"alter ila{node} dc = {current:.9e}")
        lines.append("op")
        lines.append(
            f'echo "point {index} $&v(xcore.z1) $&v(xcore.z2) $&v(la1) $&i(voutp) $&i(voutn) $&v(xbias.vgb)"'
        )
        lines.append("destroy all")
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
* LO pair drains held at their DC current; type-B drains held at VDD through ammeters
ila1 la1 0 {LO_DC}
ila2 la2 0 {LO_DC}
ila3 la3 0 {LO_DC}
ila4 la4 0 {LO_DC}
ila5 la5 0 {LO_DC}
ila6 la6 0 {LO_DC}
ila7 la7 0 {LO_DC}
ila8 la8 0 {LO_DC}
voutp vdd outp 0
voutn vdd outn 0
.control
set num_threads=1
{control}
.endc
.end
"""


def simulate(points):
    work = run_ngspice(os.environ["SIGNOFF_DIR"], "coredc", deck(points))
    log = (work / "coredc.log").read_text()
    rows = {}
    for match in re.finditer(r"^point (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        rows[int(match.group(1))] = [float(value) for value in match.groups()[1:]]
    if sorted(rows) != list(range(len(points))):
        raise BenchError(f"{len(rows)} of {len(points)} operating points were printed")
    return np.array([rows[index] for index in range(len(points))])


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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, ValueError, KeyError) as error:
        print(f"coredc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
