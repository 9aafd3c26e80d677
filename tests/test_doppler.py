import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("doppler", Path(__file__).parents[1] / "model" / "doppler.py")
doppler = importlib.util.module_from_spec(spec)
spec.loader.exec_module(doppler)

RATE = doppler.SAMPLE_HZ


def synthetic(tone_peak, noise_rms, offset, seconds=1.0, seed=3):
    time = np.arange(int(RATE * seconds)) / RATE
    noise = np.random.default_rng(seed).normal(0, noise_rms, time.size)
    return time, offset + tone_peak * np.sin(2 * math.pi * 100 * time + 0.3) + noise


def test_tone_noise_and_offset():
    # white noise spreads its power evenly up to 10 kHz, so bins 1 to 1000 less one hold 999/10000
    time, value = synthetic(200e-6, 20e-6, 4e-3)
    ratio, tone, noise, _, _ = doppler.snr(time, value, 100, (1, 1000), 1.0)
    expected_noise = 20e-6 * math.sqrt(999 / 10000)
    assert tone == pytest.approx(200e-6, rel=0.02)
    assert noise == pytest.approx(expected_noise, rel=0.05)
    assert ratio == pytest.approx(10 * math.log10((200e-6 ** 2 / 2) / expected_noise ** 2), abs=0.5)


def test_offset_does_not_move_the_figure():
    time, value = synthetic(200e-6, 20e-6, 0.0)
    without = doppler.snr(time, value, 100, (1, 1000), 1.0)[0]
    with_offset = doppler.snr(time, value + 4e-3, 100, (1, 1000), 1.0)[0]
    assert with_offset == pytest.approx(without, abs=1e-6)


def test_louder_tone_reads_higher():
    time, quiet = synthetic(100e-6, 20e-6, 4e-3)
    _, loud = synthetic(200e-6, 20e-6, 4e-3)
    low = doppler.snr(time, quiet, 100, (1, 1000), 1.0)[0]
    high = doppler.snr(time, loud, 100, (1, 1000), 1.0)[0]
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_short_record_fails():
    time, value = synthetic(200e-6, 20e-6, 4e-3, seconds=0.5)
    with pytest.raises(doppler.DopplerError):
        doppler.snr(time, value, 100, (1, 1000), 1.0)


def test_noiseless_record_fails():
    time = np.arange(RATE) / RATE
    with pytest.raises(doppler.DopplerError):
        doppler.snr(time, np.sin(2 * math.pi * 100 * time), 100, (1, 1000), 1.0)


def band_power(record, low, high):
    spectrum = np.fft.rfft(record) / record.size
    return float((2 * np.abs(spectrum[low:high + 1]) ** 2).sum())


def test_noise_record_levels():
    # white: 1e-16 V^2/Hz over 1 kHz to 5 kHz is 4e-13 V^2; flicker: 1e-14 ln(1000 / 1) over 1 Hz to 1 kHz
    white = doppler.noise_record(1e-16, 0.0, RATE, 4.0, 1)
    assert band_power(white, 4000, 20000) == pytest.approx(1e-16 * 4000, rel=0.05)
    flicker = doppler.noise_record(0.0, 1e-14, RATE, 4.0, 1)
    assert band_power(flicker, 4 * 10, 4 * 1000) == pytest.approx(1e-14 * math.log(100), rel=0.1)
    assert abs(float(white.mean())) < 1e-12


def test_noise_record_repeats_with_its_seed():
    first = doppler.noise_record(1e-16, 1e-14, RATE, 0.1, 7)
    assert np.array_equal(first, doppler.noise_record(1e-16, 1e-14, RATE, 0.1, 7))
    assert not np.array_equal(first, doppler.noise_record(1e-16, 1e-14, RATE, 0.1, 8))


def parameters(**changes):
    values = {"corner": "tt", "temp": 27, "vdd": 2.5, "gain": 18.0, "fp": 1.5e9, "v0": 10e-3,
              "w": [3e-3, 6e-3, 12e-3, 24e-3, 48e-3, 96e-3], "vcm": 1.2, "rout": 50.0,
              "noise_white": 1e-18, "noise_flicker": 1e-15}
    values.update(changes)
    return values


def test_best_code_cancels_the_offset():
    # 10 mV against 3 mV a code: three codes down leaves 1 mV, and the other sign goes up
    assert doppler.best_code(parameters()) == 29
    assert doppler.model_offset(parameters(), 29) == pytest.approx(1e-3)
    assert doppler.best_code(parameters(v0=-10e-3)) == 35


def test_best_code_across_a_short_major_carry():
    # bit 5 at 30 units: code 31 lies 2 units above 32, so an offset of -1 unit is best met at 32
    weights = [3e-3 * 2 ** bit for bit in range(5)] + [90e-3]
    assert doppler.model_offset(parameters(v0=0.0, w=weights), 31) == pytest.approx(3e-3)
    assert doppler.best_code(parameters(v0=-3e-3, w=weights)) == 33


def test_parameter_file_checks(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(parameters()))
    assert doppler.load_parameters(good)["gain"] == 18.0
    for name, text in [("missing", json.dumps({k: v for k, v in parameters().items() if k != "fp"})),
                       ("weights", json.dumps(parameters(w=[1e-3] * 5))),
                       ("text", json.dumps(parameters(gain="eighteen"))),
                       ("negative", json.dumps(parameters(noise_white=-1e-18))),
                       ("garbled", json.dumps(parameters())[:-20])]:
        path = tmp_path / f"{name}.json"
        path.write_text(text)
        with pytest.raises(doppler.DopplerError):
            doppler.load_parameters(path)
    with pytest.raises(doppler.DopplerError):
        doppler.load_parameters(tmp_path / "absent.json")
