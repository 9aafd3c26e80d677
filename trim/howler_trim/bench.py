"""Trim of one corner and mismatch sample on transistors: measure, choose, verify, hold."""

import os
from pathlib import Path

from .measure import TrimError, read_wrdata, window_mean
from .search import MID_CODE, drift_mv, pick_code, spare_pct
from .session import Session

LO_HZ = 60.5e9
# The offset has settled within a few hundredths of a mV 3.5 ns after the LO starts. The default
# reltol of 1e-3 reads within 0.003 mV of 1e-4 at a 1 ps step and costs 40% less.
STOP = 5e-9
STEP = 1e-12
# whole LO periods at the end of each run, and the same number before them for the settling figure
WINDOW_PERIODS = 60

# operating point options, tried in turn
# The cold-start Newton of the whole receiver fails for a few percent of the mismatch draws and
# conditions, and which ones is chaotic. A failed start is tried again with a larger junction gmin,
# then a lower shunt to ground, then both. Each leaks 1 nA a volt at most, against the 0.1 uA
# trickle of a disabled branch.
BASE_OPTIONS = "rshunt=1e12 gmin=1e-10"
RETRY_OPTIONS = ["gmin=1e-9", "rshunt=1e9", "rshunt=1e9 gmin=1e-9"]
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
        f".options {BASE_OPTIONS}",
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
        self.retries = 0
        self.settle_mv = 0.0

    def offset_mv(self, code, vdd, temp):
        """Differential output offset in mV at a code, supply and temperature, with the LO running."""
        # A fresh operating point each time, because one started from the end of a transient at
        # another code fails to converge. The fixed seed draws the same mismatch after the reset.
        lines = ["reset", f"alter vcc dc={vdd}", f"option temp={temp}"]
        lines += [f"alter vcode{bit} dc={self.vddd if code >> bit & 1 else 0}" for bit in range(6)]
        self.runs += 1
        name = f"run{self.runs}.txt"
        run = ["save v(ifp) v(ifn)", f"tran {STEP} {STOP}", f"wrdata {name} v(ifp) v(ifn)"]
        for options in [None, *RETRY_OPTIONS]:
            try:
                if options is None:
                    self.session.command(*lines, *run)
                else:
                    self.retries += 1
                    self.session.command(*lines, f"option {options}", *run, f"option {BASE_OPTIONS}")
                break
            except TrimError as error:
                if not str(error).startswith("ngspice:"):
                    raise
                failure = error
                self.session.command(f"option {BASE_OPTIONS}")
        else:
            raise TrimError(f"no operating point at code {code}, {vdd:g} V, {temp:g} C with any option set: {failure}")
        time, (positive, negative) = read_wrdata(self.session.folder / name, 2)
        period = WINDOW_PERIODS / LO_HZ
        offset = 1e3 * window_mean(time, positive - negative, STOP - period, STOP)
        before = 1e3 * window_mean(time, positive - negative, STOP - 2 * period, STOP - period)
        self.settle_mv = max(self.settle_mv, abs(offset - before))
        return offset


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
    finally:
        session.close()

    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"step_mv = {step:.4f}")
    print(f"code = {code}")
    for (hold_vdd, hold_temp), value in zip(HOLD_POINTS, held):
        print(f"held at {hold_vdd:g} V {hold_temp:g} C: {value:.4f} mV")
    print(f"operating points tried again: {trim.retries}")
    print(f"settle_mv = {trim.settle_mv:.4f}")
    print(f"cpu_s = {session.cpu_s:.1f}")
    print(f"offset_mv = {abs(trimmed):.4f}")
    print(f"spare_pct = {spare_pct(untrimmed, step):.2f}")
    print(f"drift_mv = {drift_mv(trimmed, held):.4f}")
    return 0


