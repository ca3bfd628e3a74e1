#!/usr/bin/env python3
"""Prints the transistors' image and LO leakage beside the model's for each mismatch seed of make mismatch-top."""

import csv
import re
import sys

ROWS = {"image_mismatch_top": "image", "model_image_mismatch_top": "model_image",
        "lo_leak_mismatch_top": "lo_leak", "model_lo_leak_mismatch_top": "model_lo_leak",
        "lo_leak_trimmed_top": "lo_leak_trimmed"}
APART_DB = 3.0


def read(path):
    seeds = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                if row.get("row") not in ROWS:
                    continue
                found = re.fullmatch(r"tt sample (\d+)", row.get("where", ""))
                if not found:
                    raise ValueError(f"{path}: row {row['row']} at '{row.get('where')}' is not a tt sample")
                seeds.setdefault(int(found.group(1)), {})[ROWS[row["row"]]] = float(row["value"])
    except (OSError, KeyError) as error:
        raise ValueError(f"can't read {path}: {error}") from None
    if not seeds:
        raise ValueError(f"{path} holds no mismatch seed of the top bench")
    short = [seed for seed, values in seeds.items() if len(values) != len(ROWS)]
    if short:
        raise ValueError(f"{path}: seeds {sorted(short)} lack a transistor or model figure")
    return seeds


def main(path):
    seeds = read(path)
    print("| Seed | Image, transistors (dBc) | Image, model (dBc) | LO leakage, transistors (dBc) "
          "| LO leakage, model (dBc) | LO leakage trimmed, transistors (dBc) |")
    print("|---|---|---|---|---|---|")
    apart = []
    for seed in sorted(seeds):
        values = seeds[seed]
        print(f"| {seed} | {values['image']:.1f} | {values['model_image']:.1f} | {values['lo_leak']:.1f} "
              f"| {values['model_lo_leak']:.1f} | {values['lo_leak_trimmed']:.1f} |")
        for name in ("image", "lo_leak"):
            if abs(values[name] - values[f"model_{name}"]) > APART_DB:
                apart.append(f"seed {seed} {name.replace('_', ' ')}: {values[name]:.1f} against {values[f'model_{name}']:.1f} dBc")
    print()
    print("More than 3 dB apart: " + ("; ".join(apart) if apart else "none"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: seed_table.py VALUES.csv")
    try:
        main(sys.argv[1])
    except ValueError as error:
        sys.exit(str(error))
