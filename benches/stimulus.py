"""Pieces shared by the Python command benches: the baseband stimulus and one ngspice run."""

import subprocess
from pathlib import Path


class SimulationError(Exception):
    """ngspice did not finish a run cleanly."""


def baseband_sources(bb_hz, common_mode=0.35, amplitude=0.075):
    """I = cos and Q = sin, 150 mVpp a pin (300 mVpp differential a channel), through 50 ohm a pin."""
    phases = {"bbip": 90, "bbin": 270, "bbqp": 0, "bbqn": 180}
    sources = [f"v{pin} s{pin} 0 sin({common_mode} {amplitude} {bb_hz} 0 0 {phase})" for pin, phase in phases.items()]
    resistors = [f"r{pin} s{pin} {pin} 50" for pin in phases]
    return "\n".join(sources + resistors)


def run_ngspice(folder, name, text):
    """Write the deck name.sp in folder, run it, keep its log, and fail on any error line."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.split("\n")
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower() or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {name}: {bad[0] if bad else 'exit code ' + str(done.returncode)}")
    return folder
