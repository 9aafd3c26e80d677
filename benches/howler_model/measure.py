"""Measurements of the model bench on ngspice output."""

import json
import math

import numpy as np

from howler_trim.measure import TrimError, read_wrdata, tone

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
# -50 dBm available from 50 ohm gives 1 mV peak on a matched input
MATCHED_VOLT = 1e-3

PARAMETER_KEYS = ["corner", "temp", "vdd", "gain", "fp", "v0", "w", "vcm", "rout",
                  "noise_white", "noise_flicker", "cg_transistor_db", "cg_model_db"]


class ModelError(TrimError):
    pass


def gain_db(time, differential, frequency, stop, periods):
    """Conversion gain in dB: the tone at frequency over whole periods ending at stop, over the
    1 mV that the RF gives on a matched input. A 0.5 ps grid keeps LO ripple from aliasing."""
    points = max(64, int(round(1 / (frequency * 0.5e-12))))
    amplitude, _ = tone(time, differential, frequency, stop, periods, points_per_period=points)
    if not amplitude > 1e-9:
        raise ModelError(f"no tone at {frequency:g} Hz")
    return 20 * math.log10(amplitude / MATCHED_VOLT)


def quad_conversion(time, a_positive, a_negative, b_positive, b_negative, frequency, stop, periods):
    """Conversion of the switching quad: half the first Fourier coefficient of its switching
    function, which is 2/pi for ideal switching. Each argument is the collector current of one
    device, named by its pair (A on emp, B on emn) and the output that it drives. Returns
    (conversion, phase)."""
    pairs = []
    for positive, negative in ((a_positive, a_negative), (b_positive, b_negative)):
        total = positive + negative
        if np.any(total <= 0):
            raise ModelError("a quad pair carries no current")
        pairs.append((positive - negative) / total)
    switching = (pairs[0] - pairs[1]) / 2
    amplitude, phase = tone(time, switching, frequency, stop, periods, points_per_period=256)
    return amplitude / 2, phase


def bit_weights(mid, toggled, mid_code=32):
    """Output change of each code bit against mid-scale, from the offset at mid_code and the offsets
    with each bit toggled from it. A bit that is set at mid_code is cleared by the toggle, so its
    weight is the change reversed."""
    if len(toggled) != 6:
        raise ModelError(f"{len(toggled)} toggled offsets for six bits")
    return [change - mid if mid_code >> bit & 1 == 0 else mid - change for bit, change in enumerate(toggled)]


def model_offset(v0, weights, code, mid_code=32):
    """The model's offset at a code, as its Verilog-A computes it."""
    return v0 + sum(weight * ((code >> bit & 1) - (mid_code >> bit & 1)) for bit, weight in enumerate(weights))


def corner_frequency(frequency, magnitude):
    """First -3 dB point below the response's low-frequency value, interpolated on log axes."""
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if len(frequency) < 3 or np.any(magnitude <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("an .ac sweep too short or with values that are not positive")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0:
        raise ModelError(f"no -3 dB point below {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise ModelError("the sweep starts below its own -3 dB level")
    x = np.log(frequency[index - 1:index + 1])
    y = np.log(magnitude[index - 1:index + 1])
    fraction = (math.log(target) - y[0]) / (y[1] - y[0])
    return float(math.exp(x[0] + fraction * (x[1] - x[0])))


def read_spectrum(path, points, start, stop):
    """A noise spectrum that wrdata wrote (V/rtHz), as (frequency, V^2/Hz). It must hold the whole sweep."""
    frequency, (density,) = read_wrdata(path, 1)
    if len(frequency) != points or not (math.isclose(frequency[0], start) and math.isclose(frequency[-1], stop)):
        raise ModelError(f"{path}: {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"where {points} from {start:g} to {stop:g} Hz were expected")
    return frequency, density ** 2


def fit_white_flicker(frequency, psd):
    """Fit psd = white + flicker / f (V^2/Hz and V^2) by least squares on the relative error.
    Returns (white, flicker, worst relative residual)."""
    frequency = np.asarray(frequency, float)
    psd = np.asarray(psd, float)
    if len(frequency) < 4 or len(psd) != len(frequency):
        raise ModelError("too few noise points to fit")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0) and np.all(frequency > 0)):
        raise ModelError("noise values that are not positive")
    rows = np.column_stack([1 / psd, 1 / (frequency * psd)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(psd), rcond=None)
    if not (white > 0 and flicker > 0):
        raise ModelError(f"the fit gives white {white:g} and flicker {flicker:g}, which must both be positive")
    residual = float(np.max(np.abs((white + flicker / frequency) / psd - 1)))
    return float(white), float(flicker), residual


def noise_factor(input_density):
    """Noise factor from the input-referred noise (V/rtHz) of a source whose 50 ohm is noiseless."""
    if not input_density > 0:
        raise ModelError(f"an input noise of {input_density!r} V/rtHz")
    return 1 + input_density ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHM)


def input_white_noise(noise_factor, gain, if_white):
    """White noise at the model's input (V^2/Hz): the front end's, from its noise factor, in both
    sidebands, and the IF path's white level at the pins referred through the gain."""
    if noise_factor < 1:
        raise ModelError(f"a noise factor of {noise_factor:g}, below 1")
    return 2 * noise_factor * BOLTZMANN * T0 * SOURCE_OHM + if_white / gain ** 2


def write_parameters(path, values):
    if sorted(values) != sorted(PARAMETER_KEYS):
        raise ModelError(f"model parameters with keys {sorted(values)}")
    check_parameters(values)
    with open(path, "w") as handle:
        json.dump({key: values[key] for key in PARAMETER_KEYS}, handle, indent=2)
        handle.write("\n")


def read_parameters(path):
    try:
        with open(path) as handle:
            values = json.load(handle)
    except OSError as error:
        raise ModelError(f"no model parameters in {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(values, dict) or sorted(values) != sorted(PARAMETER_KEYS):
        raise ModelError(f"{path}: keys other than {PARAMETER_KEYS}")
    check_parameters(values)
    return values


def check_parameters(values):
    if not isinstance(values["corner"], str) or not values["corner"]:
        raise ModelError("a model parameter set without its corner")
    weights = values["w"]
    if not isinstance(weights, list) or len(weights) != 6:
        raise ModelError("w must hold six bit weights")
    numbers = [values[key] for key in PARAMETER_KEYS if key not in ("corner", "w")] + weights
    for number in numbers:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ModelError(f"a model parameter that is not a finite number: {number!r}")
    for key in ("gain", "fp", "rout", "noise_white", "noise_flicker"):
        if not values[key] > 0:
            raise ModelError(f"{key} must be positive, not {values[key]!r}")
