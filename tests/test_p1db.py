import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import p1db  # noqa: E402


def soft_limiter(power_dbm, gain_db=25.0, knee_dbm=-30.0):
    # gain of a tanh limiter
    amplitude = 10 ** ((power_dbm - knee_dbm) / 20)
    return gain_db + 20 * math.log10(math.tanh(amplitude) / amplitude)


def exact_p1db(knee_dbm=-30.0):
    low, high = -60.0, 0.0
    reference = soft_limiter(-60.0)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if soft_limiter(middle) > reference - 1 else (low, middle)
    return low


def test_known_compression_point():
    curve = [(power, soft_limiter(power)) for power in (-60, -40, -36, -34, -32, -30, -28, -25)]
    assert p1db.p1db(curve) == pytest.approx(exact_p1db(), abs=0.15)


def test_order_of_points_does_not_matter():
    curve = [(power, soft_limiter(power)) for power in (-60, -40, -34, -32, -30)]
    assert p1db.p1db(curve[::-1]) == p1db.p1db(curve)


def test_reads_points_from_a_log():
    text = "noise\npoint -50 25.0\npoint -40 24.9\npoint -30 23.5\npoint -35 24.5\n"
    assert p1db.points(text) == [(-50, 25.0), (-40, 24.9), (-35, 24.5), (-30, 23.5)]
    assert p1db.p1db(p1db.points(text)) == pytest.approx(-35 + 0.5 / 1.0 * 5)


def test_no_compression_fails():
    with pytest.raises(p1db.CompressionError, match="never falls"):
        p1db.p1db([(-50, 25.0), (-40, 25.0), (-30, 24.5)])


def test_too_few_points_fail():
    with pytest.raises(p1db.CompressionError, match="too few"):
        p1db.points("point -50 25.0\npoint -40 24.0\n")


def test_garbled_point_fails():
    with pytest.raises(p1db.CompressionError, match="not a number"):
        p1db.points("point -50 25.0\npoint -40 nanx\npoint -30 20\n")


def test_failed_measure_in_the_log_fails():
    with pytest.raises(p1db.CompressionError, match="not a number"):
        p1db.points("point -50 26.0\npoint -22 25.8\npoint -19 failed\npoint -17 24.9\n")
