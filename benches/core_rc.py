#!/usr/bin/env python3
"""Runs the core from its R+C extraction with its bias, baseband input and LO driver, probed at each finger's own terminals.

With wire resistance in the netlist every finger has its own piece of each net (NET__*), so the
probes are found in the netlist by each finger's model, gate and terminals, and the analyses
that read them are written here. Mode dc prints the systematic P-against-N offset at DC with the
LO at rest; mode headroom prints the type-B source potentials and the type-A, sink and tail
headroom with the LO running.
"""

import os
import re
import sys
from pathlib import Path

from stimulus import SimulationError, run_ngspice

COMBINERS = range(1, 9)
BASEBAND = {1: "bip", 2: "bin", 3: "bip", 4: "bin", 5: "bqp", 6: "bqn", 7: "bqp", 8: "bqn"}
TYPE_A = "sky130_fd_pr__nfet_01v8"
TYPE_B = "sky130_fd_pr__nfet_01v8"
STEP = 0.01
LEVELS = ("030", "035", "040")
# KLU solves the extracted wire network about four times faster than the default sparse
# solver, with the same figures; it is used here only, where no .noise is run.
SOLVER = ".option klu"
PRINTED = re.compile(r"^([a-z]\w*) = ([-+0-9.eE]+)$")


class BenchError(Exception):
    pass


def net_of(piece):
    return piece.split("__")[0].lower()


def core_netlist(text):
    """Port names and device lines (name, model, terminals) of the upc_core subcircuit."""
    match = re.search(r"^\.subckt\s+upc_core\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("upc_core not found in the netlist")
    ports = match.group(1).split()
    devices = []
    for line in match.group(2).split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            model = next((word for word in words[1:] if "sky130_fd_pr__" in word), None)
            if model:
                terminals = words[1:words.index(model)]
                devices.append((words[0], model.lower(), terminals))
    return ports, devices


def find_fingers(devices):
    """Fingers of every combiner: type-B ("b") as (name, drain, gate, source) with its source on
    VSS, and type-A ("ab" on the baseband bus, "al" on the LO pin) as (name, drain, gate, source)
    with the drain on the Z node."""
    fingers = {role: {k: [] for k in COMBINERS} for role in ("b", "ab", "al")}
    for name, model, terminals in devices:
        if model not in (TYPE_A, TYPE_B):
            continue
        if len(terminals) != 4:
            raise BenchError(f"device {name} has {len(terminals)} terminals, not 4")
        drain, gate, source, _ = terminals
        ends = {net_of(drain): drain, net_of(source): source}
        if model == TYPE_B and net_of(gate).startswith("z"):
            k = int(net_of(gate)[1:])
            if "vss" not in ends or len(ends) != 2:
                raise BenchError(f"type-B finger {name} has no source on VSS")
            other = next(piece for net, piece in ends.items() if net != "vss")
            fingers["b"][k].append((name, other, gate, ends["vss"]))
        elif model == TYPE_A and net_of(gate) == "vb1":
            for k in COMBINERS:
                z = f"z{k}"
                for role, feed in (("ab", BASEBAND[k]), ("al", f"la{k}")):
                    if set(ends) == {z, feed}:
                        fingers[role][k].append((name, ends[z], gate, ends[feed]))
    for role, each in fingers.items():
        counts = {len(found) for found in each.values()}
        if 0 in counts or len(counts) != 1:
            raise BenchError(f"{role} fingers a combiner: {[len(found) for found in each.values()]}")
    return fingers


def port_map(deck_text, ports):
    """Top-level node of each core port, from the deck's xcore line."""
    for line in deck_text.split("\n"):
        words = line.split()
        if words and words[0].lower() == "xcore":
            nodes = words[1:-1]
            if len(nodes) != len(ports):
                raise BenchError(f"xcore has {len(nodes)} nodes for {len(ports)} ports")
            return {port.lower(): node.lower() for port, node in zip(ports, nodes)}
    raise BenchError("the deck has no xcore line")


def node(piece, ports):
    """A piece as ngspice names it from the top: a port is the top-level node it is wired to."""
    return ports.get(piece.lower(), f"xcore.{piece.lower()}")


def adapted(deck_text, deck_path, header, netlist):
    """The deck with the kit and the extracted core from signoff, the other blocks from spice/."""
    lines = deck_text.split("\n")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            if Path(include.group(1)).stem == "upc_core":
                continue
            line = f".include {(deck_path.parent / include.group(1)).resolve()}"
        if line.strip().lower() == ".end":
            break
        out.append(line)
    return "\n".join(out)


def finger_probes(fingers, ports):
    """(vector name, ngspice expression) of every piece the figures read."""
    probes = []
    for k in COMBINERS:
        for f, (_, _, gate, source) in enumerate(fingers["b"][k], start=1):
            probes.append((f"bg_{k}_{f}", f"v({node(gate, ports)})"))
            probes.append((f"bs_{k}_{f}", f"v({node(source, ports)})"))
    return probes


def dc_control(fingers, ports):
    """Five operating points, at rest and 10 mV differential steps on I and on Q."""
    steps = [
        ("0", {"vbip": 0.35, "vbin": 0.35, "vbqp": 0.35, "vbqn": 0.35}),
        ("ip", {"vbip": 0.355, "vbin": 0.345, "vbqp": 0.35, "vbqn": 0.35}),
        ("in", {"vbip": 0.345, "vbin": 0.355, "vbqp": 0.35, "vbqn": 0.35}),
        ("qp", {"vbip": 0.35, "vbin": 0.35, "vbqp": 0.355, "vbqn": 0.345}),
        ("qn", {"vbip": 0.35, "vbin": 0.35, "vbqp": 0.345, "vbqn": 0.355}),
    ]
    lines = [SOLVER, ".control", "set num_threads=1"]
    for point, sources in steps:
        lines.append("")
        lines += [f"alter {source} dc = {value}" for source, value in sources.items()]
        lines.append("op")
        probes = finger_probes(fingers, ports) + [("vgb", "v(xbias.vgb)")]
        for name, expression in probes:
            lines.append(f"let p{point}_{name} = {expression}")
            lines.append(f"print p{point}_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def headroom_control(fingers, ports, deck_nodes):
    """One baseband period at each common mode after 10 ns of LO start-up: every probe averaged,
    every type-A finger's least VDS - VDSAT, the least sink and tail voltage."""
    saves = [expression for _, expression in finger_probes(fingers, ports)] + ["v(xbias.vgb)"]
    for role in ("ab", "al"):
        for k in COMBINERS:
            for name, drain, _, source in fingers[role][k]:
                saves += [f"v({node(drain, ports)})", f"v({node(source, ports)})",
                          f"@m.xcore.{name.lower()}.m{TYPE_A}[vdsat]"]
    saves += [f"v({name})" for name in deck_nodes]
    lines = [f".save {expression}" for expression in dict.fromkeys(saves)]
    lines += [SOLVER, ".control", "set num_threads=1"]
    # 20 ps: the type-B source means move by 0.006 mV at most against 10 ps, in about 60% of
    # the time. The least type-A and tail voltages are minima within each LO cycle and read up
    # to 1.6 and 4.2 mV high at this step, so they are for reference only. The headroom rows
    # are judged on the capacitance-only core at 10 ps.
    for level in LEVELS:
        lines += ["", f"alterparam cm = {int(level) / 100}", "reset", "tran 20p 110n 10n"]
        for name, expression in finger_probes(fingers, ports) + [("vgb", "v(xbias.vgb)")]:
            lines.append(f"meas tran a{level}_{name} avg {expression} from=10n to=110n")
            lines.append(f"print a{level}_{name}")
        for role in ("ab", "al"):
            for k in COMBINERS:
                for f, (name, drain, _, source) in enumerate(fingers[role][k], start=1):
                    margin = (f"v({node(drain, ports)}) - v({node(source, ports)})"
                              f" - @m.xcore.{name.lower()}.m{TYPE_A}[vdsat]")
                    lines.append(f"let m{level}_{role}_{k}_{f} = vecmin({margin})")
                    lines.append(f"print m{level}_{role}_{k}_{f}")
        for name in deck_nodes:
            lines.append(f"let n{level}_{name.replace('.', '_')} = vecmin(v({name}))")
            lines.append(f"print n{level}_{name.replace('.', '_')}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


SINKS = ("bip", "bin", "bqp", "bqn")
TAILS = ("xlo.s12", "xlo.s34", "xlo.s56", "xlo.s78")


def read_printed(log_text):
    """Every "name = number" line ngspice printed; the last value of a name counts."""
    values = {}
    for line in log_text.split("\n"):
        found = PRINTED.match(line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def need(values, name):
    if name not in values:
        raise BenchError(f"ngspice printed no {name}")
    return values[name]


def mean(items):
    return sum(items) / len(items)


def source_figures(sources):
    """Highest finger source potential, spread of the devices' mean source potentials and spread
    over every finger, in mV. Each device's own fingers differ alike in every combiner, so the
    spread between devices is the one that sets them apart."""
    every = [s for k in COMBINERS for s in sources[k]]
    means = [mean(sources[k]) for k in COMBINERS]
    return {
        "b_source_max_mv": 1000 * max(every),
        "b_source_spread_mv": 1000 * (max(means) - min(means)),
        "b_finger_spread_mv": 1000 * (max(every) - min(every)),
    }


def type_b_levels(values, prefix, count):
    """Mean gate-to-source voltage, mean gate and every finger's source potential of each combiner."""
    vgs, gates, sources = {}, {}, {}
    for k in COMBINERS:
        g = [need(values, f"{prefix}_bg_{k}_{f}") for f in range(1, count + 1)]
        s = [need(values, f"{prefix}_bs_{k}_{f}") for f in range(1, count + 1)]
        vgs[k] = mean([a - b for a, b in zip(g, s)])
        gates[k] = mean(g)
        sources[k] = s
    return vgs, gates, sources


def pn_offsets(rest, ip, in_, qp, qn, step=STEP):
    """Input-referred P-against-N offset a channel, in mV, from a per-combiner level at rest and
    at the four steps. I follows (1 - 2) + (3 - 4) and Q follows (6 - 5) + (8 - 7), as the LO
    leakage does."""
    def sum_i(z):
        return (z[1] - z[2]) + (z[3] - z[4])

    def sum_q(z):
        return (z[6] - z[5]) + (z[8] - z[7])

    gain_i = (sum_i(ip) - sum_i(in_)) / (2 * step)
    gain_q = (sum_q(qp) - sum_q(qn)) / (2 * step)
    if abs(gain_i) < 1e-3 or abs(gain_q) < 1e-3:
        raise BenchError(f"no gain to refer the offset to (I {gain_i:.4g}, Q {gain_q:.4g})")
    return 1000 * sum_i(rest) / gain_i, 1000 * sum_q(rest) / gain_q, gain_i, gain_q


def dc_figures(values, count):
    levels = {point: type_b_levels(values, f"p{point}", count) for point in ("0", "ip", "in", "qp", "qn")}
    offset_i, offset_q, gain_i, gain_q = pn_offsets(*(levels[point][0] for point in ("0", "ip", "in", "qp", "qn")))
    z_i, z_q, _, _ = pn_offsets(*(levels[point][1] for point in ("0", "ip", "in", "qp", "qn")))
    _, gates, sources = levels["0"]
    gate_bias = need(values, "p0_vgb")
    return {
        **source_figures(sources),
        "offset_i_mv": offset_i,
        "offset_q_mv": offset_q,
        "pn_offset_mv": max(abs(offset_i), abs(offset_q)),
        "z_offset_i_mv": z_i,
        "z_offset_q_mv": z_q,
        "gain_i": gain_i,
        "gain_q": gain_q,
        "z_vs_vgb_mv": 1000 * (mean(list(gates.values())) - gate_bias),
    }


LOWEST = ("vds_margin_mv", "sink_vds_min_v", "tail_vds_min_v")


def headroom_figures(values, fingers):
    """Figures at each common mode, named NAME_cmLEVEL, and the worst of the three under NAME."""
    count = len(fingers["b"][1])
    figures = {}
    for level in LEVELS:
        prefix = f"a{level}"
        _, gates, sources = type_b_levels(values, prefix, count)
        gate_bias = need(values, f"{prefix}_vgb")
        margins = [need(values, f"m{level}_{role}_{k}_{f}")
                   for role in ("ab", "al") for k in COMBINERS for f in range(1, len(fingers[role][k]) + 1)]
        each = {
            **source_figures(sources),
            "z_spread_mv": 1000 * max(abs(gates[k] - gate_bias) for k in COMBINERS),
            "vds_margin_mv": 1000 * min(margins),
            "sink_vds_min_v": min(need(values, f"n{level}_{name}") for name in SINKS),
            "tail_vds_min_v": min(need(values, f"n{level}_{name.replace('.', '_')}") for name in TAILS),
        }
        for name, value in each.items():
            figures[f"{name}_cm{level}"] = value
            if name not in figures:
                figures[name] = value
            elif name in LOWEST:
                figures[name] = min(figures[name], value)
            else:
                figures[name] = max(figures[name], value)
    return figures


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("dc", "headroom"):
        raise BenchError("usage: core_rc.py dc|headroom DECK")
    mode, deck = sys.argv[1], Path(sys.argv[2])
    netlist = os.environ["SIGNOFF_NETLIST"]
    ports, devices = core_netlist(Path(netlist).read_text())
    fingers = find_fingers(devices)
    deck_text = deck.read_text()
    wired = port_map(deck_text, ports)
    text = adapted(deck_text, deck, os.environ["SIGNOFF_HEADER"], netlist) + "\n"
    if mode == "dc":
        text += dc_control(fingers, wired)
    else:
        text += headroom_control(fingers, wired, SINKS + TAILS)
    name = f"core_rc_{mode}"
    folder = run_ngspice(os.environ["SIGNOFF_DIR"], name, text)
    values = read_printed((folder / f"{name}.log").read_text())
    if mode == "dc":
        figures = dc_figures(values, len(fingers["b"][1]))
    else:
        figures = headroom_figures(values, fingers)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, KeyError, ValueError) as error:
        print(f"core R+C bench failed: {error}", file=sys.stderr)
        sys.exit(1)
