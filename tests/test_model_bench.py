import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
from howler_model import bench, decks  # noqa: E402
from howler_trim import TrimError  # noqa: E402
from howler_model.measure import (BOLTZMANN, ModelError, bit_weights, corner_frequency,  # noqa: E402
                                  fit_white_flicker, gain_db, input_white_noise, model_offset, noise_factor, quad_conversion,
                                  read_parameters, read_spectrum, write_parameters)

CASES = Path(__file__).parent / "cases"
IF_HZ, LO_HZ = 500e6, 60.5e9


def uneven_time(stop, steps):
    return stop * np.linspace(0, 1, steps) ** 1.3


# conversion gain from the IF tone

def test_gain_of_a_known_tone_with_offset_and_lo_ripple():
    time = uneven_time(5e-9, 12001)
    value = 4e-3 + 19e-3 * np.cos(2 * math.pi * IF_HZ * time + 1.1) + 2e-3 * np.sin(2 * math.pi * LO_HZ * time)
    assert gain_db(time, value, IF_HZ, 5e-9, 1) == pytest.approx(20 * math.log10(19), abs=0.01)


def test_gain_takes_its_window_after_settling():
    # 38 mV before 3 ns, 19 mV in the window: a window from the start would read about 6 dB high
    time = uneven_time(5e-9, 12001)
    amplitude = np.where(time < 3e-9, 38e-3, 19e-3)
    value = amplitude * np.sin(2 * math.pi * IF_HZ * time)
    assert gain_db(time, value, IF_HZ, 5e-9, 1) == pytest.approx(20 * math.log10(19), abs=0.02)


def test_gain_of_a_run_cut_short_fails():
    time = uneven_time(4.2e-9, 9001)
    with pytest.raises(TrimError, match="misses the window"):
        gain_db(time, np.sin(2 * math.pi * IF_HZ * time), IF_HZ, 5e-9, 1)


def test_gain_without_a_tone_fails():
    time = uneven_time(5e-9, 9001)
    with pytest.raises(ModelError, match="no tone"):
        gain_db(time, np.full_like(time, 3e-3), IF_HZ, 5e-9, 1)


# quad conversion from the switching function

def quad_currents(switching, total=4e-3):
    """Collector currents of pairs A and B for a switching function of pair A; B is driven the
    other way round."""
    return (total * (1 + switching) / 2, total * (1 - switching) / 2,
            total * (1 - switching) / 2, total * (1 + switching) / 2)


def test_hard_switching_gives_two_over_pi():
    time = np.linspace(0, 1e-9, 60001)
    currents = quad_currents(np.tanh(np.sin(2 * math.pi * LO_HZ * time) / 1e-3))
    conversion, _ = quad_conversion(time, *currents, LO_HZ, 1e-9, 30)
    assert conversion == pytest.approx(2 / math.pi, rel=5e-3)


def test_soft_switching_gives_half_its_depth():
    time = np.linspace(0, 1e-9, 30001)
    currents = quad_currents(0.8 * np.cos(2 * math.pi * LO_HZ * time))
    conversion, _ = quad_conversion(time, *currents, LO_HZ, 1e-9, 30)
    assert conversion == pytest.approx(0.4, rel=2e-3)


def test_pairs_switching_the_same_way_cancel():
    time = np.linspace(0, 1e-9, 30001)
    a_positive, a_negative, _, _ = quad_currents(0.8 * np.cos(2 * math.pi * LO_HZ * time))
    conversion, _ = quad_conversion(time, a_positive, a_negative, a_positive, a_negative, LO_HZ, 1e-9, 30)
    assert conversion < 1e-3


def test_a_pair_without_current_fails():
    time = np.linspace(0, 1e-9, 3001)
    zero = np.zeros_like(time)
    with pytest.raises(ModelError, match="no current"):
        quad_conversion(time, zero, zero, zero + 1e-3, zero + 1e-3, LO_HZ, 1e-9, 30)


# offset against code

def linear_offset(code):
    # 3 mV a code through zero at code 31, so 3 mV at mid-scale
    return 3e-3 * (code - 31)


def test_bit_weights_of_a_linear_dac():
    toggled = [linear_offset(32 ^ (1 << bit)) for bit in range(6)]
    weights = bit_weights(linear_offset(32), toggled)
    assert weights == pytest.approx([3e-3 * 2 ** bit for bit in range(6)], abs=1e-12)


def test_bit_weights_give_back_every_code():
    toggled = [linear_offset(32 ^ (1 << bit)) for bit in range(6)]
    weights = bit_weights(linear_offset(32), toggled)
    for code in (0, 5, 31, 32, 33, 63):
        assert model_offset(linear_offset(32), weights, code) == pytest.approx(linear_offset(code), abs=1e-12)


def test_a_short_major_carry_shows_in_bit_five():
    # bit 5 weighs 30 units: code 32 sits below code 31
    def offset(code):
        return 3e-3 * ((code & 31) + 30 * (code >> 5)) - 0.1
    weights = bit_weights(offset(32), [offset(32 ^ (1 << bit)) for bit in range(6)])
    assert weights[5] == pytest.approx(90e-3)
    assert model_offset(offset(32), weights, 31) > model_offset(offset(32), weights, 32)
    with pytest.raises(ModelError):
        bit_weights(offset(32), [offset(33)] * 5)


# IF bandwidth

def test_corner_of_one_pole_on_a_coarse_grid():
    frequency = np.logspace(3, math.log10(20e9), 147)
    magnitude = 380 / np.sqrt(1 + (frequency / 1.83e9) ** 2)
    assert corner_frequency(frequency, magnitude) == pytest.approx(1.83e9, rel=0.01)


def test_corner_is_the_first_crossing():
    # a peak after the first fall below -3 dB must not move the corner
    frequency = np.logspace(3, 10, 141)
    magnitude = 100 / np.sqrt(1 + (frequency / 1e8) ** 2) + 200 * np.exp(-((np.log10(frequency) - 9.5) / 0.1) ** 2)
    assert corner_frequency(frequency, magnitude) == pytest.approx(1e8, rel=0.02)


def test_no_corner_in_the_sweep_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(ModelError, match="no -3 dB point"):
        corner_frequency(frequency, np.full_like(frequency, 380.0))


def test_a_sweep_with_zero_fails():
    frequency = np.logspace(3, 9, 61)
    magnitude = np.full_like(frequency, 380.0)
    magnitude[7] = 0
    with pytest.raises(ModelError, match="not positive"):
        corner_frequency(frequency, magnitude)


# white and 1/f noise

def test_fit_of_white_and_flicker():
    frequency, psd = read_spectrum(CASES / "model_noise.txt", 31, 1, 1e6)
    white, flicker, residual = fit_white_flicker(frequency, psd)
    assert white == pytest.approx(2.8e-16, rel=1e-4)
    assert flicker == pytest.approx(7.2e-13, rel=1e-4)
    assert residual < 1e-4


def test_fit_keeps_the_two_levels_apart():
    # the levels swapped in magnitude must come back swapped, not as they were
    frequency = np.logspace(0, 6, 31)
    white, flicker, _ = fit_white_flicker(frequency, 7.2e-13 + 2.8e-16 / frequency)
    assert white == pytest.approx(7.2e-13, rel=1e-4)
    assert flicker == pytest.approx(2.8e-16, rel=1e-3)


def test_fit_of_a_falling_white_level_fails():
    frequency = np.logspace(0, 6, 31)
    with pytest.raises(ModelError, match="must both be positive"):
        fit_white_flicker(frequency, 1e-12 / frequency ** 2)


def test_truncated_spectrum_fails():
    with pytest.raises(ModelError, match="18 points"):
        read_spectrum(CASES / "model_noise_truncated.txt", 31, 1, 1e6)


def test_garbled_spectrum_fails(tmp_path):
    text = (CASES / "model_noise.txt").read_text().replace("e-07", "e-O7", 1)
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(TrimError, match="not a number"):
        read_spectrum(tmp_path / "noise.txt", 31, 1, 1e6)


def test_noise_factor():
    # the source's own 0.91 nV/rtHz gives 3 dB
    assert noise_factor(math.sqrt(4 * BOLTZMANN * 290 * 50)) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(ModelError):
        noise_factor(float("nan"))


def test_input_white_noise():
    # noise factor 2: twice k T0 50 ohm in each sideband, plus 1e-16 V^2/Hz at the pins through a gain of 10
    expected = 4 * BOLTZMANN * 290 * 50 + 1e-18
    assert input_white_noise(2.0, 10.0, 1e-16) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ModelError, match="below 1"):
        input_white_noise(0.5, 10.0, 1e-16)


# parameter file

def parameters():
    return {"corner": "tt", "temp": 27.0, "vdd": 2.5, "gain": 19.5, "fp": 1.83e9, "v0": -7.8e-4,
            "w": [2.97e-3, 5.93e-3, 11.86e-3, 23.72e-3, 47.44e-3, 94.83e-3], "vcm": 1.178, "rout": 12.0,
            "noise_white": 2.9e-18, "noise_flicker": 1.9e-15, "cg_transistor_db": 25.41, "cg_model_db": 25.50}


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.json"
    write_parameters(path, parameters())
    assert read_parameters(path) == parameters()
    assert list(json.loads(path.read_text())) == list(parameters())


@pytest.mark.parametrize("change", [
    lambda values: values.pop("rout"),
    lambda values: values.update(extra=1.0),
    lambda values: values.update(w=values["w"][:5]),
    lambda values: values.update(gain=float("nan")),
    lambda values: values.update(fp=-1.83e9),
    lambda values: values.update(v0="0.1"),
])
def test_bad_parameters_are_refused(tmp_path, change):
    values = parameters()
    change(values)
    with pytest.raises(ModelError):
        write_parameters(tmp_path / "model.json", values)
    (tmp_path / "written.json").write_text(json.dumps(values))
    with pytest.raises(ModelError):
        read_parameters(tmp_path / "written.json")


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / "model.json"
    write_parameters(path, parameters())
    path.write_text(path.read_text()[:120])
    with pytest.raises(ModelError):
        read_parameters(path)
    with pytest.raises(ModelError, match="no model parameters"):
        read_parameters(tmp_path / "missing.json")


# ngspice output read by the bench

class Printed:
    def __init__(self, text):
        self.text = text

    def command(self, *lines):
        return self.text


def test_printed_values_are_read():
    assert bench.values(Printed("fe_current = 4.262889e-02\nquad_in_ohm = 1.548e+01\n"),
                        ["fe_current", "quad_in_ohm"]) == [pytest.approx(4.262889e-02), pytest.approx(15.48)]


@pytest.mark.parametrize("text", [
    "fe_current = 4.262889e-02\n",
    "fe_current = 4.262889e-02\nquad_in_ohm = nan\n",
    "Warning from checkvalid: vector quad_in_ohm is not available or has zero length.\nfe_current = 1\nquad_in_ohm = 2\n",
    "fe_current = 4.26e-02\nquad_in_ohm = 1.5e+0x\n",
])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(TrimError):
        bench.values(Printed(text), ["fe_current", "quad_in_ohm"])


# netlists

@pytest.mark.parametrize("case, count", [("model_core_flat.sp", 2), ("model_core_hierarchy.sp", 1)])
def test_quad_units_by_pair_and_output(case, count):
    units = decks.quad_units((CASES / case).read_text())
    assert {key: len(found) for key, found in units.items()} == {key: count for key in decks.QUAD}
    assert all(unit.startswith("q.xcore.") and unit.endswith(".qnpn13g2") for found in units.values() for unit in found)
    if count == 1:
        assert units["b_negative"] == ["q.xcore.xmix.xb2.qnpn13g2"]


def test_quad_without_a_pair_fails():
    with pytest.raises(ModelError, match="quad units"):
        decks.quad_units((CASES / "model_core_swapped.sp").read_text())


def test_receiver_top_level_reaches_the_core_ports():
    text = decks.top_level(Path(__file__).parents[1])
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")}
    assert "vss" not in " ".join(text.split())
    assert lines["xcore"][1:7] == ["vcc", "0", "emp", "emn", "lobp", "lobn"]
    assert lines["xbias"][3] == "iref_pin"
