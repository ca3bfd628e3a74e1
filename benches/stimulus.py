"""Pieces shared by the Python command benches: the baseband stimulus and one ngspice run."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("upc_core", "upc_bbin", "upc_lodrv", "upc_qvco", "upc_rfamp", "upc_buf", "upc_bias", "upc_trim")
TRIM_PINS = tuple(f"trim{channel}{bit}" for channel in "iq" for bit in range(6))


class SimulationError(Exception):
    """ngspice did not finish a run cleanly."""


def baseband_sources(bb_hz, common_mode=0.35, amplitude=0.075):
    """I = cos and Q = sin, 150 mVpp a pin (300 mVpp differential a channel), through 50 ohm a pin."""
    phases = {"bbip": 90, "bbin": 270, "bbqp": 0, "bbqn": 180}
    sources = [f"v{pin} s{pin} 0 sin({common_mode} {amplitude} {bb_hz} 0 0 {phase})" for pin, phase in phases.items()]
    resistors = [f"r{pin} s{pin} {pin} 50" for pin in phases]
    return "\n".join(sources + resistors)


def run_ngspice(folder, name, text):
    """Write the deck name.sp in folder, run it, keep its log, and fail on any error line."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.split("\n")
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower() or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {name}: {bad[0] if bad else 'exit code ' + str(done.returncode)}")
    return folder


def trim_levels(vdd, trim):
    """Pin levels of the I and Q trim codes, each a signed integer sent in 6-bit two's complement."""
    if len(trim) != 2:
        raise ValueError(f"trim needs an I and a Q code, not {trim!r}")
    levels = []
    for code in trim:
        if not -32 <= code <= 31:
            raise ValueError(f"trim code {code} is outside -32 to 31")
        levels += [vdd if code >> bit & 1 else 0.0 for bit in range(6)]
    return levels


def trim_sources(vdd, trim, edge_ns=0.1):
    """Sources of the 12 trim pins: static for one (I, Q) pair, or PWL for a list of
    (time in ns, (I, Q)) changes starting at 0, with edges of edge_ns."""
    if trim and isinstance(trim[0], tuple):
        changes = list(trim)
        if changes[0][0] != 0 or any(b[0] <= a[0] + edge_ns for a, b in zip(changes, changes[1:])):
            raise ValueError(f"trim changes must start at 0 and lie more than an edge apart: {trim!r}")
    else:
        changes = [(0.0, tuple(trim))]
    levels = [trim_levels(vdd, codes) for _, codes in changes]
    lines = []
    for index, pin in enumerate(TRIM_PINS):
        points = [(0.0, levels[0][index])]
        for (time, _), level in zip(changes[1:], levels[1:]):
            if level[index] != points[-1][1]:
                points += [(time, points[-1][1]), (time + edge_ns, level[index])]
        if len(points) == 1:
            lines.append(f"v{pin} s{pin} 0 {points[0][1]}")
        else:
            lines.append(f"v{pin} s{pin} 0 pwl(" + " ".join(f"{t:.3f}n {v}" for t, v in points) + ")")
        lines.append(f"r{pin} s{pin} {pin} 1k")
    return "\n".join(lines)


def ip_deck(vdd, band, vtune, baseband, body, trim=(0, 0)):
    """The whole IP as the top bench wires it: supply, controls through 1 kohm, IBIAS, 100 ohm load.
    trim is an (I, Q) code pair or a list of changes for trim_sources."""
    bits = [vdd if band >> bit & 1 else 0.0 for bit in range(3)]
    return f"""* upconverter in its bench
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/upc_ind.spice
.include {ROOT}/spice/upc_top.spice

* supply
vdd vdd 0 {vdd}

* baseband
{baseband}

* tuning voltage and static controls through 1 kohm
vtune stune 0 {vtune}
rtune stune vtune 1k
vband0 sband0 0 {bits[0]}
vband1 sband1 0 {bits[1]}
vband2 sband2 0 {bits[2]}
rband0 sband0 band0 1k
rband1 sband1 band1 1k
rband2 sband2 band2 1k
ven sen 0 {vdd}
ren sen en_qvco 1k

* offset trim codes through 1 kohm
{trim_sources(vdd, trim)}

* bias current from a source with 1 Mohm in parallel
ibias 0 ibias 20u
rbias ibias 0 1meg

xdut vdd 0 bbip bbin bbqp bbqn vtune ibias band0 band1 band2 en_qvco rfp rfn {' '.join(TRIM_PINS)} upc_top
rload rfp rfn 100
{body}
.end
"""


def with_signoff_cells(deck_path, header, netlist):
    """A plain bench deck with the kit and cells from signoff: its own copies of the cells
    are dropped and its other includes are made absolute."""
    deck_path = Path(deck_path)
    lines = deck_path.read_text().split("\n")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            target = include.group(1)
            if Path(target).stem in CELLS and Path(target).parent.name == "spice":
                continue
            line = f".include {(deck_path.parent / target).resolve()}"
        out.append(line)
    return "\n".join(out)
