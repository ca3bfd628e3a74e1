#!/usr/bin/env python3
"""Offset of each channel with one device of bbin, the core or the LO driver shifted, from the dcmm_lo circuit."""

import os
import re
import sys
from pathlib import Path

from stimulus import ROOT, SimulationError, run_ngspice, with_signoff_cells

# 1 mV more threshold on a transistor (its gate moved by 1 mV against it), 0.1% more length on
# a resistor
GATE_SHIFT_V = 0.001
LENGTH_SHIFT = 0.001

# (subcircuit, device) in the order of the shift index; index 0 runs the circuit as drawn
DEVICES = (
    [("upc_core", f"x{role}{index}") for role in ("ab", "al", "b") for index in range(1, 9)]
    + [("upc_core", f"xrx{index}{leg}") for index in range(1, 9) for leg in ("a", "b")]
    + [("upc_bbin", f"x{role}{pin}") for role in ("s", "r") for pin in ("ip", "in", "qp", "qn")]
    + [("upc_lodrv", f"xm{index}") for index in range(1, 9)]
    + [("upc_lodrv", f"xt{pair}") for pair in ("12", "34", "56", "78")]
)
FIGURES = ("offset_i_mv", "offset_q_mv", "out_offset_i_mv", "out_offset_q_mv", "gain_i", "gain_q")


class BenchError(Exception):
    pass


def shifted(netlist, cell, device):
    """The netlist with one device of one subcircuit shifted."""
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if body is None:
        raise BenchError(f"{cell} is not in the netlist")
    lines = body.group(0).split("\n")
    found = [number for number, line in enumerate(lines) if line.lower().split()[:1] == [device]]
    if len(found) != 1:
        raise BenchError(f"{cell} holds {len(found)} devices named {device}")
    number = found[0]
    words = lines[number].split()
    model = next((word.lower() for word in words if word.lower().startswith("sky130_fd_pr__")), "")
    if "fet" in model:
        gate = words[2]
        moved = f"{gate}_shifted"
        sign = -1 if "nfet" in model else 1
        words[2] = moved
        lines[number] = " ".join(words)
        lines.insert(number, f"vshift {moved} {gate} dc {sign * GATE_SHIFT_V}")
    elif "res" in model:
        length = re.search(r"\bl=([0-9.eE+-]+)", lines[number])
        if length is None:
            raise BenchError(f"{device} has no length")
        longer = float(length.group(1)) * (1 + LENGTH_SHIFT)
        lines[number] = lines[number][:length.start()] + f"l={longer:.6g}" + lines[number][length.end():]
    else:
        raise BenchError(f"{device} is neither a transistor nor a resistor of the kit")
    return netlist[:body.start()] + "\n".join(lines) + netlist[body.end():]


def main():
    index = int(float(os.environ["SIGNOFF_SHIFT"]))
    if not 0 <= index <= len(DEVICES):
        raise BenchError(f"shift {index} is outside 0 to {len(DEVICES)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if index:
        netlist = shifted(netlist, *DEVICES[index - 1])
    (folder / "shifted.spice").write_text(netlist)
    text = with_signoff_cells(ROOT / "benches" / "dcmm_lo.sp", os.environ["SIGNOFF_HEADER"], folder / "shifted.spice")
    log = (run_ngspice(folder, "dcmm_lo", text) / "dcmm_lo.log").read_text()
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)\s*$", log, re.M)
        if found is None:
            raise BenchError(f"dcmm_lo printed no {name}")
        print(f"{name} = {float(found.group(1)):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, KeyError, ValueError) as error:
        print(f"offset sensitivity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
