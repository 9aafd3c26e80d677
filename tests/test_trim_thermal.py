import math
from pathlib import Path

import numpy as np
import pytest

from howler_trim import TrimError
from howler_trim.bench import printed_values
from howler_trim.thermal import driven_hbts, final_temperature, thermal_tau

CASES = Path(__file__).parent / "cases"


# which units the LO drives

def test_units_found_through_the_hierarchy():
    nodes = driven_hbts((CASES / "quad_hierarchy.sp").read_text(), "core", "xrx.xcore", ("lobp", "lobn"))
    # the tail and the IF pair are not on the LO; a unit on a port directly is
    assert nodes == ["xrx.xcore.xmix.xa1.t", "xrx.xcore.xmix.xa2.t", "xrx.xcore.xmix.xb1.t", "xrx.xcore.xlone.t"]


def test_units_found_in_a_flat_extraction():
    nodes = driven_hbts((CASES / "quad_extracted.sp").read_text(), "core", "xrx.xcore", ("lobp", "lobn"))
    assert nodes == ["xrx.xcore.x12.t", "xrx.xcore.x13.t"]


def test_a_missing_core_fails():
    with pytest.raises(TrimError, match="no subcircuit"):
        driven_hbts((CASES / "quad_extracted.sp").read_text(), "howler_core", "xrx.xcore", ("lobp", "lobn"))


def test_a_missing_port_fails():
    with pytest.raises(TrimError, match="no port lop"):
        driven_hbts((CASES / "quad_extracted.sp").read_text(), "core", "xrx.xcore", ("lop", "lobn"))


def test_no_driven_unit_fails():
    with pytest.raises(TrimError, match="no npn13G2"):
        driven_hbts((CASES / "quad_extracted.sp").read_text(), "core", "xrx.xcore", ("ifn",))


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
