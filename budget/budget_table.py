#!/usr/bin/env python3
"""Offset budget a channel by contributor, from make offset-budget's values.csv, as a reStructuredText table."""

import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from offset_sensitivity import DEVICES, GATE_SHIFT_V, LENGTH_SHIFT  # noqa: E402

# contributor: (name in the table, device_sigma row, kind of shift)
ROLES = {
    "b": ("type-B", "sigma_vgs_b", "gate"),
    "al": ("LO-side type-A", "sigma_vgs_al", "gate"),
    "ab": ("baseband type-A", "sigma_vgs_ab", "gate"),
    "rx": ("R_X", "sigma_r_x", "length"),
    "m": ("LO pair", "sigma_vgs_m", "gate"),
    "s": ("baseband sink", "sigma_vgs_s", "gate"),
    "r": ("R_in", "sigma_r_in", "length"),
    "t": ("LO pair tail", "sigma_vgs_t", "gate"),
}
TEMPERATURES = (27, 105)
OFFSETS = {"i": "shifted_out_offset_i", "q": "shifted_out_offset_q"}


def role_of(device):
    found = re.fullmatch(r"x(ab|al|b|rx|s|r|m|t)(\d+[ab]?|ip|in|qp|qn)", device)
    if found is None:
        raise ValueError(f"device {device} has no contributor")
    return found.group(1)


def read(path):
    """{(row, temperature, shift): value} of the shifted runs and {row: sigma} of the kit's samples."""
    shifted, samples = {}, {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                where, value = row["where"], float(row["value"])
                if row["row"].startswith("shifted_"):
                    point = dict(re.findall(r"(\w+)=(-?[0-9.]+)", where))
                    if not where.startswith("tt ") or point.keys() != {"temp", "shift"}:
                        raise ValueError(f"{path}: row {row['row']} at '{where}' names no temperature and shift")
                    shifted[row["row"], round(float(point["temp"])), round(float(point["shift"]))] = value
                elif row["row"].startswith("sigma_"):
                    if not re.fullmatch(r"tt, sigma(/mean)? of \d+ samples", where):
                        raise ValueError(f"{path}: row {row['row']} at '{where}' is not a sigma over tt samples")
                    samples[row["row"]] = value
    except (OSError, KeyError) as error:
        raise ValueError(f"can't read {path}: {error}") from None
    return shifted, samples


def kit_sigmas(samples):
    """Sigma of each contributor in units of its shift: mV of gate, or 0.1% of length."""
    sigmas = {}
    for role, (_, row, kind) in ROLES.items():
        if row not in samples:
            raise ValueError(f"values.csv has no sigma of {row}")
        sigmas[role] = samples[row] / (GATE_SHIFT_V * 1e3) if kind == "gate" else samples[row] / LENGTH_SHIFT
    return sigmas


def shares(shifted, sigmas):
    """{(role, channel, temperature): share in mV} and the channel totals, root-sum-square over devices."""
    squares, largest = {}, {}
    for temperature in TEMPERATURES:
        for channel, row in OFFSETS.items():
            base = (row, temperature, 0)
            if base not in shifted:
                raise ValueError(f"values.csv has no unshifted run of {row} at {temperature} C")
            for index, (_, device) in enumerate(DEVICES, start=1):
                key = (row, temperature, index)
                if key not in shifted:
                    raise ValueError(f"values.csv has no run of {row} at {temperature} C with {device} shifted")
                role = role_of(device)
                sensitivity = shifted[key] - shifted[base]
                term = (role, channel, temperature)
                squares[term] = squares.get(term, 0.0) + (sigmas[role] * sensitivity) ** 2
                largest[term] = max(largest.get(term, 0.0), abs(sensitivity))
    share = {term: math.sqrt(value) for term, value in squares.items()}
    total = {(channel, temperature): math.sqrt(sum(value for (_, c, t), value in squares.items()
                                                   if c == channel and t == temperature))
             for channel in OFFSETS for temperature in TEMPERATURES}
    return share, largest, total


def main(path):
    shifted, samples = read(path)
    sigmas = kit_sigmas(samples)
    share, largest, total = shares(shifted, sigmas)
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    heads = ["Contributor", "Kit sigma", "Largest sensitivity a device at 27 C, I / Q",
             "Share a channel at 27 C, I / Q (mV)", "Share a channel at 105 C, I / Q (mV)"]
    print("   * - " + "\n     - ".join(heads))
    order = sorted(ROLES, key=lambda role: -(share[role, "i", 27] ** 2 + share[role, "q", 27] ** 2))
    for role in order:
        name, _, kind = ROLES[role]
        unit = "mV" if kind == "gate" else "%"
        spread = sigmas[role] if kind == "gate" else sigmas[role] * LENGTH_SHIFT * 100
        per = "mV/mV" if kind == "gate" else "mV/0.1%"
        cells = [name, f"{spread:.3g} {unit}",
                 f"{largest[role, 'i', 27]:.3f} / {largest[role, 'q', 27]:.3f} {per}",
                 f"{share[role, 'i', 27]:.2f} / {share[role, 'q', 27]:.2f}",
                 f"{share[role, 'i', 105]:.2f} / {share[role, 'q', 105]:.2f}"]
        print("   * - " + "\n     - ".join(cells))
    cells = ["All", "", "", f"{total['i', 27]:.2f} / {total['q', 27]:.2f}", f"{total['i', 105]:.2f} / {total['q', 105]:.2f}"]
    print("   * - " + "\n     - ".join(cells))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: budget_table.py VALUES.csv")
    try:
        main(sys.argv[1])
    except ValueError as error:
        sys.exit(str(error))
