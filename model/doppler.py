"""Doppler record on the baseband model: a 100 Hz beat at -90 dBm over one second, and its SNR.

python3 model/doppler.py MODEL_JSON... writes doc/results/doppler.csv and doc/doppler_spectrum.png.
Each MODEL_JSON is the parameter file that the model bench leaves in its run folder.
"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
from howler_trim.measure import TrimError, check_log, read_wrdata  # noqa: E402

BEAT_HZ = 100.0
# -90 dBm on a matched 50 ohm input
BEAT_PEAK_V = 10e-6
RECORD_S = 1.0
SAMPLE_HZ = 20000
BAND_HZ = (1.0, 1000.0)
NOISE_SEED = 1
MID_CODE = 32
KEYS = ["corner", "temp", "vdd", "gain", "fp", "v0", "w", "vcm", "rout", "noise_white", "noise_flicker"]


class DopplerError(RuntimeError):
    pass


def load_parameters(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DopplerError(f"{path}: {error}") from None
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise DopplerError(f"{path}: no {', '.join(missing)}")
    if len(parameters["w"]) != 6:
        raise DopplerError(f"{path}: {len(parameters['w'])} bit weights where 6 were expected")
    for key in KEYS[3:]:
        values = parameters[key] if key == "w" else [parameters[key]]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise DopplerError(f"{path}: {key} is not a finite number")
    if parameters["noise_white"] < 0 or parameters["noise_flicker"] < 0:
        raise DopplerError(f"{path}: a negative noise level")
    return parameters


def model_offset(parameters, code):
    """The model's offset before its output resistance, at a code."""
    bits = [(code >> bit) & 1 for bit in range(6)]
    middle = [(MID_CODE >> bit) & 1 for bit in range(6)]
    return parameters["v0"] + sum(w * (b - m) for w, b, m in zip(parameters["w"], bits, middle))


def best_code(parameters):
    return min(range(64), key=lambda code: (abs(model_offset(parameters, code)), code))


def noise_record(white, flicker, sample_hz, seconds, seed):
    """A real record whose one-sided PSD is white + flicker / f (V^2/Hz), shaped in the frequency
    domain from a seeded normal draw. The DC bin is left empty."""
    count = int(round(sample_hz * seconds))
    frequency = np.fft.rfftfreq(count, 1 / sample_hz)
    psd = np.zeros_like(frequency)
    psd[1:] = white + flicker / frequency[1:]
    generator = np.random.default_rng(seed)
    spectrum = np.sqrt(psd * sample_hz * count) / 2 * (generator.standard_normal(frequency.size)
                                                      + 1j * generator.standard_normal(frequency.size))
    # the Nyquist bin of an even count is real, and carries half the power of a complex one
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def snr(time, value, tone_hz, band_hz, seconds):
    """SNR of a coherent tone in a record of whole seconds: the mean removed, a rectangular window,
    the tone in its own bin and the noise in every other bin of the band.

    Returns (snr_db, tone peak in V, noise rms in V, frequencies, one-sided amplitude spectrum)."""
    count = int(round(SAMPLE_HZ * seconds))
    # the last whole seconds of the record, ending at its last point
    grid = time[-1] - seconds + (np.arange(count) + 1) / SAMPLE_HZ
    if grid[0] < time[0] - 1e-9 * seconds:
        raise DopplerError(f"the record spans {time[-1] - time[0]:g} s, short of {seconds:g} s")
    samples = np.interp(grid, time, value)
    samples = samples - samples.mean()
    spectrum = np.fft.rfft(samples) / count
    frequency = np.fft.rfftfreq(count, 1 / SAMPLE_HZ)
    resolution = 1 / seconds
    tone_bin = int(round(tone_hz / resolution))
    if abs(tone_bin * resolution - tone_hz) > 1e-9 * tone_hz:
        raise DopplerError(f"{tone_hz:g} Hz is not a whole number of periods in {seconds:g} s")
    low, high = (int(round(edge / resolution)) for edge in band_hz)
    if not (low <= tone_bin <= high and high < frequency.size):
        raise DopplerError(f"the band {band_hz} does not hold the tone or lies beyond the record")
    # power of each bin, one-sided
    power = 2 * np.abs(spectrum) ** 2
    signal = power[tone_bin]
    noise = power[low:high + 1].sum() - signal
    if noise <= 0:
        raise DopplerError("the record holds no noise in the band")
    return 10 * math.log10(signal / noise), math.sqrt(2 * signal), math.sqrt(noise), frequency, np.sqrt(2) * np.abs(spectrum)


def write_filesource(path, values, sample_hz):
    with open(path, "w") as handle:
        for index, value in enumerate(values):
            handle.write(f"{index / sample_hz:.9g} {value:.6e}\n")


DECK = """howler-rx Doppler record on the baseband model
.control
pre_osdi {osdi}
.endc
vbeat vin 0 sin(0 {peak} {beat})
anoise %vd([nin 0]) noise
.model noise filesource (file="{record}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
n1 vin nin ifp ifn bbmod
.model bbmod howler_bb gain={gain:.6g} fp={fp:.6g} v0={v0:.6g} w0={w[0]:.6g} w1={w[1]:.6g} w2={w[2]:.6g} w3={w[3]:.6g} w4={w[4]:.6g} w5={w[5]:.6g} code={code} vcm={vcm:.6g} rout={rout:.6g}
rlp ifp 0 10k
rln ifn 0 10k
clp ifp 0 2p
cln ifn 0 2p
* filesource interpolates at the solver's points and sets no breakpoints, so the step is held
* at the record's sample spacing. Gear keeps the model's GHz pole from ringing at that step.
.options method=gear
.tran {step} {stop} 0 {step}
.control
set num_threads=1
run
wrdata {out} v(ifp) v(ifn)
.endc
.end
"""


def record(parameters, folder, osdi):
    """Run the model for the record's second (and one period more to settle) and return the
    differential output's time and value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = 1 / SAMPLE_HZ
    stop = RECORD_S + 1 / BEAT_HZ
    noise = noise_record(parameters["noise_white"], parameters["noise_flicker"], SAMPLE_HZ, stop + step, NOISE_SEED)
    write_filesource(folder / "noise.txt", noise, SAMPLE_HZ)
    deck = folder / "doppler.sp"
    deck.write_text(DECK.format(osdi=osdi, peak=BEAT_PEAK_V, beat=BEAT_HZ, record="noise.txt",
                                code=best_code(parameters), step=step, stop=stop, out="doppler.txt",
                                **{key: parameters[key] for key in ("gain", "fp", "v0", "w", "vcm", "rout")}))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "doppler.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DopplerError(f"ngspice exited with {result.returncode} in {folder}")
    try:
        check_log(result.stdout + result.stderr)
    except TrimError as error:
        raise DopplerError(str(error)) from None
    try:
        time, (positive, negative) = read_wrdata(folder / "doppler.txt", 2)
    except TrimError as error:
        raise DopplerError(str(error)) from None
    return time, positive - negative


def main(paths):
    if not paths:
        print("usage: doppler.py MODEL_JSON...", file=sys.stderr)
        return 2
    osdi = ROOT / "build/model/howler_bb.osdi"
    if not osdi.exists():
        raise DopplerError(f"{osdi} is missing; run make osdi")
    rows = []
    spectra = []
    for path in paths:
        parameters = load_parameters(path)
        folder = ROOT / "build/doppler" / parameters["corner"]
        time, value = record(parameters, folder, osdi)
        ratio, tone, noise, frequency, amplitude = snr(time, value, BEAT_HZ, BAND_HZ, RECORD_S)
        code = best_code(parameters)
        residual = model_offset(parameters, code)
        rows.append((parameters["corner"], parameters["temp"], parameters["vdd"], code, 1e3 * residual,
                     1e6 * tone, 1e6 * noise, ratio))
        spectra.append((f"{parameters['corner']}, {parameters['temp']:g} C", frequency, amplitude))
        print(f"doppler {parameters['corner']} {parameters['temp']:g} C: code {code}, beat {1e6 * tone:.2f} uV peak, "
              f"noise {1e6 * noise:.2f} uV rms in bins 1 to 1000 without bin 100, snr_db = {ratio:.2f}")

    results = ROOT / "doc/results"
    results.mkdir(exist_ok=True)
    with open(results / "doppler.csv", "w") as handle:
        handle.write("# generated by model/doppler.py (make doppler): 100 Hz beat at -90 dBm, 1 s on the baseband model,\n"
                     "# mean removed, rectangular window, signal in bin 100, noise in bins 1 to 1000 without it\n")
        handle.write("corner,temp_c,vdd_v,code,residual_offset_mv,beat_uv_peak,noise_uv_rms,snr_db\n")
        for row in rows:
            handle.write("{},{:g},{:g},{},{:.3f},{:.3f},{:.3f},{:.2f}\n".format(*row))
    plot(spectra, ROOT / "doc/doppler_spectrum.png")
    return 0


def plot(spectra, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, frequency, amplitude in spectra:
        band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
        axis.loglog(frequency[band], amplitude[band] * 1e6, linewidth=0.6, label=label)
    axis.set_title("Doppler record, 100 Hz at -90 dBm, 1 s on the model, rectangular window", fontsize=9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("IF amplitude (uV peak, 1 Hz bins)")
    axis.grid(True, linewidth=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DopplerError as error:
        print(f"doppler failed: {error}", file=sys.stderr)
        sys.exit(1)
