import math
from pathlib import Path

import numpy as np
import pytest

from howler_trim import TrimError
from howler_trim.bench import SET_AT, printed_values, thermal_lines
from howler_trim.thermal import final_temperature, hbt_groups, thermal_tau

CASES = Path(__file__).parent / "cases"


# which units self-heat, in groups of units in parallel

def test_units_found_through_the_hierarchy():
    groups = hbt_groups((CASES / "quad_hierarchy.sp").read_text(), "core", "xrx.xcore")
    assert groups == [["xrx.xcore.xmix.xa1.t"], ["xrx.xcore.xmix.xa2.t"], ["xrx.xcore.xmix.xb1.t"],
                      ["xrx.xcore.xmix.xt.t"], ["xrx.xcore.xif.xp.t"], ["xrx.xcore.xlone.t"]]


def test_units_in_parallel_form_a_group_and_dummies_are_left_out():
    groups = hbt_groups((CASES / "quad_extracted.sp").read_text(), "core", "xrx.xcore")
    # x12 and x16 share their nets, x13 has other parameters, x17 is a dummy, the rppd is no HBT
    assert groups == [["xrx.xcore.x12.t", "xrx.xcore.x16.t"], ["xrx.xcore.x13.t"], ["xrx.xcore.x14.t"], ["xrx.xcore.x18.t"]]


def test_a_missing_top_fails():
    with pytest.raises(TrimError, match="no subcircuit"):
        hbt_groups((CASES / "quad_extracted.sp").read_text(), "howler_rx", "xrx")


def test_a_circuit_without_hbts_fails():
    with pytest.raises(TrimError, match="no npn13G2"):
        hbt_groups(".subckt passive a b\nxr a b b rppd w=1u l=2u\n.ends\n", "passive", "xrx")


# thermal time constants

def test_time_constants_from_showmod():
    taus = thermal_tau((CASES / "showmod_quad.log").read_text())
    assert taus == pytest.approx([11352e-12, 3260 * 1.6e-12])


def test_showmod_without_values_fails():
    with pytest.raises(TrimError, match="no rth and cth"):
        thermal_tau("No matching instances or models\n")


# final temperature from a short window

def single_pole(time, start, final, tau):
    return final + (start - final) * np.exp(-time / tau)


@pytest.mark.parametrize("window_start", [0.5e-9, 2e-9, 4e-9])
def test_final_temperature_of_a_single_pole(window_start):
    # 11 ns node from 5.9 K towards 5.46 K, read over one ns of a 1 ps grid with an LO ripple on it
    time = np.arange(0, 6e-9, 1e-12)
    rise = single_pole(time, 5.9, 5.46, 11.35e-9) + 1e-4 * np.sin(2 * math.pi * 60.5e9 * time)
    stop = window_start + 60 / 60.5e9
    assert final_temperature(time, rise, 11.35e-9, window_start, stop) == pytest.approx(5.46, abs=2e-4)


def test_final_temperature_of_a_settled_node_is_its_mean():
    time = np.arange(0, 2e-9, 1e-12)
    assert final_temperature(time, np.full_like(time, 6.0), 11.35e-9, 1e-9, 2e-9) == pytest.approx(6.0)


def test_final_temperature_needs_the_window():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(TrimError, match="misses the window"):
        final_temperature(time, np.zeros_like(time), 11.35e-9, 0.5e-9, 1.5e-9)


# values that ngspice printed

def test_printed_values_in_the_asked_order():
    text = "v(xrx.xcore.x13.t) = 5.921e+00\nv(xrx.xcore.x12.t) = 5.876e+00\n"
    assert printed_values(text, ["v(xrx.xcore.x12.t)", "v(xrx.xcore.x13.t)"]) == [5.876, 5.921]


def test_a_value_not_printed_fails():
    with pytest.raises(TrimError, match="no value for v\\(xrx.xcore.x14.t\\)"):
        printed_values("v(xrx.xcore.x12.t) = 5.876e+00\n", ["v(xrx.xcore.x14.t)"])


# the elements that set every HBT's temperature in a run

def test_each_group_gets_an_estimate_and_each_unit_a_switch():
    lines = thermal_lines([["xrx.xcore.x12.t", "xrx.xcore.x16.t"], ["xrx.xcore.x13.t"]]).splitlines()[5:]
    assert lines[0] == ".param ta0=0"
    assert lines[7] == "bq0 vq0 0 v=v(tm0)+{ta0}*(v(te0)-v(tb0))"
    assert lines[8:14] == [".param ti0=0", ".ic v(xrx.xcore.x12.t)={ti0}", "sset0 xrx.xcore.x12.t vq0 thset 0 thswitch",
                           ".param ti1=0", ".ic v(xrx.xcore.x16.t)={ti1}", "sset1 xrx.xcore.x16.t vq0 thset 0 thswitch"]
    # the second group's estimate follows its own unit
    assert "btb1 0 tb1 i=v(tkb)*(v(xrx.xcore.x13.t)-v(tb1))" in lines
    assert lines[-1] == "sset2 xrx.xcore.x13.t vq1 thset 0 thswitch"


def levels(line):
    """Times and levels of a pwl source line."""
    words = line.split("pwl(")[1].rstrip(")").split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_the_window_ends_at_the_set_time_and_the_hold_follows():
    lines = thermal_lines([["xrx.xcore.x12.t"]]).splitlines()
    window = 30 / 60.5e9
    # the samples follow until the window's start and end
    assert levels(lines[0]) == ([0, pytest.approx(SET_AT - window - 0.5e-12), pytest.approx(SET_AT - window + 0.5e-12)], [1, 1, 0])
    assert levels(lines[1]) == ([0, pytest.approx(SET_AT - 0.5e-12), pytest.approx(SET_AT + 0.5e-12)], [1, 1, 0])
    # the integrator's window has the window's area
    times, values = levels(lines[2])
    area = sum((a + b) / 2 * (t1 - t0) for a, b, t0, t1 in zip(values, values[1:], times, times[1:]))
    assert area == pytest.approx(window, rel=1e-4)
    # the hold starts after the window and lasts 20 ps
    times, values = levels(lines[3])
    assert values == [0, 0, 1, 1, 0] and times[1] > SET_AT and times[3] - times[1] == pytest.approx(20e-12)
