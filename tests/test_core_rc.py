import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_rc  # noqa: E402

CASES = ROOT / "tests" / "cases" / "core_rc"
PORTS = "BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS".split()


def fingers_of(case):
    _, devices = core_rc.core_netlist((CASES / case).read_text())
    return core_rc.find_fingers(devices)


def test_fingers_found_in_both_orders():
    fingers = fingers_of("two_fingers.spice")
    for k in range(1, 9):
        assert len(fingers["b"][k]) == 2
        assert len(fingers["ab"][k]) == 2
        assert len(fingers["al"][k]) == 2
    # finger 2 is written with drain and source swapped
    assert fingers["b"][3][1] == ("X17", "OUTN__d32", "z3__g3", "VSS__b3s2")
    assert fingers["ab"][6][1] == ("X39", "z6__a62", "VB1__v", "BQN__s62")
    assert fingers["al"][2][0][1:] == ("z2__l21", "VB1", "LA2")


def test_missing_type_b_fails():
    with pytest.raises(core_rc.BenchError, match="b fingers a combiner"):
        fingers_of("missing_b8.spice")


def test_no_core_fails():
    with pytest.raises(core_rc.BenchError, match="upc_core not found"):
        core_rc.core_netlist("* nothing\n.subckt other A B\n.ends\n")


def test_ports_reach_the_top_level():
    deck = "title\nxcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd 0 upc_core\n"
    wired = core_rc.port_map(deck, PORTS)
    assert core_rc.node("VSS", wired) == "0"
    assert core_rc.node("VSS__label16xt85", wired) == "xcore.vss__label16xt85"
    assert core_rc.node("z1", wired) == "xcore.z1"
    with pytest.raises(core_rc.BenchError, match="no xcore"):
        core_rc.port_map("title\nxbias a b upc_bias\n", PORTS)
    with pytest.raises(core_rc.BenchError, match="nodes for"):
        core_rc.port_map("title\nxcore a b upc_core\n", PORTS)


def levels(offsets=None, gain=2.0, step=0.01):
    """Per-combiner levels at rest and at the four steps, for combiners with the given gain
    (Z moves against its own pin) and rest levels 0.7 V plus the given offsets."""
    offsets = offsets or {}
    rest = {k: 0.7 + offsets.get(k, 0.0) for k in range(1, 9)}
    sign = {k: 1 if k % 2 else -1 for k in range(1, 9)}
    points = [rest]
    for channel, direction in (("i", 1), ("i", -1), ("q", 1), ("q", -1)):
        moved = {}
        for k in range(1, 9):
            on = (k <= 4) == (channel == "i")
            moved[k] = rest[k] + (gain * sign[k] * direction * step / 2 if on else 0.0)
        points.append(moved)
    return points


def test_offset_known_answer():
    # 1 mV on Z1 alone, against a channel gain of 2 * 2 = 4 (two combiner pairs), is 0.25 mV on I
    offset_i, offset_q, gain_i, gain_q = core_rc.pn_offsets(*levels({1: 0.001}))
    assert gain_i == pytest.approx(4.0)
    assert gain_q == pytest.approx(-4.0)
    assert offset_i == pytest.approx(0.25)
    assert offset_q == pytest.approx(0.0, abs=1e-9)
    # the same on the N side has the other sign
    offset_i, _, _, _ = core_rc.pn_offsets(*levels({2: 0.001}))
    assert offset_i == pytest.approx(-0.25)
    # Z6 above Z5 on Q
    _, offset_q, _, _ = core_rc.pn_offsets(*levels({6: 0.002}))
    assert offset_q == pytest.approx(-0.5)


def test_equal_shift_on_p_and_n_is_no_offset():
    offset_i, offset_q, _, _ = core_rc.pn_offsets(*levels({1: 0.003, 2: 0.003, 5: 0.002, 6: 0.002}))
    assert offset_i == pytest.approx(0.0, abs=1e-9)
    assert offset_q == pytest.approx(0.0, abs=1e-9)


def test_no_gain_fails():
    with pytest.raises(core_rc.BenchError, match="no gain"):
        core_rc.pn_offsets(*levels(gain=0.0))


def dc_values(gate_offsets, sources):
    """Printed values of the dc mode, one finger a combiner, sources given per combiner."""
    values = {"p0_vgb": 0.69}
    names = ("0", "ip", "in", "qp", "qn")
    for name, point in zip(names, levels(gate_offsets)):
        for k in range(1, 9):
            values[f"p{name}_bs_{k}_1"] = sources.get(k, 0.0)
            values[f"p{name}_bg_{k}_1"] = point[k] + sources.get(k, 0.0)
    return values


@pytest.mark.parametrize("first, second, worst", [(0.001, 0.002, 0.5), (0.002, 0.001, 0.5)])
def test_dc_figures_take_the_larger_channel(first, second, worst):
    # I from Z1, Q from Z6: the larger magnitude is printed whichever channel holds it
    figures = core_rc.dc_figures(dc_values({1: first, 6: second}, {}), 1)
    assert figures["offset_i_mv"] == pytest.approx(first * 250)
    assert figures["offset_q_mv"] == pytest.approx(-second * 250)
    assert figures["pn_offset_mv"] == pytest.approx(worst)


def test_dc_figures_sources():
    # a 4 mV source rise on combiner 3 moves its gate with it, so its gate-to-source
    # voltage and the offset stay put while the Z node, read against ground, moves
    figures = core_rc.dc_figures(dc_values({}, {3: 0.004, 5: 0.001}), 1)
    assert figures["b_source_max_mv"] == pytest.approx(4.0)
    assert figures["b_source_spread_mv"] == pytest.approx(4.0)
    assert figures["b_finger_spread_mv"] == pytest.approx(4.0)
    assert figures["pn_offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["z_offset_i_mv"] == pytest.approx(1.0)
    assert figures["z_vs_vgb_mv"] == pytest.approx(10.0 + 5.0 / 8)


def test_dc_figures_missing_value_fails():
    values = dc_values({}, {})
    del values["pqn_bs_7_1"]
    with pytest.raises(core_rc.BenchError, match="pqn_bs_7_1"):
        core_rc.dc_figures(values, 1)


def headroom_values(fingers, margin, spread, sink):
    values = {}
    for level in core_rc.LEVELS:
        values[f"a{level}_vgb"] = 0.69
        for k in range(1, 9):
            for f in (1, 2):
                values[f"a{level}_bg_{k}_{f}"] = 0.70
                values[f"a{level}_bs_{k}_{f}"] = spread[level] if (k, f) == (4, 2) else 0.0
        for role in ("ab", "al"):
            for k in range(1, 9):
                for f in range(1, len(fingers[role][k]) + 1):
                    values[f"m{level}_{role}_{k}_{f}"] = margin[level] if (role, k) == ("al", 7) else 0.2
        for name in core_rc.SINKS + core_rc.TAILS:
            values[f"n{level}_{name.replace('.', '_')}"] = sink[level] if name == "bqn" else 0.3
    return values


@pytest.mark.parametrize("order", [("030", "040"), ("040", "030")])
def test_headroom_worst_of_levels(order):
    fingers = fingers_of("two_fingers.spice")
    low, high = order
    margin = {"030": 0.1, "035": 0.1, "040": 0.1, low: 0.06}
    spread = {"030": 0.001, "035": 0.001, "040": 0.001, high: 0.003}
    sink = {"030": 0.25, "035": 0.25, "040": 0.25, high: 0.17}
    figures = core_rc.headroom_figures(headroom_values(fingers, margin, spread, sink), fingers)
    assert figures["vds_margin_mv"] == pytest.approx(60.0)
    assert figures[f"vds_margin_mv_cm{low}"] == pytest.approx(60.0)
    # one finger of combiner 4 up by 3 mV moves that device's mean by 1.5 mV
    assert figures["b_source_spread_mv"] == pytest.approx(1.5)
    assert figures["b_finger_spread_mv"] == pytest.approx(3.0)
    assert figures["b_source_max_mv"] == pytest.approx(3.0)
    assert figures["sink_vds_min_v"] == pytest.approx(0.17)
    assert figures["tail_vds_min_v"] == pytest.approx(0.3)
    assert figures["z_spread_mv"] == pytest.approx(10.0)


def test_printed_values_read():
    log = "a030_vgb = 6.9000000000e-01\nnoise line\na030_vgb     =  7e-01 from=1e-08\np0_bs_1_1 = -1.5e-03\n"
    values = core_rc.read_printed(log)
    assert values == {"a030_vgb": 0.69, "p0_bs_1_1": -0.0015}


def test_bench_fails_on_a_broken_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "missing_b8.spice"), SIGNOFF_HEADER="none",
               SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "core_rc.py"), "dc",
                           str(ROOT / "benches" / "core_rc_dc.sp")], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "b fingers a combiner" in done.stderr
    assert done.stdout == ""
