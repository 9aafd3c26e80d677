"""Waveform measurements on ngspice output."""

import math
import re

import numpy as np


class TrimError(RuntimeError):
    pass


# lines of an ngspice log that make its results worthless
_FATAL = re.compile(r"^[ \t]*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|interrupted", re.I | re.M)


def check_log(text):
    """Raise TrimError on the first line of an ngspice log that voids the run."""
    match = _FATAL.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
        raise TrimError(f"ngspice: {line.strip()}")


# as print writes a value: a mantissa and a two-digit exponent, so a number cut short does not pass
_PRINTED = r"[-+]?\d\.\d+e[-+]\d\d"


def printed_value(text, name):
    """The value that ngspice's print wrote as 'name = value'."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.M | re.I)
    if match is None:
        raise TrimError(f"ngspice printed no value for {name}")
    if not re.fullmatch(_PRINTED, match.group(1)):
        raise TrimError(f"ngspice printed {match.group(1)!r} for {name}")
    return float(match.group(1))


def read_wrdata(path, count):
    """Read a wrdata file of count vectors. Returns (time, [vector, ...])."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TrimError(f"no waveform file {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise TrimError(f"{path}: {len(lines)} rows, too few for a waveform")

    # wrdata puts each vector beside its own copy of the time
    width = 2 * count
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != width:
            raise TrimError(f"{path}:{number}: {len(words)} columns where {width} were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TrimError(f"{path}:{number}: a value that is not a number") from None
    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise TrimError(f"{path}: values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise TrimError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def _window(time, start, stop):
    if not stop > start:
        raise TrimError(f"empty window {start:g} to {stop:g} s")
    # a run cut short leaves the window only partly covered
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise TrimError(f"the waveform spans {time[0]:g} to {time[-1]:g} s and misses the window {start:g} to {stop:g} s")


def _resample(time, value, start, stop, points):
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, value)


def window_mean(time, value, start, stop, points=4096):
    """Mean of a waveform over [start, stop], on a uniform grid."""
    _window(time, start, stop)
    _, samples = _resample(time, value, start, stop, points)
    return float(np.mean(samples))


def tone(time, value, frequency, stop, periods, points_per_period=64):
    """Peak amplitude and phase (radians, cosine reference) of one frequency, by a Fourier integral
    over whole periods that end at stop."""
    if frequency <= 0 or periods < 1:
        raise TrimError("a tone needs a positive frequency and at least one period")
    start = stop - periods / frequency
    _window(time, start, stop)
    grid, samples = _resample(time, value, start, stop, int(periods * points_per_period))
    angle = 2 * math.pi * frequency * grid
    real = 2 * float(np.mean(samples * np.cos(angle)))
    imaginary = -2 * float(np.mean(samples * np.sin(angle)))
    return math.hypot(real, imaginary), math.atan2(imaginary, real)
