import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "core_zcap.py"
CASES = ROOT / "tests" / "cases" / "core_zcap"


def run_bench(netlist):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_i_side_larger():
    code, figures, _ = run_bench(CASES / "i_side_larger.spice")
    assert code == 0
    expected = {
        "z1_wiring_ff": 11.8,
        "z5_wiring_ff": 11.1,
        "z3_wiring_ff": 11.2,
        "z8_wiring_ff": 11.0,
        "i_q_diff_ff": 0.7,
        "z_spread_ff": 0.8,
        "z_wiring_mean_ff": 11.1375,
        "z_ground_mean_ff": 6.1125,
        "z_own_baseband_mean_ff": 3.0,
        "z_own_lo_mean_ff": 1.75,
        "z_other_z_mean_ff": 0.025,
        "z_other_nets_mean_ff": 0.25,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_q_side_larger():
    # the worst pair has Q above I, and a smaller pair has I above Q
    code, figures, _ = run_bench(CASES / "q_side_larger.spice")
    assert code == 0
    assert figures["z7_wiring_ff"] == pytest.approx(12.0, abs=1e-3)
    assert figures["z3_wiring_ff"] == pytest.approx(11.0, abs=1e-3)
    assert figures["i_q_diff_ff"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "unreadable capacitance"),
    ("extra_word.spice", "unreadable capacitor line"),
    ("missing_z8.spice", "no extracted capacitance on z8"),
])
def test_bad_netlist_fails(case, message):
    code, figures, error = run_bench(CASES / case)
    assert code != 0
    assert "i_q_diff_ff" not in figures
    assert message in error


def test_missing_netlist_fails(tmp_path):
    code, figures, error = run_bench(tmp_path / "absent.spice")
    assert code != 0
    assert not figures
    assert "no extracted netlist" in error
