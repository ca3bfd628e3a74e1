#!/usr/bin/env python3
"""Bias bench: replica loop gain by a Tian-style voltage break, and start-up of the whole IP from supply ramps."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from stimulus import TRIM_PINS, SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent

# supply ramp and run length
RAMP_US = 10.0
STOP_US = 30.0
IBIAS_LATE_US = 10.0
STEP_NS = 10.0
SWEEP_POINTS = 60

# settling bands
VSNK_BAND_V = 2e-3
ZR_BAND_V = 2e-3
SUPPLY_BAND = 0.01


class BenchError(Exception):
    pass


def run(name, text):
    return run_ngspice(os.environ["SIGNOFF_DIR"], name, text)


def read_table(path, columns):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2 * columns:
        raise BenchError(f"{path.name} is short or garbled")
    # wrdata repeats the scale before every vector
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def cut_bias(netlist_text):
    """Copy upc_bias as upc_bias_cut, with the OTA input gate moved to its own net zrg."""
    match = re.search(r"^\.subckt\s+upc_bias\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("upc_bias not found in the netlist")
    body = match.group(0)
    body = re.sub(r"^\.subckt\s+upc_bias\s", ".subckt upc_bias_cut ", body, flags=re.I)
    pattern = re.compile(r"^(x\S+\s+od\s+)zr(\s+\S+\s+VSS\s+sky130_fd_pr__nfet)", re.M | re.I)
    body, count = pattern.subn(r"\1zrg\2", body)
    if count != 1:
        raise BenchError("OTA input device (drain od, gate zr) not found exactly once in upc_bias")
    body = body.replace("\n.ends", "\nvbreak zrg zr dc 0 ac 1\n.ends", 1)
    return body


# trim codes at 0 through 1 kohm
TRIM_GROUNDS = "\n".join(f"r{pin} 0 {pin} 1k" for pin in TRIM_PINS)


def sources(supply, ibias):
    return f"""vsup vsup 0 {supply}
vbip sbip 0 0.35
vbin sbin 0 0.35
vbqp sbqp 0 0.35
vbqn sbqn 0 0.35
rbip sbip bbip 50
rbin sbin bbin 50
rbqp sbqp bbqp 50
rbqn sbqn bbqn 50
rtune vsup vtune 1k
rband0 vsup band0 1k
rband1 vsup band1 1k
rband2 0 band2 1k
ren 0 en_qvco 1k
ibias 0 ibias {ibias}
rbias ibias 0 1meg
{TRIM_GROUNDS}
"""


def loop_gain():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cut = cut_bias(Path(netlist).read_text())
    text = f"""* replica loop gain
.include {header}
.include {netlist}
.include {ROOT}/spice/upc_ind.spice
{cut}
{sources(vdd, '20u')}
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vsup 0 upc_bias_cut
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vsup 0 upc_core
xlodrv vsup vsup vsup vsup la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv
xtank outp outn vsup 0 upc_ind_rf
xtrim ibias {' '.join(TRIM_PINS)} bip bin bqp bqn vsup 0 upc_trim
.save v(xbias.zr) v(xbias.zrg)
.control
set num_threads=1
ac dec 40 1k 1g
wrdata loop.txt v(xbias.zr) v(xbias.zrg)
.endc
.end
"""
    work = run("loop", text)
    data = np.loadtxt(work / "loop.txt", ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 6:
        raise BenchError("loop.txt is short or garbled")
    freq = data[:, 0]
    zr = data[:, 1] + 1j * data[:, 2]
    zrg = data[:, 4] + 1j * data[:, 5]
    gain = -zr / zrg
    magnitude = np.abs(gain)
    if magnitude[0] < 10:
        raise BenchError(f"loop gain at 1 kHz is only {magnitude[0]:.3g}")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise BenchError("loop gain never falls below one")
    k = below[0]
    # crossover by log interpolation
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    crossover = 10 ** (x0 - y0 * (x1 - x0) / (y1 - y0))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at = np.interp(np.log10(crossover), np.log10(freq), phase)
    return 20 * np.log10(magnitude[0]), crossover, 180.0 + phase_at


def ramp_case(name, ibias, extra=""):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    supply = f"pwl(0 0 {RAMP_US}u {vdd})"
    text = f"""* start-up case {name}
.include {header}
.include {netlist}
.include {ROOT}/spice/upc_ind.spice
.include {ROOT}/spice/upc_top.spice
{sources(supply, ibias)}
xdut vsup 0 bbip bbin bbqp bbqn vtune ibias band0 band1 band2 en_qvco rfp rfn {' '.join(TRIM_PINS)} upc_top
rload rfp rfn 100
{extra}
.save i(vsup) v(xdut.vsnk) v(xdut.vb1) v(xdut.xbias.zr) v(xdut.xbias.vgb)
.control
set num_threads=1
tran {STEP_NS}n {STOP_US}u 0 {STEP_NS}n uic
wrdata {name}.txt -i(vsup) v(xdut.vsnk) v(xdut.xbias.zr) v(xdut.xbias.vgb) v(xdut.vb1)
.endc
.end
"""
    work = run(name, text)
    time, (supply_current, vsnk, zr, vgb, vb1) = read_table(work / f"{name}.txt", 5)
    return time, supply_current, vsnk, zr, vgb, vb1


def slow_ramp(name, ibias):
    """Static sweep of the supply, which stands for a ramp slower than any time constant."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = f"""* slow supply ramp {name}
.include {header}
.include {netlist}
.include {ROOT}/spice/upc_ind.spice
.include {ROOT}/spice/upc_top.spice
{sources(vdd, ibias)}
xdut vsup 0 bbip bbin bbqp bbqn vtune ibias band0 band1 band2 en_qvco rfp rfn {' '.join(TRIM_PINS)} upc_top
rload rfp rfn 100
.save i(vsup)
.control
set num_threads=1
dc vsup 0 {vdd} {vdd / SWEEP_POINTS}
wrdata {name}.txt -i(vsup)
.endc
.end
"""
    work = run(name, text)
    supply, (current,) = read_table(work / f"{name}.txt", 1)
    if abs(supply[-1] - vdd) > 1e-6:
        raise BenchError(f"{name} stopped at {supply[-1]} V")
    return supply, current


def settled_at(time, error, band):
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return time[0]
    if outside[-1] == time.size - 1:
        raise BenchError("signal has not settled by the end of the run")
    return time[outside[-1] + 1]


def tail_mean(time, values, span_us=2.0):
    keep = time >= time[-1] - span_us * 1e-6
    return float(np.mean(values[keep]))


def main():
    dc_gain_db, crossover, margin = loop_gain()
    print(f"loop_dc_gain_db = {dc_gain_db:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.4g}")
    print(f"pm_deg = {margin:.2f}")

    late = f"pwl(0 0 {RAMP_US + IBIAS_LATE_US}u 0 {RAMP_US + IBIAS_LATE_US + 1e-4}u 20u)"
    cases = {
        "normal": ("20u", ""),
        "no_ibias": ("0", ""),
        "late_ibias": (late, ""),
        "vb1_zero": ("20u", ".ic v(xdut.vb1)=0 v(xdut.vsnk)=0"),
    }
    results = {name: ramp_case(name, *setup) for name, setup in cases.items()}

    time, current, vsnk, zr, vgb, _ = results["normal"]
    normal = tail_mean(time, current)
    if normal <= 0:
        raise BenchError("normal supply current is not positive")
    ramp_end = RAMP_US * 1e-6
    after = time >= ramp_end
    t_vsnk = settled_at(time[after], vsnk[after] - tail_mean(time, vsnk), VSNK_BAND_V)
    t_zr = settled_at(time[after], zr[after] - tail_mean(time, zr), ZR_BAND_V)
    t_supply = settled_at(time[after], current[after] / normal - 1, SUPPLY_BAND)
    settle = max(t_vsnk, t_zr, t_supply) - ramp_end
    print(f"normal_ma = {normal * 1e3:.4g}")
    print(f"settle_us = {max(settle, 0) * 1e6:.3g}")

    for name, (time, current, vsnk, zr, vgb, vb1) in results.items():
        print(f"{name}_peak_ma = {np.max(current) * 1e3:.6g}")
        print(f"{name}_settled_ma = {tail_mean(time, current) * 1e3:.6g}")
        print(f"{name}_vb1_v = {tail_mean(time, vb1):.4g}")

    # The normal ramp is the reference and no case of its own. Each other case is judged
    # while its abnormal condition lasts: a case that ends in the normal state would
    # otherwise read the normal current, plus the solver's tolerance, as its peak.
    peaks = {}
    time, current = results["no_ibias"][:2]
    peaks["no_ibias"] = float(np.max(current))
    time, current = results["late_ibias"][:2]
    arrival = (RAMP_US + IBIAS_LATE_US) * 1e-6
    peaks["late_ibias"] = float(np.max(current[time < arrival]))
    print(f"late_ibias_after_arrival_ratio = {float(np.max(current[time >= arrival])) / normal!r}")
    # With uic every node starts at 0 V, so the zero state of VB1 lasts through the ramp.
    time, current = results["vb1_zero"][:2]
    peaks["vb1_zero"] = float(np.max(current[time <= ramp_end]))
    for name, ibias in (("slow_normal", "20u"), ("slow_no_ibias", "0")):
        supply, sweep = slow_ramp(name, ibias)
        print(f"{name}_peak_ma = {np.max(sweep) * 1e3:.6g}")
        # the top of the normal sweep is the normal state itself
        peaks[name] = float(np.max(sweep[:-1] if ibias != "0" else sweep))

    for name, peak in peaks.items():
        print(f"{name}_ratio = {peak / normal!r}")
    worst = max(peaks, key=peaks.get)
    print(f"worst start-up case: {worst}", file=sys.stderr)
    print(f"supply_peak_ratio = {peaks[worst] / normal!r}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, ValueError, KeyError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
