#!/usr/bin/env python3
"""Trim search: the baseband offset codes found from the IP's output, as a radio's calibration finds them."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import spectrum, trim  # noqa: E402
from meas.spectrum import MeasurementError  # noqa: E402
from stimulus import SimulationError, ip_deck, run_ngspice  # noqa: E402

CODE_LOW, CODE_HIGH = -32, 31
PROBE_CODE = 8
BB_AMP_V = 0.15
INPUT_STEP_V = 0.005
KICK_V = 0.0005

# The band that holds 1.89 GHz at tt and VTUNE at mid-range, as in model_mc
BAND = 3

# Search run: the IP at rest with its QVCO running, then one change a segment. Each
# segment is read after it has settled; the rest point is read again at the end, and the
# phasors in between are taken against the rest point drawn straight between the two.
START_NS = 20.0
SEGMENT_NS = 8.0
SETTLE_NS = 3.0
# 10 ps: the codes and phasors come from ratios within one run, and no figure here holds the LO
# to a frequency, so the trapezoidal rule's pull on the QVCO does not matter
STEP_PS = 10
SEARCH_SEGMENTS = ("rest", "code_i", "code_q", "input_i", "input_q", "rest_again")

# The radio's calibration rounds, confirms, and steps once more at most where the residual
# still moves a code. Its confirming runs are read against the channel gains of the search
# run; the runs held at another temperature measure their own gains, which move with it.
MOST_CONFIRM_RUNS = 2
CONFIRM_SEGMENTS = ("rest",)
HELD_SEGMENTS = ("rest", "input_i", "input_q")
TEMPERATURES = (-40, 105)
# At 105 C the held run also steps each code by the probe, so that the range is judged there too
HOT = 105
HELD_HOT_SEGMENTS = ("rest", "code_i", "code_q", "input_i", "input_q")

NODES = "v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(rfp) v(rfn)"


class BenchError(Exception):
    pass


def segment_window(index):
    begin = START_NS + index * SEGMENT_NS
    return (begin + SETTLE_NS) * 1e-9, (begin + SEGMENT_NS) * 1e-9


def probe_codes(codes):
    """Codes of the code_i and code_q segments: each channel moved by the probe, inward where the end is near."""
    moved = []
    for channel, code in enumerate(codes):
        step = PROBE_CODE if code + PROBE_CODE <= CODE_HIGH else -PROBE_CODE
        moved.append(tuple(c + step if index == channel else c for index, c in enumerate(codes)))
    return {"code_i": moved[0], "code_q": moved[1]}


def schedule(segments, codes):
    """Trim codes and baseband inputs (volts, differential) for each segment; codes before the first hold from t = 0."""
    steps = []
    probes = probe_codes(codes)
    for name in segments:
        code = probes.get(name, codes)
        bb_i = 2 * INPUT_STEP_V if name == "input_i" else 0.0
        bb_q = 2 * INPUT_STEP_V if name == "input_q" else 0.0
        steps.append((code, bb_i, bb_q))
    return steps


def baseband(steps):
    """Baseband pins at 0.35 V through 50 ohm, stepped differentially in the segments that ask for it."""
    lines = []
    for pin in ("bbip", "bbin", "bbqp", "bbqn"):
        sign = 0.5 if pin.endswith("p") else -0.5
        column = 1 if pin.startswith("bbi") else 2
        points = [(0.0, 0.35)]
        for index, step in enumerate(steps):
            level = 0.35 + sign * step[column]
            begin = START_NS + index * SEGMENT_NS
            if level != points[-1][1]:
                points += [(begin, points[-1][1]), (begin + 0.1, level)]
        lines.append(f"v{pin} s{pin} 0 pwl(" + " ".join(f"{t:.2f}n {v:.4f}" for t, v in points) + ")")
        lines.append(f"r{pin} s{pin} {pin} 50")
    return "\n".join(lines)


def trim_schedule(steps):
    """(time in ns, (I code, Q code)) at each change of the codes, starting at 0."""
    changes = [(0.0, steps[0][0])]
    for index, step in enumerate(steps):
        if step[0] != changes[-1][1]:
            changes.append((START_NS + index * SEGMENT_NS, step[0]))
    return changes


def header_at(temperature, folder):
    """The sign-off header with its temperature line set to another temperature."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    changed, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature}", text, flags=re.M | re.I)
    if count != 1:
        raise BenchError(f"the sign-off header holds {count} .temp lines, not one")
    path = Path(folder) / f"header_{temperature}.spice"
    path.write_text(changed)
    return path


def run(name, vdd, band, vtune, segments, codes, header=None):
    """One run of the IP at rest through the segments; the output phasor of each segment."""
    steps = schedule(segments, codes)
    stop = START_NS + len(steps) * SEGMENT_NS
    body = f"""
.ic v(xdut.tip)={vdd + KICK_V} v(xdut.tin)={vdd - KICK_V}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {NODES}
tran {STEP_PS}p {stop}n 0 {STEP_PS}p
wrdata {name}.txt {NODES}
.endc
"""
    text = ip_deck(vdd, band, vtune, baseband(steps), body, trim=trim_schedule(steps))
    if header is not None:
        line = f".include {os.environ['SIGNOFF_HEADER']}\n"
        if text.count(line) != 1:
            raise BenchError("the IP deck does not include the sign-off header exactly once")
        text = text.replace(line, f".include {header}\n")
    folder = run_ngspice(os.environ["SIGNOFF_DIR"], name, text)
    table = spectrum.read_table(folder / f"{name}.txt", ["time", *NODES.split()])
    time = table["time"]
    out = table["v(rfp)"] - table["v(rfn)"]
    lo_i = table["v(xdut.tip)"] - table["v(xdut.tin)"]
    lo_q = table["v(xdut.tqp)"] - table["v(xdut.tqn)"]
    return [trim.lo_phasor(time, out, lo_i, lo_q, *segment_window(index)) for index in range(len(steps))]


def channel_gains(phasors, rest_at):
    """Output phasor per volt of differential input on I and Q, against the rest point at each segment."""
    gain_i = (phasors["input_i"] - rest_at("input_i")) / (2 * INPUT_STEP_V)
    gain_q = (phasors["input_q"] - rest_at("input_q")) / (2 * INPUT_STEP_V)
    return gain_i, gain_q


def search(vdd, band, vtune):
    """Codes from one search run: the rest phasor and the phasor of one code on each channel."""
    found = dict(zip(SEARCH_SEGMENTS, run("search", vdd, band, vtune, SEARCH_SEGMENTS, (0, 0))))
    last = len(SEARCH_SEGMENTS) - 1

    def rest_at(name):
        share = SEARCH_SEGMENTS.index(name) / last
        return found["rest"] + share * (found["rest_again"] - found["rest"])

    per_code_i = (found["code_i"] - rest_at("code_i")) / PROBE_CODE
    per_code_q = (found["code_q"] - rest_at("code_q")) / PROBE_CODE
    gain_i, gain_q = channel_gains(found, rest_at)
    exact, codes = trim.trim_codes(found["rest"], per_code_i, per_code_q, CODE_LOW, CODE_HIGH)
    return {
        "codes": codes,
        "per_code": (per_code_i, per_code_q),
        "gains": (gain_i, gain_q),
        "untrimmed_lo_leak_dbc": trim.lo_leak_dbc(found["rest"], gain_i, gain_q, BB_AMP_V),
        "rest_drift_pct": 100 * abs(found["rest_again"] - found["rest"]) / max(abs(found["rest"]), 1e-12),
        "step_i_mv": 1e3 * abs(per_code_i / gain_i),
        "step_q_mv": 1e3 * abs(per_code_q / gain_q),
        "offset_i_mv": -1e3 * exact[0] * abs(per_code_i / gain_i),
        "offset_q_mv": -1e3 * exact[1] * abs(per_code_q / gain_q),
    }


def confirm(name, vdd, band, vtune, codes, gains):
    """LO leakage with the codes held from the start, against the USB that the search's gains make."""
    rest, = run(name, vdd, band, vtune, CONFIRM_SEGMENTS, codes)
    return rest, trim.lo_leak_dbc(rest, *gains, BB_AMP_V)


def held(name, vdd, band, vtune, codes, header, segments=HELD_SEGMENTS):
    """LO leakage with the codes held from the start at another temperature, against this run's own gains,
    and where the run steps the codes, the offsets and steps in mV there."""
    found = dict(zip(segments, run(name, vdd, band, vtune, segments, codes, header)))
    gain_i, gain_q = channel_gains(found, lambda _: found["rest"])
    result = {"lo_leak_dbc": trim.lo_leak_dbc(found["rest"], gain_i, gain_q, BB_AMP_V)}
    if "code_i" in found:
        probes = probe_codes(codes)
        per_code_i = (found["code_i"] - found["rest"]) / (probes["code_i"][0] - codes[0])
        per_code_q = (found["code_q"] - found["rest"]) / (probes["code_q"][1] - codes[1])
        more, _ = trim.trim_codes(found["rest"], per_code_i, per_code_q, CODE_LOW, CODE_HIGH)
        step_i, step_q = 1e3 * abs(per_code_i / gain_i), 1e3 * abs(per_code_q / gain_q)
        result |= {"step_i_mv": step_i, "step_q_mv": step_q,
                   "offset_i_mv": -(codes[0] + more[0]) * step_i, "offset_q_mv": -(codes[1] + more[1]) * step_q}
    return result


def range_over_offset(found):
    """Trim range on the side each channel needs over the offset there, the lesser of I and Q."""
    margins = []
    for channel in ("i", "q"):
        offset, step = found[f"offset_{channel}_mv"], found[f"step_{channel}_mv"]
        reach = step * (CODE_HIGH if offset < 0 else -CODE_LOW)
        margins.append(min(reach / max(abs(offset), 1e-3), 99.0))
    return min(margins)


def calibrate(vdd, band, vtune):
    """The search, then confirmation runs that step the codes again while the residual moves one."""
    found = search(vdd, band, vtune)
    codes = found["codes"]
    for count in range(MOST_CONFIRM_RUNS):
        rest, leak = confirm(f"confirm{count}", vdd, band, vtune, codes, found["gains"])
        _, delta = trim.trim_codes(rest, *found["per_code"], CODE_LOW - CODE_HIGH, CODE_HIGH - CODE_LOW)
        better = tuple(min(max(code + step, CODE_LOW), CODE_HIGH) for code, step in zip(codes, delta))
        print(f"confirm{count}: codes {codes}, LO leakage {leak:.2f} dBc, next {better}", file=sys.stderr)
        if better == codes or count == MOST_CONFIRM_RUNS - 1:
            break
        codes = better
    found |= {"codes": codes, "lo_leak_dbc": leak}
    return found


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        found = calibrate(vdd, BAND, vdd / 2)
        held_at = {temperature: held(f"held{temperature}", vdd, BAND, vdd / 2, found["codes"],
                                     header_at(temperature, folder),
                                     HELD_HOT_SEGMENTS if temperature == HOT else HELD_SEGMENTS)
                   for temperature in TEMPERATURES}
    except (BenchError, MeasurementError, SimulationError) as error:
        print(f"trim_search bench failed: {error}", file=sys.stderr)
        return 1
    code_i, code_q = found["codes"]
    print(f"code_i = {code_i}")
    print(f"code_q = {code_q}")
    print(f"code_use_pct = {max(trim.code_use_pct(c, CODE_LOW, CODE_HIGH) for c in found['codes']):.2f}")
    for name in ("untrimmed_lo_leak_dbc", "lo_leak_dbc", "step_i_mv", "step_q_mv", "offset_i_mv", "offset_q_mv",
                 "rest_drift_pct"):
        print(f"{name} = {found[name]:.4f}")
    hot = held_at[HOT]
    for name in ("offset_i_mv", "offset_q_mv", "step_i_mv", "step_q_mv"):
        print(f"{name}_hot = {hot[name]:.4f}")
    margin_27, margin_hot = range_over_offset(found), range_over_offset(hot)
    print(f"range_over_offset_27 = {margin_27:.3f}")
    print(f"range_over_offset_hot = {margin_hot:.3f}")
    print(f"range_over_offset = {min(margin_27, margin_hot):.3f}")
    for temperature, result in held_at.items():
        print(f"held_lo_leak_dbc_{'cold' if temperature < 0 else 'hot'} = {result['lo_leak_dbc']:.4f}")
    print(f"held_lo_leak_dbc = {max(result['lo_leak_dbc'] for result in held_at.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
