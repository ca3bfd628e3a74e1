#!/usr/bin/env python3
"""Generates doc/img/supply_temp.png, USB power and image over supply and temperature at tt,
from the values.csv of the whole-circuit runs
    signoff sim signoff/upc.toml top --corner tt --at vdd=1.62,1.8,1.98 --out build/datasheet/supply
    signoff sim signoff/upc.toml top --corner tt --at temp=-40,105 --out build/datasheet/temperature
(make datasheet). Usage: plot_supply_temp.py VALUES.csv [VALUES.csv ...] PICTURE.png
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_input import InputError, number  # noqa: E402

# the typical corner's own supply and temperature, which a sweep of the other keeps
NOMINAL = {"vdd": 1.8, "temp": 27.0}
SUPPLY_V = [1.62, 1.8, 1.98]
TEMPERATURE_C = [-40.0, 27.0, 105.0]
USB_LIMIT_DBM = -22.0

# values.csv rows of the top bench's figures
ROWS = {"usb_power": "usb_dbm", "image": "image_dbc"}
# model figures, which have no rows, are read from each run's log
MODEL_FIGURES = ["model_usb_dbm", "model_image_dbc"]
SETTING = re.compile(r"^(vdd|temp)=(\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def conditions(where, source):
    """Supply and temperature of a row's where, such as 'tt vdd=1.62' or 'tt temp=-40.0'."""
    words = where.split()
    if not words or words[0] != "tt":
        raise InputError(f"{source}: '{where}' is not a run at tt")
    point = dict(NOMINAL)
    for word in words[1:]:
        match = SETTING.match(word)
        if not match:
            raise InputError(f"{source}: cannot read '{word}' in '{where}'")
        point[match[1]] = number(match[2], f"{source}: {where}")
    return point["vdd"], point["temp"]


def model_figures(log):
    """Model figures printed in one run's log; none when the log or the model is absent."""
    found = {}
    if not log.is_file():
        return found
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1] in MODEL_FIGURES:
            found[match[1]] = number(match[2], f"{log}: {match[1]}")
    return found


def read_points(sources):
    """Figures by (supply, temperature) from one or more values.csv files."""
    points = {}
    for source in sources:
        if not source.is_file():
            raise InputError(f"{source} is missing; run the top bench first")
        with source.open(newline="") as handle:
            table = list(csv.DictReader(handle))
        if not table or not {"row", "where", "value"} <= set(table[0]):
            raise InputError(f"{source} is not a values.csv of signoff (row, where, value)")
        for line, entry in enumerate(table, start=2):
            if entry["row"] not in ROWS:
                continue
            if None in entry or entry["where"] is None or entry["value"] is None:
                raise InputError(f"{source}, line {line}: wrong number of fields")
            key = conditions(entry["where"], f"{source}, line {line}")
            figures = points.setdefault(key, {})
            name = ROWS[entry["row"]]
            value = number(entry["value"], f"{source}, line {line}")
            if name in figures and abs(figures[name] - value) > 0.01:
                raise InputError(f"{source}: two different {name} at {entry['where']}")
            figures[name] = value
            folder = entry["where"].replace(" ", "_").replace("=", "_")
            figures.update(model_figures(source.parent / "top" / folder / "command.log"))
    return points


def sweep(points, axis):
    """The points of one panel, in order, each with both transistor figures."""
    if axis == "supply":
        wanted = [(vdd, NOMINAL["temp"]) for vdd in SUPPLY_V]
    else:
        wanted = [(NOMINAL["vdd"], temp) for temp in TEMPERATURE_C]
    found = []
    for vdd, temp in wanted:
        key = next((key for key in points if math.isclose(key[0], vdd) and math.isclose(key[1], temp)), None)
        figures = points.get(key, {})
        lacking = [name for name in ROWS.values() if name not in figures]
        if lacking:
            raise InputError(f"no {' or '.join(lacking)} at tt, {vdd} V, {temp:g} C")
        found.append((vdd if axis == "supply" else temp, figures))
    return found


def draw(points, picture):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100, sharey=True)
    image_axes = []
    for panel, axis in zip(panels, ["supply", "temperature"]):
        found = sweep(points, axis)
        x = [setting for setting, _ in found]
        image = panel.twinx()
        image_axes.append(image)
        panel.axhline(USB_LIMIT_DBM, color="tab:blue", linestyle="--", linewidth=1, label="USB limit")
        panel.plot(x, [figures["usb_dbm"] for _, figures in found], color="tab:blue", marker="o",
                   label="USB, transistors")
        image.plot(x, [figures["image_dbc"] for _, figures in found], color="tab:orange", marker="s",
                   label="image, transistors")
        for axes, name, marker, colour, label in [
                (panel, "model_usb_dbm", "o", "tab:blue", "USB, model"),
                (image, "model_image_dbc", "s", "tab:orange", "image, model")]:
            modelled = [(setting, figures[name]) for setting, figures in found if name in figures]
            if modelled:
                axes.plot(*zip(*modelled), linestyle="none", marker=marker, markersize=9,
                          markerfacecolor="none", color=colour, label=label)
        panel.set_xticks(x)
        panel.set_xlabel("supply (V), 27 C" if axis == "supply" else "temperature (C), 1.8 V", fontsize=8)
        panel.tick_params(labelsize=7)
        image.tick_params(labelsize=7, colors="tab:orange")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("USB power into 100 ohm (dBm)", fontsize=8, color="tab:blue")
    image_axes[1].set_ylabel("image (dBc)", fontsize=8, color="tab:orange")

    # both panels on one scale each, the USB limit in view
    usb_low, usb_high = panels[0].get_ylim()
    panels[0].set_ylim(min(usb_low, USB_LIMIT_DBM - 2), max(usb_high, USB_LIMIT_DBM + 2))
    image_low = min(axes.get_ylim()[0] for axes in image_axes)
    image_high = max(axes.get_ylim()[1] for axes in image_axes)
    for axes in image_axes:
        axes.set_ylim(image_low, image_high)
    image_axes[0].tick_params(labelright=False)

    entries = {}
    for axes in [*panels, *image_axes]:
        for handle, label in zip(*axes.get_legend_handles_labels()):
            entries.setdefault(label, handle)
    figure.legend(entries.values(), entries.keys(), loc="lower center", ncol=3, fontsize=7, frameon=False)
    figure.suptitle("USB power and image at tt, whole circuit", fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(picture)
    plt.close(figure)


def main(arguments):
    if len(arguments) < 2:
        print("usage: plot_supply_temp.py VALUES.csv [VALUES.csv ...] PICTURE.png", file=sys.stderr)
        return 2
    sources, picture = [Path(name) for name in arguments[:-1]], Path(arguments[-1])
    try:
        points = read_points(sources)
        for axis in ["supply", "temperature"]:
            sweep(points, axis)
    except InputError as error:
        print(f"plot_supply_temp: {error}", file=sys.stderr)
        return 1
    draw(points, picture)
    print(f"supply and temperature picture in {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
