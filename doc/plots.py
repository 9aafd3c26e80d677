"""Datasheet plots from the benches' runs at tt, 27 C.

`make plots` runs the benches and then this script; given a folder (python3 doc/plots.py
build/signoff/howler_rx), it plots a whole signoff run instead. The PNG files in doc/ are made here.
"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff"
OUT = ROOT / "doc"


def run_folder(bench):
    # a whole run keeps its benches under spec/, single-bench runs under howler_rx.sim.*/spec/
    # single-bench runs name the folder by the temperature as given (tt_temp_27.0); commands without
    # a temperature, by the corner alone
    patterns = [f"spec/{bench}/tt_temp_27", f"spec/{bench}/tt_temp_27.0", f"spec/{bench}/tt"]
    found = [path for pattern in patterns for path in sorted(RUNS.glob(pattern)) + sorted(RUNS.glob(f"howler_rx.sim.*/{pattern}"))]
    if not found:
        sys.exit(f"plots: no run of {bench} at tt, 27 C under {RUNS}; run make plots")
    return found[0]


def new_plot(title, xlabel, ylabel):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.3)
    return figure, axis


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name)


def if_output():
    data = np.loadtxt(run_folder("conversion") / "if_output.txt")
    time, positive, negative = data[:, 0], data[:, 1], data[:, 3]
    figure, axis = new_plot("IF output, 61 GHz at -50 dBm, LO 60.5 GHz at 0 dBm (extracted core, tt, 27 C)",
                            "time (ns)", "v(ifp) - v(ifn) (mV)")
    axis.plot(time * 1e9, (positive - negative) * 1e3, linewidth=0.8)
    save(figure, "if_output.png")


def compression():
    text = (run_folder("p1db") / "run.log").read_text()
    points = sorted((float(power), float(gain)) for power, gain in re.findall(r"^point\s+(\S+)\s+(\S+)\s*$", text, re.M))
    if len(points) < 3:
        sys.exit("plots: the p1db run printed too few points")
    power, gain = np.array(points).T
    figure, axis = new_plot("Compression at 61 GHz (extracted core, tt, 27 C)", "RF input power (dBm)", "conversion gain (dB)")
    axis.plot(power, gain, marker="o")
    axis.axhline(gain[0] - 1, linestyle="--", linewidth=0.8, color="grey")
    save(figure, "compression.png")


def input_match():
    data = np.loadtxt(run_folder("lna_sp") / "s11.txt")
    figure, axis = new_plot("LNA input match, loaded by the balun and the extracted core (tt, 27 C)", "frequency (GHz)", "S11 (dB)")
    axis.plot(data[:, 0] / 1e9, data[:, 1])
    axis.axvspan(59, 63, color="grey", alpha=0.2)
    axis.axhline(-10, linestyle="--", linewidth=0.8, color="grey")
    axis.set_xlim(40, 80)
    save(figure, "input_match.png")


def gain_over_band():
    figure, axis = new_plot("Conversion gain over the band, -50 dBm, LO 500 MHz below the RF (extracted core)",
                            "RF frequency (GHz)", "conversion gain (dB)")
    for name, label in [("conversion_tt.csv", "tt, 27 C"), ("conversion_slow_125.csv", "slow, 125 C")]:
        data = np.loadtxt(OUT / "results" / name, delimiter=",", skiprows=2, usecols=(0, 1), ndmin=2)
        axis.plot(data[:, 0] / 1e9, data[:, 1], marker="o", label=label)
    axis.axhline(15, linestyle="--", linewidth=0.8, color="grey")
    axis.set_ylim(10, 30)
    axis.legend(fontsize=8)
    save(figure, "conversion_gain.png")


def flicker_corner(frequency, density):
    """Frequency where the noise density has fallen to sqrt(2) times its white floor, the mean over
    the top decade of the sweep."""
    floor = float(np.mean(density[frequency >= frequency[-1] / 10]))
    above = np.nonzero(density > np.sqrt(2) * floor)[0]
    if above.size == 0 or above[-1] + 1 >= frequency.size:
        sys.exit("plots: the IF noise has no 1/f corner inside the sweep")
    index = above[-1]
    return float(np.interp(np.sqrt(2) * floor, density[index:index + 2][::-1], frequency[index:index + 2][::-1])), floor


def if_noise():
    folder = run_folder("if_path")
    data = np.loadtxt(folder / "if_noise.txt")
    match = re.search(r"^gif_db\s*=\s*(\S+)", (folder / "run.log").read_text(), re.M)
    if match is None:
        sys.exit("plots: the if_path run printed no IF gain")
    gain = 10 ** (float(match.group(1)) / 20)
    frequency, output = data[:, 0], data[:, 1]
    corner, floor = flicker_corner(frequency, output)
    figure, axis = new_plot(f"IF noise at code 32, LO held at its peak, .noise estimate (extracted core, tt, 27 C)",
                            "frequency (Hz)", "noise (nV/rtHz)")
    axis.loglog(frequency, output * 1e9, label="at the IF pins")
    axis.loglog(frequency, output / gain * 1e9, label="at the IF amplifier input")
    axis.axvline(corner, linestyle="--", linewidth=0.8, color="grey")
    axis.legend(fontsize=8)
    save(figure, "if_noise.png")
    with open(OUT / "results" / "if_noise_tt.csv", "w") as handle:
        handle.write(f"# generated by doc/plots.py (make plots) from {folder / 'if_noise.txt'}; "
                     f"1/f corner {corner:.4g} Hz, white floor {floor:.4g} V/rtHz at the IF pins\n")
        handle.write("frequency_hz,output_v_rthz,input_v_rthz\n")
        for point, value in zip(frequency, output):
            handle.write(f"{point:.6g},{value:.6g},{value / gain:.6g}\n")
    print(f"IF output noise: white floor {floor * 1e9:.1f} nV/rtHz, 1/f corner {corner / 1e3:.1f} kHz, "
          f"{output[np.argmin(abs(frequency - 1e3))] / gain * 1e9:.2f} nV/rtHz at the input at 1 kHz")


def offset_against_code():
    parameters = json.loads((run_folder("model") / "model.json").read_text())
    codes = np.arange(64)
    middle = [(32 >> bit) & 1 for bit in range(6)]
    offset = [parameters["v0"] + sum(w * (((code >> bit) & 1) - middle[bit]) for bit, w in enumerate(parameters["w"]))
              for code in codes]
    scale = 10e3 / (10e3 + parameters["rout"])
    figure, axis = new_plot("Offset against code, model with bit weights from the transistors (tt, 27 C)",
                            "trim code", "offset at the IF pins (mV)")
    axis.plot(codes, np.array(offset) * scale * 1e3, marker=".", linewidth=0.8)
    axis.axhline(0, linewidth=0.6, color="grey")
    save(figure, "offset_code.png")


if __name__ == "__main__":
    if_output()
    compression()
    input_match()
    gain_over_band()
    if_noise()
    offset_against_code()
