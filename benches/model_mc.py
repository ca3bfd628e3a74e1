#!/usr/bin/env python3
"""Model under mismatch: one sample's combiner, QVCO, tank and buffer parameters, then the model's image and LO leakage."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.spectrum import MeasurementError  # noqa: E402
from model_params import BenchError, model_params, print_params, run_model  # noqa: E402
from stimulus import SimulationError  # noqa: E402

BB_HZ = 10e6
# The band that holds 1.89 GHz at tt, and VTUNE at mid-range as in the qvco bench; a few MHz
# of LO offset move the image and LO leakage by far less than mismatch does.
BAND = 3


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        params, f_lo, notes = model_params(folder, vdd, BAND, vdd / 2)
        figures = run_model(folder / "model", params, f_lo, BB_HZ)
    except (BenchError, MeasurementError, SimulationError) as error:
        print(f"model_mc bench failed: {error}", file=sys.stderr)
        return 1
    print_params(params, notes)
    print(f"usb_dbm = {figures['usb_dbm']:.4f}")
    print(f"image_dbc = {figures['image_dbc']:.4f}")
    print(f"lo_leak_dbc = {figures['lo_leak_dbc']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
