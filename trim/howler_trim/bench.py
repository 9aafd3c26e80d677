"""Trim of one corner and mismatch sample on transistors: measure, choose, verify, hold."""

import os
import sys
from pathlib import Path

from .measure import TrimError, read_wrdata, window_mean
from .search import MID_CODE, drift_mv, pick_code, spare_pct
from .session import Session

LO_HZ = 60.5e9
STOP = 3e-9
STEP = 1e-12
# whole LO periods at the end of each run
WINDOW_PERIODS = 60
STEP_CODES = 16
HOLD_POINTS = [(2.375, -40), (2.375, 125), (2.625, -40), (2.625, 125)]

FIXTURE = """
* supplies
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* reference current with 1 Mohm output resistance, and enable
iref vcc iref_pin 100u
riref vcc iref_pin 1meg
cref iref_pin 0 1p
venable enable_src 0 {vddd}
renable enable_src bias_en 100

* trim code, driven through 100 ohm
%(code)s

* LO: 0 dBm available from 100 ohm differential
vlop lop_src 0 sin(0 0.4472 %(lo)g)
vlon lon_src 0 sin(0 -0.4472 %(lo)g)
rlop lop_src lop 50
rlon lon_src lon 50

* RF terminated
rrf rfin 0 50

* IF load
rlp ifp 0 10k
rln ifn 0 10k
clp ifp 0 2p
cln ifn 0 2p

xrx vcc vddd 0 rfin lop lon iref_pin ifp ifn bias_en code5 code4 code3 code2 code1 code0 howler_rx
"""


def code_lines():
    lines = []
    for bit in range(6):
        lines.append(f"vcode{bit} code{bit}_src 0 0")
        lines.append(f"rcode{bit} code{bit}_src code{bit} 100")
    return "\n".join(lines)


def write_deck(folder, root):
    deck = Path(folder) / "trim_session.sp"
    text = "\n".join([
        "howler-rx trim session",
        ".options klu",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root}/spice/howler_rx.sp",
        f".include {root}/spice/howler_controls.sp",
        FIXTURE % {"code": code_lines(), "lo": LO_HZ},
        ".end", ""])
    deck.write_text(text)
    return deck


class Trim:
    def __init__(self, session, vddd):
        self.session = session
        self.vddd = vddd
        self.runs = 0

    def offset_mv(self, code, vdd, temp):
        """Differential output offset in mV at a code, supply and temperature, with the LO running."""
        # A fresh operating point each time, because one started from the end of a transient at
        # another code fails to converge. The fixed seed draws the same mismatch after the reset.
        lines = ["reset", f"alter vcc dc={vdd}", f"option temp={temp}"]
        lines += [f"alter vcode{bit} dc={self.vddd if code >> bit & 1 else 0}" for bit in range(6)]
        self.runs += 1
        name = f"run{self.runs}.txt"
        self.session.command(*lines, f"tran {STEP} {STOP}", f"wrdata {name} v(ifp) v(ifn)")
        time, (positive, negative) = read_wrdata(self.session.folder / name, 2)
        start = STOP - WINDOW_PERIODS / LO_HZ
        return 1e3 * window_mean(time, positive - negative, start, STOP)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path(__file__).resolve().parents[2]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    session = Session(write_deck(folder, root), folder)
    try:
        trim = Trim(session, vddd)

        # untrimmed offset and DAC step
        untrimmed = trim.offset_mv(MID_CODE, vdd, temp)
        other = MID_CODE - STEP_CODES if untrimmed > 0 else MID_CODE + STEP_CODES - 1
        step = (trim.offset_mv(other, vdd, temp) - untrimmed) / (other - MID_CODE)
        code = pick_code(untrimmed, step)

        # verify on transistors
        trimmed = trim.offset_mv(code, vdd, temp)

        # hold the code over supply and temperature
        held = [trim.offset_mv(code, hold_vdd, hold_temp) for hold_vdd, hold_temp in HOLD_POINTS]
        repeat = trim.offset_mv(code, vdd, temp)
    finally:
        session.close()

    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"step_mv = {step:.4f}")
    print(f"code = {code}")
    for (hold_vdd, hold_temp), value in zip(HOLD_POINTS, held):
        print(f"held at {hold_vdd:g} V {hold_temp:g} C: {value:.4f} mV")
    print(f"trimmed offset measured twice: {trimmed:.4f} and {repeat:.4f} mV")
    print(f"repeat_mv = {abs(repeat - trimmed):.4f}")
    print(f"offset_mv = {abs(trimmed):.4f}")
    print(f"spare_pct = {spare_pct(untrimmed, step):.2f}")
    print(f"drift_mv = {drift_mv(trimmed, held):.4f}")
    return 0


