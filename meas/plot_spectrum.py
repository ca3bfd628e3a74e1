#!/usr/bin/env python3
"""Plots the output spectrum that the top bench leaves in spectrum.csv."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from spectrum import dbm  # noqa: E402

BASEBAND_MHZ = 10.0


def main(source, picture, title="Output spectrum, tt, 1.8 V, 27 C, extracted core"):
    data = np.genfromtxt(source, delimiter=",", names=True)
    if data.size == 0:
        sys.exit(f"{source} holds no spectrum")
    # Every tone lies on a multiple of the baseband frequency; the bins between hold only
    # the Hann window's spread of their neighbours.
    tones = np.isclose(np.mod(data["offset_mhz"] + 1e-6, BASEBAND_MHZ), 0, atol=1e-3)
    offset = data["offset_mhz"][tones]
    level = [dbm(amplitude) for amplitude in data["amplitude_v"][tones]]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(offset, -120, level, linewidth=2)
    axes.set_ylim(-100, max(level) + 10)
    axes.set_xlim(-200, 200)
    axes.set_xlabel("offset from the LO (MHz)")
    axes.set_ylabel("power into 100 ohm (dBm)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"spectrum picture in {picture}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_spectrum.py SPECTRUM.csv PICTURE.png [TITLE]")
    main(*sys.argv[1:])
