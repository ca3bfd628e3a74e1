#!/usr/bin/env python3
"""Model under mismatch: one sample's combiner, QVCO, tank and buffer parameters, then the model's image and LO leakage."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.spectrum import MeasurementError  # noqa: E402
from model import upc_model  # noqa: E402
from model_params import BenchError, model_params, print_params, run_model  # noqa: E402
from stimulus import ROOT, SimulationError, run_ngspice, with_signoff_cells  # noqa: E402

BB_HZ = 10e6
# The band that holds 1.89 GHz at tt, and VTUNE at mid-range as in the qvco bench; a few MHz
# of LO offset move the image and LO leakage by far less than mismatch does.
BAND = 3

# baseband offset trim, a signed 6-bit code a channel
TRIM_CODES = (-32, 31)
TRIM_STEP_VARIABLE = "SIGNOFF_TRIM_STEP_MV"


def trim_step_v(environment):
    """The trim's input-referred volts per code set in the environment for a run by hand, or None
    when it is not set and the DAC bench gives it."""
    text = environment.get(TRIM_STEP_VARIABLE)
    if text is None:
        return None
    try:
        return upc_model.trim_step(text) * 1e-3
    except upc_model.ModelError as error:
        raise BenchError(f"{TRIM_STEP_VARIABLE}: {error}") from None


def bench_step_v(folder):
    """Volts per code of the trim, the mean of I and Q from the DAC's own DC bench at this corner and sample."""
    text = with_signoff_cells(ROOT / "benches" / "trimdac.sp", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    log = (run_ngspice(folder, "trimdac", text) / "trimdac.log").read_text()
    steps = [re.search(rf"^step_{channel}_mv = (\S+)\s*$", log, re.M) for channel in "iq"]
    if not all(steps):
        raise BenchError("the trim DAC bench printed no step for I or Q")
    return upc_model.trim_step(sum(float(found.group(1)) for found in steps) / 2) * 1e-3


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        step = trim_step_v(os.environ)
        if step is None:
            step = bench_step_v(folder)
        params, f_lo, notes = model_params(folder, vdd, BAND, vdd / 2)
        figures = run_model(folder / "model", params, f_lo, BB_HZ)
        trim = upc_model.calibrate_trim(upc_model.with_timing(params, f_lo, BB_HZ), step, TRIM_CODES, folder / "trim")
    except (BenchError, MeasurementError, SimulationError, upc_model.ModelError) as error:
        print(f"model_mc bench failed: {error}", file=sys.stderr)
        return 1
    print_params(params, notes)
    print(f"usb_dbm = {figures['usb_dbm']:.4f}")
    print(f"image_dbc = {figures['image_dbc']:.4f}")
    print(f"lo_leak_dbc = {figures['lo_leak_dbc']:.4f}")
    print(f"trim_code_i = {trim['code_i']}")
    print(f"trim_code_q = {trim['code_q']}")
    print(f"trimmed_lo_leak_dbc = {trim['lo_leak_dbc']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
