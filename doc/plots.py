"""Datasheet plots from the benches' runs at tt, 27 C.

`make plots` runs the benches and then this script; given a folder (python3 doc/plots.py
build/signoff/howler_rx), it plots a whole signoff run instead. The PNG files in doc/ are made here.
"""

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
    found = sorted(RUNS.glob(f"spec/{bench}/tt_temp_27")) + sorted(RUNS.glob(f"howler_rx.sim.*/spec/{bench}/tt_temp_27"))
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


if __name__ == "__main__":
    if_output()
    compression()
    input_match()
