import re
from pathlib import Path

import pytest

from howler_trim import TrimError, binary_search
from howler_trim.measure import printed_value
from howler_trim.model import (STEP_DOWN, STEP_UP, ModelCircuit, bit_weights, circuit_numbers, deck_text, fit,
                               model_offset, search_and_verify, step_code, toggled_codes)

CASES = Path(__file__).parent / "cases"
MODEL = Path(__file__).parents[1] / "model" / "howler_bb.va"
UNIT = 3.0


def weights(top_units, unit=UNIT):
    return [unit * units for units in (1, 2, 4, 8, 16, top_units)]


def best(response):
    return min(abs(response(code)) for code in range(64))


# the model's offset against code

def test_offset_follows_the_bits_from_mid_scale():
    binary = weights(32)
    assert model_offset(5.0, binary, 32) == 5.0
    assert model_offset(5.0, binary, 33) == pytest.approx(8.0)
    assert model_offset(5.0, binary, 31) == pytest.approx(2.0)
    assert model_offset(5.0, binary, 0) == pytest.approx(5.0 - 96.0)
    assert model_offset(5.0, binary, 63) == pytest.approx(5.0 + 93.0)


def test_bit_five_short_reverses_the_response_at_the_major_carry():
    # 30 units: code 32 reads below code 31; 31 units only makes the step flat
    assert model_offset(0.0, weights(30), 32) < model_offset(0.0, weights(30), 31)
    assert model_offset(0.0, weights(31), 32) == pytest.approx(model_offset(0.0, weights(31), 31))


# search on the model

@pytest.mark.parametrize("unit", [UNIT, -UNIT])
def test_search_on_a_monotonic_response(unit):
    for tenth in range(-900, 900, 7):
        response = lambda code: model_offset(tenth / 10, weights(32, unit), code)
        code = binary_search(response)
        assert abs(response(code)) == pytest.approx(best(response))
        assert abs(response(code)) <= abs(unit) / 2 + 1e-9


def test_search_lands_on_the_code_that_cancels():
    # +20 mV at mid-scale and 3 mV a code: 7 codes down reads -1, 6 codes down +2
    assert binary_search(lambda code: model_offset(20.0, weights(32), code)) == 25
    assert binary_search(lambda code: model_offset(20.0, weights(32, -UNIT), code)) == 39


@pytest.mark.parametrize("unit", [UNIT, -UNIT])
def test_search_on_a_non_monotonic_response(unit):
    for tenth in range(-900, 900, 7):
        response = lambda code: model_offset(tenth / 10, weights(30, unit), code)
        assert abs(response(binary_search(response))) == pytest.approx(best(response))


def test_search_compares_both_sides_of_a_reversal():
    # 30 units in bit 5 and -0.6 units at mid-scale: 31 and 33 read +0.4 units, 30 and 32 -0.6
    response = lambda code: model_offset(-0.6 * UNIT, weights(30), code)
    assert binary_search(response) == 31


# bit weights and the fit

def test_bit_weights_from_toggled_codes():
    assert toggled_codes() == [33, 34, 36, 40, 48, 0]
    known = [0.9, 2.1, 3.8, 8.3, 15.6, 31.2]
    found = bit_weights(4.0, [model_offset(4.0, known, code) for code in toggled_codes()])
    assert found == pytest.approx(known)


def test_bit_weights_need_every_bit():
    with pytest.raises(TrimError, match="5 toggled codes"):
        bit_weights(4.0, [1.0] * 5)


@pytest.mark.parametrize("untrimmed, slope, code", [(20.0, 1.0, STEP_DOWN), (-20.0, 1.0, STEP_UP),
                                                    (20.0, -1.0, STEP_UP), (-20.0, -1.0, STEP_DOWN)])
def test_step_side_cancels_the_offset(untrimmed, slope, code):
    assert (STEP_DOWN, STEP_UP) == (16, 47)
    assert step_code(untrimmed, slope) == code


def test_step_needs_a_slope():
    with pytest.raises(TrimError):
        step_code(20.0, 0.0)


def test_fit_down_reproduces_both_runs():
    # LO-off weights at half the LO-running scale; the step run at 16 reads 20 - 16 * 3
    fitted = fit(20.0, 16, -28.0, [0.5 * weight for weight in weights(32)])
    assert fitted.step == pytest.approx(3.0)
    assert fitted.weights == pytest.approx(weights(32))
    assert fitted.offset(32) == pytest.approx(20.0)
    assert fitted.offset(16) == pytest.approx(-28.0)


def test_fit_up_with_a_falling_dac():
    # -20 mV at mid-scale; the DAC lowers the offset by 3 mV a code, so the step is taken at 47
    fitted = fit(-20.0, 47, -65.0, weights(32, -1.0))
    assert fitted.step == pytest.approx(-3.0)
    assert fitted.offset(47) == pytest.approx(-65.0)
    assert fitted.offset(0) == pytest.approx(-20.0 + 96.0)


def test_fit_keeps_an_uneven_carry():
    # the step run spans the major carry, whose bit is short by two units
    fitted = fit(20.0, 16, 20.0 + UNIT * (16 - 30), weights(30, 1.0))
    assert fitted.weights == pytest.approx(weights(30))


def test_fit_refuses_a_step_against_the_bit_weights():
    with pytest.raises(TrimError, match="step run"):
        fit(20.0, 16, 68.0, weights(32))


# refit after verification

class Counted:
    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, key):
        self.calls.append(key)
        return self.table[key]


def test_no_refit_within_a_third_of_a_step():
    search = Counted({0.0: (25, -1.0)})
    verify = Counted({25: -1.5})
    outcome = search_and_verify(search, verify, 3.0)
    assert (outcome.code, outcome.offset, outcome.predicted, outcome.refits) == (25, -1.5, -1.0, 0)
    assert search.calls == [0.0] and verify.calls == [25]


def test_one_refit_moves_v0_by_the_miss():
    search = Counted({0.0: (25, -1.0), 5.0: (24, -0.5)})
    verify = Counted({25: 4.0, 24: 1.2})
    outcome = search_and_verify(search, verify, 3.0)
    assert search.calls == [0.0, 5.0]
    assert (outcome.code, outcome.offset, outcome.predicted, outcome.refits) == (24, 1.2, -0.5, 1)


def test_never_more_than_one_refit():
    # the second verification misses the model again, by more than the first
    search = Counted({0.0: (25, 0.0), 3.0: (24, 0.0)})
    verify = Counted({25: 3.0, 24: -6.0})
    outcome = search_and_verify(search, verify, 3.0)
    assert len(search.calls) == 2 and len(verify.calls) == 2
    assert outcome.refits == 1


@pytest.mark.parametrize("first, second, kept", [(2.0, -1.0, 24), (-1.0, 2.0, 25)])
def test_refit_keeps_the_better_verified_code(first, second, kept):
    search = Counted({0.0: (25, 0.5), first - 0.5: (24, 0.0)})
    verify = Counted({25: first, 24: second})
    outcome = search_and_verify(search, verify, 3.0)
    assert outcome.code == kept and outcome.refits == 1
    assert outcome.offset == (first if kept == 25 else second)


# the model circuit in the session

def test_deck_uses_the_models_ports_and_parameters():
    source = MODEL.read_text()
    ports = re.search(r"module howler_bb\(([^)]*)\)", source).group(1).replace(" ", "").split(",")
    parameters = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", source))
    deck = deck_text()
    instance = next(line for line in deck.splitlines() if line.startswith("n1 "))
    assert instance.split()[1:5] == ports == ["vin", "nin", "ifp", "ifn"]
    card = next(line for line in deck.splitlines() if line.startswith(".model"))
    names = {word.split("=")[0] for word in card.split()[3:]}
    assert names <= parameters
    assert {"v0", "w0", "w5", "code", "vcm", "rout"} <= names
    assert "rlp ifp 0 10000" in deck and "clp ifp 0 2p" in deck


def test_circuit_numbers_from_setcirc():
    numbers = circuit_numbers((CASES / "model_setcirc.log").read_text())
    assert numbers == {"howler-rx baseband model": 1, "howler-rx trim session": 2}


class FakeSession:
    """Answers the model circuit's commands as ngspice printed them. Each listing swaps the
    circuits' numbers, as a reset of the receiver does."""

    def __init__(self, op_text, titles=("howler-rx baseband model", "howler-rx trim session")):
        self.sent = []
        self.op_text = op_text
        self.titles = list(titles)
        self.current = None

    def command(self, *lines):
        self.sent += lines
        if lines[0].startswith("source"):
            self.current = "howler-rx baseband model"
            return "Circuit: howler-rx baseband model\n"
        if lines == ("setcirc",):
            self.titles.reverse()
            return "List of circuits loaded:\n" + "".join(f"\t{number}\t{title}\n" for number, title in enumerate(self.titles, 1))
        if lines[0].startswith("setcirc "):
            self.current = self.titles[int(lines[0].split()[1]) - 1]
            return f"\t{self.current}\n"
        return self.op_text if "op" in lines else ""


def test_model_gets_one_altermod_per_parameter(tmp_path):
    session = FakeSession("vd = 2.0000000000e-02\n")
    model = ModelCircuit(session, tmp_path, "howler-rx trim session")
    assert (tmp_path / "trim_model.sp").read_text() == deck_text()
    assert session.current == "howler-rx trim session"
    model.fit, model.vcm = fit(20.0, 16, -28.0, weights(32)), 1.19
    model.load(0.0)
    alters = [line for line in session.sent if line.startswith("altermod")]
    assert len(alters) == 8 and all(len(line.split()) == 3 for line in alters)
    # 20 mV at the pins is 20 / (10 k / 10.05 k) in the model
    assert "altermod bbmod v0=0.0201" in alters
    assert model.offset_mv(32) == pytest.approx(20.0)


def test_search_switches_to_the_model_and_back_by_title(tmp_path):
    session = FakeSession("vd = 2.0000000000e-02\n")
    model = ModelCircuit(session, tmp_path, "howler-rx trim session")
    model.fit, model.vcm = fit(20.0, 16, -28.0, weights(32)), 1.19
    switched = []
    model.switch = lambda title: (switched.append(title), ModelCircuit.switch(model, title))
    with pytest.raises(TrimError):
        model.search(0.0)
    assert switched == ["howler-rx baseband model", "howler-rx trim session"]
    assert session.current == "howler-rx trim session"


def test_model_without_a_fit_fails(tmp_path):
    model = ModelCircuit(FakeSession(""), tmp_path, "howler-rx trim session")
    with pytest.raises(TrimError, match="no fit"):
        model.search(0.0)


def test_model_that_reads_against_its_fit_fails(tmp_path):
    # the pins read 20 mV at every code, as when an altermod is lost
    model = ModelCircuit(FakeSession("vd = 2.0000000000e-02\n"), tmp_path, "howler-rx trim session")
    model.fit, model.vcm = fit(20.0, 16, -28.0, weights(32)), 1.19
    with pytest.raises(TrimError, match="at code 0"):
        model.search(0.0)


def test_a_session_without_the_home_circuit_fails(tmp_path):
    with pytest.raises(TrimError, match="setcirc listed"):
        ModelCircuit(FakeSession(""), tmp_path, "another circuit")


# what ngspice printed

@pytest.mark.parametrize("case", ["model_op_truncated.log", "model_op_garbled.log"])
def test_a_value_cut_short_or_garbled_fails(case):
    with pytest.raises(TrimError, match="printed '"):
        printed_value((CASES / case).read_text(), "vd")


def test_an_op_cut_before_its_print_fails():
    with pytest.raises(TrimError, match="no value for vd"):
        printed_value((CASES / "model_op_cut.log").read_text(), "vd")


@pytest.mark.parametrize("text", ["vd = nan\n", "vd = inf\n", "vd = -2.0e-0\n"])
def test_values_that_are_no_reading_fail(text):
    with pytest.raises(TrimError):
        printed_value(text, "vd")


@pytest.mark.parametrize("model_op", ["model_op_truncated.log", "model_op_cut.log"])
def test_model_offset_from_a_cut_session_fails(tmp_path, model_op):
    model = ModelCircuit(FakeSession((CASES / model_op).read_text()), tmp_path, "howler-rx trim session")
    with pytest.raises(TrimError):
        model.offset_mv(32)
