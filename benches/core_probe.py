#!/usr/bin/env python3
"""Runs a plain deck that probes the core's type-A devices, on the schematic or the extracted core.

The extracted core has one device a finger under names that Magic chose, so each probe of
xabK or xalK is pointed at one finger of that device, found by its terminals.
"""

import os
import re
import sys
from pathlib import Path

from stimulus import SimulationError, run_ngspice, with_signoff_cells

BASEBAND = {1: "bip", 2: "bin", 3: "bip", 4: "bin", 5: "bqp", 6: "bqn", 7: "bqp", 8: "bqn"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def core_devices(netlist_text):
    """Instance name, drain, gate and source of every device line in the upc_core subcircuit."""
    match = re.search(r"^\.subckt\s+upc_core\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("upc_core not found in the netlist")
    devices = {}
    for line in match.group(0).lower().split("\n"):
        words = line.split()
        if len(words) >= 5 and words[0].startswith("x") and "fet" in line:
            devices[words[0]] = tuple(words[1:4])
    return devices


def finger(devices, role, index):
    """One finger of xabK (role ab) or xalK (role al): its own name on the schematic, else by terminals."""
    own = f"x{role}{index}"
    if own in devices:
        return own
    source = BASEBAND[index] if role == "ab" else f"la{index}"
    drain = f"z{index}"
    found = sorted((name for name, (d, g, s) in devices.items() if g == "vb1" and d == drain and s == source),
                   key=lambda name: int(re.sub(r"\D", "", name) or 0))
    if not found:
        raise BenchError(f"no device of the core has drain {drain}, gate vb1 and source {source}")
    return found[0]


def adapted(deck, devices, header, netlist):
    """The deck with the kit and cells from signoff and every type-A probe on a finger of its device."""
    text = with_signoff_cells(deck, header, netlist)
    for role in ("ab", "al"):
        for index in range(1, 9):
            pattern = re.compile(rf"@m\.xcore\.x{role}{index}\.m", re.I)
            text = pattern.sub(f"@m.xcore.{finger(devices, role, index)}.m", text)
    return text


def main():
    if len(sys.argv) != 2:
        raise BenchError("usage: core_probe.py DECK")
    deck = Path(sys.argv[1])
    netlist = os.environ["SIGNOFF_NETLIST"]
    devices = core_devices(Path(netlist).read_text())
    text = adapted(deck, devices, os.environ["SIGNOFF_HEADER"], netlist)
    folder = run_ngspice(os.environ["SIGNOFF_DIR"], deck.stem, text)
    printed = 0
    for line in (folder / f"{deck.stem}.log").read_text().split("\n"):
        found = FIGURE.match(line)
        if found:
            print(f"{found.group(1)} = {found.group(2)}")
            printed += 1
    if not printed:
        raise BenchError(f"{deck.name} printed no figure")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, KeyError) as error:
        print(f"core probe bench failed: {error}", file=sys.stderr)
        sys.exit(1)
