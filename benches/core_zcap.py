#!/usr/bin/env python3
"""Extracted Z-node wiring capacitance of the drawn core, and its I against Q match."""

import os
import re
import sys
from collections import defaultdict

Z_NODES = [f"z{k}" for k in range(1, 9)]
# each I-side combiner against the Q-side one in the same role (same type-B side and LO sign pattern)
PAIRS = [("z1", "z5"), ("z2", "z6"), ("z3", "z7"), ("z4", "z8")]
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text):
    match = VALUE.match(text)
    unit = match.group(2).lower() if match else None
    if unit is None or unit not in SCALE:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[unit]


def read_caps(path, cell="upc_core"):
    """Capacitors inside the cell's subcircuit, as {z node: {other net: fF}}."""
    caps = defaultdict(lambda: defaultdict(float))
    inside = False
    found = False
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                inside = found = True
                continue
            if head == ".ends":
                inside = False
                continue
            if not inside or not head.startswith("c"):
                continue
            if len(words) != 4:
                raise ValueError(f"unreadable capacitor line: {line.strip()}")
            a, b = words[1], words[2]
            value = farads(words[3]) * 1e15
            for node, other in ((a, b), (b, a)):
                if node in Z_NODES:
                    caps[node][other] += value
    if not found:
        raise ValueError(f"no subcircuit {cell} in {path}")
    missing = [z for z in Z_NODES if sum(caps[z].values()) <= 0]
    if missing:
        raise ValueError(f"no extracted capacitance on {', '.join(missing)}")
    return caps


def group(other, own_bb, own_la):
    if other in ("VSS", "0", "GND"):
        return "ground"
    if other == own_bb:
        return "own_baseband"
    if other == own_la:
        return "own_lo"
    if other in Z_NODES:
        return "other_z"
    return "other_nets"


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        print(f"core_zcap: no extracted netlist at SIGNOFF_NETLIST={path!r}", file=sys.stderr)
        return 1
    try:
        caps = read_caps(path)
    except ValueError as error:
        print(f"core_zcap: {error}", file=sys.stderr)
        return 1

    baseband = {1: "BIP", 2: "BIN", 3: "BIP", 4: "BIN", 5: "BQP", 6: "BQN", 7: "BQP", 8: "BQN"}
    totals = {}
    parts = defaultdict(list)
    for k, z in enumerate(Z_NODES, start=1):
        totals[z] = sum(caps[z].values())
        split = defaultdict(float)
        for other, value in caps[z].items():
            split[group(other, baseband[k], f"LA{k}")] += value
        for name in ("ground", "own_baseband", "own_lo", "other_z", "other_nets"):
            parts[name].append(split[name])
        print(f"{z}_wiring_ff = {totals[z]:.4f}")

    for name, values in parts.items():
        print(f"z_{name}_mean_ff = {sum(values) / len(values):.4f}")
    print(f"z_wiring_mean_ff = {sum(totals.values()) / len(totals):.4f}")
    print(f"z_spread_ff = {max(totals.values()) - min(totals.values()):.4f}")
    print(f"i_q_diff_ff = {max(abs(totals[i] - totals[q]) for i, q in PAIRS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
