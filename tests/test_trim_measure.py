import math
from pathlib import Path

import numpy as np
import pytest

from howler_trim import TrimError, binary_search, check_log, drift_mv, pick_code, read_wrdata, spare_pct, tone, window_mean
from howler_trim.session import finished, process_cpu_s

CASES = Path(__file__).parent / "cases"
FREQUENCY = 500e6


def uneven_time(stop, steps):
    # a transient's time points are not evenly spaced
    fractions = np.linspace(0, 1, steps) ** 1.3
    return stop * fractions


# tone

def test_tone_amplitude_and_phase():
    time = uneven_time(20e-9, 7001)
    value = 0.2 + 5e-3 * np.cos(2 * math.pi * FREQUENCY * time + 0.3) + 2e-3 * np.cos(2 * math.pi * 3 * FREQUENCY * time)
    amplitude, phase = tone(time, value, FREQUENCY, 20e-9, 5)
    assert amplitude == pytest.approx(5e-3, rel=2e-3)
    assert phase == pytest.approx(0.3, abs=2e-3)


def test_tone_sign_shows_in_phase():
    time = uneven_time(20e-9, 7001)
    _, phase = tone(time, -np.cos(2 * math.pi * FREQUENCY * time), FREQUENCY, 20e-9, 4)
    assert abs(abs(phase) - math.pi) < 2e-3


def test_tone_takes_the_window_at_the_end():
    # 4 mV before 10 ns, 1 mV after: a window taken from the start would read 4 mV
    time = uneven_time(20e-9, 9001)
    amplitude = np.where(time < 10e-9, 4e-3, 1e-3)
    value = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    found, _ = tone(time, value, FREQUENCY, 20e-9, 4)
    assert found == pytest.approx(1e-3, rel=5e-3)


def test_tone_refuses_a_window_before_the_run():
    time = uneven_time(2e-9, 101)
    with pytest.raises(TrimError, match="misses the window"):
        tone(time, np.zeros_like(time), FREQUENCY, 2e-9, 2)


# window mean

def test_window_mean_of_a_ramp():
    time = uneven_time(4e-9, 3001)
    value = 1e6 * time
    assert window_mean(time, value, 3e-9, 4e-9) == pytest.approx(3.5e-3, rel=1e-3)


def test_window_mean_ignores_a_whole_number_of_lo_periods():
    lo = 60.5e9
    time = uneven_time(4e-9, 20001)
    value = 3e-3 + 0.1 * np.sin(2 * math.pi * lo * time)
    start = 4e-9 - 60 / lo
    assert window_mean(time, value, start, 4e-9) == pytest.approx(3e-3, abs=2e-5)


# reading ngspice output

def test_reads_a_whole_file(tmp_path):
    path = tmp_path / "run.txt"
    time = np.linspace(0, 1e-9, 11)
    rows = np.column_stack([time, 1.2 + time, time, 1.1 - time])
    np.savetxt(path, rows)
    found, (positive, negative) = read_wrdata(path, 2)
    assert np.allclose(found, time)
    assert np.allclose(positive - negative, 0.1 + 2 * time)


def test_truncated_output_fails():
    time, (positive, negative) = read_wrdata(CASES / "trim_truncated.txt", 2)
    with pytest.raises(TrimError, match="misses the window"):
        window_mean(time, positive - negative, 3e-9, 4e-9)


def test_garbled_output_fails():
    with pytest.raises(TrimError, match="columns"):
        read_wrdata(CASES / "trim_garbled.txt", 2)


def test_non_numeric_output_fails():
    with pytest.raises(TrimError):
        read_wrdata(CASES / "trim_nonnumeric.txt", 2)


def test_missing_output_fails(tmp_path):
    with pytest.raises(TrimError, match="no waveform file"):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_aborted_log_fails():
    with pytest.raises(TrimError, match="Timestep too small"):
        check_log((CASES / "ngspice_aborted.log").read_text())


def test_clean_log_passes():
    check_log((CASES / "ngspice_clean.log").read_text())


# end of each ngspice command

def test_mark_alone_or_behind_a_reset_prompt():
    assert finished("@@done4\n", "@@done4")
    assert finished("ngspice 1 -> @@done4\n", "@@done4")


def test_command_echo_and_other_marks_are_not_the_end():
    assert not finished("ngspice 359 -> echo @@done4\n", "@@done4")
    assert not finished("@@done41\n", "@@done4")
    assert not finished("@@done4 failed\n", "@@done4")


# code choice

@pytest.mark.parametrize("offset, step, code", [(30.0, 3.0, 22), (-30.0, 3.0, 42), (30.0, -3.0, 42),
                                                (200.0, 3.0, 0), (-200.0, 3.0, 63), (1.0, 3.0, 32)])
def test_pick_code(offset, step, code):
    assert pick_code(offset, step) == code


def test_pick_code_needs_a_step():
    with pytest.raises(ValueError):
        pick_code(10.0, 0.0)


def test_spare_by_side():
    # 32 codes below mid-scale, 31 above
    assert spare_pct(60.0, 3.0) == pytest.approx(60.0)
    assert spare_pct(-60.0, 3.0) == pytest.approx(55.0)
    assert spare_pct(60.0, -3.0) == pytest.approx(55.0)


@pytest.mark.parametrize("others", [[1.0, -5.0, 3.0], [3.0, -5.0, 1.0], [-5.0, 3.0, 1.0]])
def test_drift_takes_the_largest_change_in_any_order(others):
    assert drift_mv(0.5, others) == pytest.approx(5.5)


def test_binary_search_on_a_monotonic_response():
    assert binary_search(lambda code: 3.0 * (code - 32) + 20.0) == 25
    assert binary_search(lambda code: -3.0 * (code - 32) + 20.0) == 39


def test_binary_search_on_a_non_monotonic_response():
    # a major carry that steps back by 2 codes: 31 reads 1.5, 32 reads -4.5, 30 reads -1.5
    table = {code: 3.0 * (code - 30.5) for code in range(64)}
    table[31] = 1.5
    table[32] = -4.5
    table[30] = -1.2
    assert binary_search(table.__getitem__) == 30


# CPU time of the ngspice process

def test_cpu_time_from_a_process_status():
    stat = "4242 (ngspice (x)) S 1 4242 4242 0 -1 4194304 105 0 0 0 2500 310 0 0 20 0 1 0 348876 3366912 430"
    assert process_cpu_s(stat, 100) == pytest.approx(28.1)


@pytest.mark.parametrize("stat", ["4242 (ngspice) S 1 4242", "4242 (ngspice) S 1 4242 4242 0 -1 4194304 105 0 0 0 25x0 310 0"])
def test_a_cut_or_garbled_process_status_fails(stat):
    with pytest.raises(TrimError):
        process_cpu_s(stat, 100)
