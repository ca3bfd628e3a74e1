#!/usr/bin/env python3
"""Generates doc/img/qvco_tuning.png, the QVCO tuning curves per band at the sign-off corners,
from the runs of
    signoff sim datasheet/upc_datasheet.toml tuning_curve --corner tt,ss_hot,ss_cold,ff_cold \
        --at band=0,1,2,3,4,5,6,7 -j 2 --out build/datasheet/tuning
(make datasheet). Usage: plot_tuning.py build/datasheet/tuning doc/img/qvco_tuning.png
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_input import InputError, number  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BANDS = range(8)
POINTS = range(7)
DECT_MHZ = (1880.0, 1900.0)

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FREQUENCY = re.compile(r"^f_b(\d)_v(\d)_mhz$")
VTUNE = re.compile(r"^vtune_v(\d)_v$")
RUN = re.compile(r"^(?P<corner>.+?)(_band_(?P<band>\d+)(\.0)?)?$")
CONDITIONS = re.compile(r"^\* run at \w+, ([0-9.]+ V, -?[0-9.]+ C)")


def read_run(folder):
    """Frequencies by (band, index) and VTUNE by index, from one run's log."""
    log = folder / "run.log"
    if not log.is_file():
        raise InputError(f"{log} is missing")
    frequency = {}
    vtune = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if found := FREQUENCY.match(name):
            frequency[int(found[1]), int(found[2])] = number(text, f"{log}: {name}")
        elif found := VTUNE.match(name):
            vtune[int(found[1])] = number(text, f"{log}: {name}")
    return frequency, vtune


def conditions(folder):
    deck = folder / "run.sp"
    first = deck.read_text(errors="replace").split("\n", 1)[0] if deck.is_file() else ""
    match = CONDITIONS.match(first)
    return match[1] if match else ""


def read_curves(runs):
    """Curves[corner][band] as a list of (VTUNE, MHz), and a title for each corner."""
    bench = runs / "spec" / "tuning_curve"
    if not bench.is_dir():
        raise InputError(f"{bench} is missing; run the tuning_curve bench first")
    frequency = {}
    vtune = {}
    titles = {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        match = RUN.match(folder.name)
        corner = match["corner"]
        run_frequency, run_vtune = read_run(folder)
        if match["band"] is not None and any(band != int(match["band"]) for band, _ in run_frequency):
            raise InputError(f"{folder}: figures of another band than the run's")
        for key, value in run_frequency.items():
            frequency[(corner, *key)] = value
        for index, value in run_vtune.items():
            known = vtune.setdefault((corner, index), value)
            if abs(known - value) > 1e-6:
                raise InputError(f"{folder}: VTUNE point {index} differs between runs of {corner}")
        found = conditions(folder)
        titles[corner] = f"{corner}, {found}" if found else corner

    curves = {}
    for corner in CORNERS:
        missing = [f"band {band} point {index}" for band in BANDS for index in POINTS
                   if (corner, band, index) not in frequency or (corner, index) not in vtune]
        if missing:
            shown = ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else "")
            raise InputError(f"{bench}: {corner} lacks {shown}")
        curves[corner] = {band: [(vtune[corner, index], frequency[corner, band, index]) for index in POINTS]
                          for band in BANDS}
    return curves, titles


def crossing(curve, target):
    """First VTUNE at which the curve passes target, by linear interpolation, or None."""
    for (v_a, f_a), (v_b, f_b) in zip(curve, curve[1:]):
        if (f_a - target) * (f_b - target) <= 0 and f_a != f_b:
            return v_a + (target - f_a) * (v_b - v_a) / (f_b - f_a)
    return None


def held(curves):
    """Lines naming, for each corner, the bands that hold the DECT band and the VTUNE span."""
    lines = []
    for corner in CORNERS:
        found = []
        for band, curve in curves[corner].items():
            low = min(f for _, f in curve)
            high = max(f for _, f in curve)
            if low <= DECT_MHZ[0] and high >= DECT_MHZ[1]:
                ends = sorted(crossing(curve, target) for target in DECT_MHZ)
                margin = min(DECT_MHZ[0] - low, high - DECT_MHZ[1])
                found.append(f"band {band} VTUNE {ends[0]:.2f} to {ends[1]:.2f} V (margin {margin:.1f} MHz)")
        lines.append(f"{corner}: " + ("; ".join(found) if found else "no band holds 1.88 to 1.90 GHz"))
    return lines


def draw(curves, titles, picture):
    figure, panels = plt.subplots(2, 2, figsize=(6.4, 4.8), dpi=100, sharex=True, sharey=True)
    colours = plt.get_cmap("viridis")
    for panel, corner in zip(panels.flat, CORNERS):
        panel.axhspan(*DECT_MHZ, color="tab:red", alpha=0.25, linewidth=0)
        for band, curve in curves[corner].items():
            panel.plot(*zip(*curve), marker=".", markersize=4, linewidth=1,
                       color=colours(band / 8), label=str(band))
        panel.set_title(titles[corner], fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(alpha=0.3)
    for panel in panels[1]:
        panel.set_xlabel("VTUNE (V)", fontsize=8)
    for panel in panels[:, 0]:
        panel.set_ylabel("frequency (MHz)", fontsize=8)
    handles, labels = panels[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, title="band code", loc="lower center", ncol=8, fontsize=7,
                  title_fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(picture)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_tuning.py RUN_FOLDER PICTURE.png", file=sys.stderr)
        return 2
    runs, picture = Path(arguments[0]), Path(arguments[1])
    try:
        curves, titles = read_curves(runs)
    except InputError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    for line in held(curves):
        print(line)
    draw(curves, titles, picture)
    print(f"tuning curves in {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
