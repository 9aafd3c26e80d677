import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import bias_loop  # noqa: E402

CASES = Path(__file__).parent / "cases"
POINTS = 321


def known_gain(frequency):
    """The loop of tests/cases/bias_loop_known.sp, from its element values."""
    omega = 2j * np.pi * np.asarray(frequency)
    middle = 1 / (1 / 1e3 + omega * 1e-12)
    node = 1 / 100e3 + 1 / 1e6 + omega * 11e-12
    return 1e-3 * 11e-3 * middle / node


def known_margin():
    frequency = np.logspace(5, 10, 200001)
    magnitude = np.abs(known_gain(frequency))
    index = np.argmin(np.abs(np.log(magnitude)))
    return 180 + np.degrees(np.angle(known_gain(frequency[index]))), frequency[index]


def read_case(kind):
    return bias_loop.read_wrdata(CASES / f"bias_loop_known_{kind}.txt", POINTS)


# known loop, probed in ngspice

def test_known_loop_margin_and_crossing():
    pm, crossing, low = bias_loop.loop_margin(CASES / "bias_loop_known_voltage.txt",
                                              CASES / "bias_loop_known_current.txt", POINTS)
    expected_pm, expected_crossing = known_margin()
    assert expected_pm == pytest.approx(51.9, abs=0.5)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert low == pytest.approx(abs(known_gain(1e3)), rel=1e-3)


def test_known_loop_gain_at_every_point():
    frequency, voltage = read_case("voltage")
    _, current = read_case("current")
    gain = bias_loop.loop_gain(voltage, -current)
    assert np.allclose(gain, known_gain(frequency), rtol=1e-3, atol=1e-6)


def test_probe_current_of_the_wrong_sign_misses():
    frequency, voltage = read_case("voltage")
    _, current = read_case("current")
    gain = bias_loop.loop_gain(voltage, current)
    assert not np.allclose(gain, known_gain(frequency), rtol=0.1)


def test_doubled_gain_moves_the_margin():
    frequency = np.logspace(3, 11, POINTS)
    pm, crossing = bias_loop.margin(frequency, 2 * known_gain(frequency))
    expected_pm, expected_crossing = known_margin()
    assert abs(pm - expected_pm) > 5
    assert crossing > 1.2 * expected_crossing


def test_positive_feedback_fails():
    frequency = np.logspace(3, 11, POINTS)
    with pytest.raises(bias_loop.LoopError, match="positive feedback"):
        bias_loop.margin(frequency, -known_gain(frequency))


# Middlebrook's two loop gains, a loop that passes both ways

def test_bilateral_break():
    forward, reverse, output, inner = 5e-3, 1e-4, 2e-6, 3e-5
    total = output + inner + forward + reverse
    voltage = (output + reverse) / total
    current = (inner + reverse) / total
    assert bias_loop.loop_gain(voltage, current) == pytest.approx((forward - reverse) / (output + inner + 2 * reverse))


# crossings

def two_crossings(first_phase, second_phase):
    """|T| of 10, 0.5 near 100 kHz and 10 again, then falling, with one phase at the dip's two
    crossings and another at the last."""
    frequency = np.logspace(3, 9, 601)
    level = np.interp(np.log10(frequency), [3, 4, 5, 6, 7, 9], [10, 10, 0.5, 10, 10, 0.01])
    phase = np.interp(np.log10(frequency), [3, 4, 5.3, 6, 9], [0, first_phase, first_phase, second_phase, second_phase])
    return frequency, level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, expected", [(-150, -100, 30), (-100, -150, 30)])
def test_least_margin_over_crossings_in_either_order(first, second, expected):
    frequency, gain = two_crossings(first, second)
    pm, _ = bias_loop.margin(frequency, gain)
    assert pm == pytest.approx(expected, abs=0.5)


def test_phase_lag_past_180_gives_negative_margin():
    frequency = np.logspace(3, 9, 601)
    gain = 1e3 / (1 + 1j * frequency / 1e4) ** 3
    pm, _ = bias_loop.margin(frequency, gain)
    assert pm < 0


def test_gain_below_unity_everywhere_fails():
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(bias_loop.LoopError, match="never reaches unity"):
        bias_loop.margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_gain_above_unity_at_the_top_fails():
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(bias_loop.LoopError, match="still"):
        bias_loop.margin(frequency, 1e6 / (1 + 1j * frequency / 1e6))


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_report_names_the_least_margin_in_either_order(order):
    loops = {"a": (80.0, 1e8, 1e3), "b": (52.5, 2e8, 1e3)}
    text = bias_loop.report({name: loops[name] for name in order})
    assert "pm_deg = 52.50" in text.splitlines()[-1]
    assert "least margin in loop b" in text


# files

def test_truncated_sweep_fails(tmp_path):
    lines = (CASES / "bias_loop_known_voltage.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(bias_loop.LoopError, match="cut short"):
        bias_loop.read_wrdata(tmp_path / "cut.txt", POINTS)


def test_garbled_sweep_fails(tmp_path):
    lines = (CASES / "bias_loop_known_voltage.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(bias_loop.LoopError, match="not a number"):
        bias_loop.read_wrdata(tmp_path / "garbled.txt", POINTS)


def test_sweep_with_a_missing_column_fails(tmp_path):
    lines = (CASES / "bias_loop_known_voltage.txt").read_text().splitlines()
    lines[80] = " ".join(lines[80].split()[:2])
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(bias_loop.LoopError, match="columns"):
        bias_loop.read_wrdata(tmp_path / "short.txt", POINTS)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(bias_loop.LoopError, match="no sweep"):
        bias_loop.read_wrdata(tmp_path / "absent.txt", POINTS)


def test_empty_sweep_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(bias_loop.LoopError, match="header"):
        bias_loop.read_wrdata(tmp_path / "empty.txt", POINTS)


# probe in the netlist

NETLIST = """.subckt blk vcc vss iref
xr iref c vss rppd w=1u l=10u
xq c b vss vss npn13G2 nx=1
xh vcc iref b vss npn13G2 nx=1
.ends blk
.subckt top vcc vss iref
xb vcc vss iref blk
.ends top
"""


def test_probe_moves_the_base_and_adds_both_sources():
    loop = bias_loop.Loop("ref", (("blk", "xh"),))
    text, subckt, probe = bias_loop.insert_probe(NETLIST, loop)
    assert subckt == "blk" and probe == "loop_ref"
    lines = text.splitlines()
    assert "xh vcc loop_ref b vss npn13G2 nx=1" in lines
    assert "vloop_ref loop_ref iref dc 0 ac 0" in lines
    assert "iloop_ref 0 iref dc 0 ac 0" in lines
    assert lines.index("iloop_ref 0 iref dc 0 ac 0") < lines.index(".ends blk")
    assert "xr iref c vss rppd w=1u l=10u" in lines


def test_probe_path_through_the_hierarchy():
    library = bias_loop.subcircuits(NETLIST)
    assert bias_loop.instance_path(library, "top", "xt", "blk") == "xt.xb"


def test_probe_at_a_missing_instance_fails():
    with pytest.raises(bias_loop.LoopError, match="0 instances"):
        bias_loop.insert_probe(NETLIST, bias_loop.Loop("ref", (("blk", "xqh"),)))


def test_probe_at_a_doubled_instance_fails():
    doubled = NETLIST.replace("xh vcc iref b vss npn13G2 nx=1", "xh vcc iref b vss npn13G2 nx=1\nxh vcc iref b vss npn13G2 nx=1")
    with pytest.raises(bias_loop.LoopError, match="2 instances"):
        bias_loop.insert_probe(doubled, bias_loop.Loop("ref", (("blk", "xh"),)))
