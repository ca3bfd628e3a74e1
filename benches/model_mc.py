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


# The DAC bench's circuit with only the operating points that its step needs: the gain
# steps, then codes -32 and +31 of each channel. The step is taken between the end codes as
# in the bench, which sweeps every code for its own rows.
STEP_CONTROL = """
.control
set num_threads=1
let swing = 0.005
let up = 0.35 + swing / 2
let down = 0.35 - swing / 2
let sums = vector(8)
let runs = 0

* I up, I down, Q up, Q down, then I at -32 and +31, then Q at -32 and +31
let point = 0
while point lt 8
  alter vbip dc = 0.35
  alter vbin dc = 0.35
  alter vbqp dc = 0.35
  alter vbqn dc = 0.35
  if point eq 0
    alter vbip dc = $&up
    alter vbin dc = $&down
  end
  if point eq 1
    alter vbip dc = $&down
    alter vbin dc = $&up
  end
  if point eq 2
    alter vbqp dc = $&up
    alter vbqn dc = $&down
  end
  if point eq 3
    alter vbqp dc = $&down
    alter vbqn dc = $&up
  end
  let code = 0
  if point eq 4 or point eq 6
    let code = -32
  end
  if point eq 5 or point eq 7
    let code = 31
  end
  if point lt 6
    alter vcodei dc = $&code
    alter vcodeq dc = 0
  else
    alter vcodei dc = 0
    alter vcodeq dc = $&code
  end
  op
  if point lt 2 or point eq 4 or point eq 5
    let const.sums[point] = (v(xcore.z1) - v(xcore.z2)) + (v(xcore.z3) - v(xcore.z4))
  else
    let const.sums[point] = (v(xcore.z6) - v(xcore.z5)) + (v(xcore.z8) - v(xcore.z7))
  end
  setplot const
  destroy all
  let runs = runs + 1
  let point = point + 1
end

* mean step of each channel between its end codes, referred to the input by its own gain
let gain_i = (sums[0] - sums[1]) / (2 * swing)
let gain_q = (sums[2] - sums[3]) / (2 * swing)
let step_i_mv = 1000 * (sums[5] - sums[4]) / gain_i / 63
let step_q_mv = 1000 * (sums[7] - sums[6]) / gain_q / 63
if runs eq 8
  echo "step_i_mv = $&step_i_mv"
  echo "step_q_mv = $&step_q_mv"
end
.endc
.end
"""


def step_deck(header, netlist):
    """The trim DAC bench with its control block replaced by STEP_CONTROL."""
    text = with_signoff_cells(ROOT / "benches" / "trimdac.sp", header, netlist)
    circuit = re.match(r"(.*?)^\.control\b", text, re.M | re.S)
    if circuit is None:
        raise BenchError("the trim DAC bench has no control block")
    return circuit.group(1) + STEP_CONTROL.lstrip("\n")


def bench_step_v(folder):
    """Volts per code of the trim, the mean of I and Q from the DAC's own circuit at this corner and sample."""
    text = step_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    log = (run_ngspice(folder, "trimstep", text) / "trimstep.log").read_text()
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
