"""Trim of one corner and mismatch sample on transistors: measure, choose, verify, hold."""

import os
import re
from pathlib import Path

from .measure import TrimError, read_wrdata, window_mean
from .search import MID_CODE, drift_mv, pick_code, spare_pct
from .session import Session
from .thermal import driven_hbts, final_temperature, thermal_tau

LO_HZ = 60.5e9
# With the quad's temperatures preset (thermal.py) the offset read at 3 ns is within 0.04 mV of
# the reading at 3.5 ns in every run of the 24 CI sessions; without the preset it drifted by about
# 0.1 mV a ns for tens of ns. The default reltol of 1e-3 reads within 0.003 mV of 1e-4 at a 1 ps
# step and costs 40% less.
STOP = 3.5e-9
STEP = 1e-12
# whole LO periods at the end of each run, and the same number before them for the settling figure
# (0.049 mV at most over those 24 sessions with 40 periods, 0.094 mV with 60)
WINDOW_PERIODS = 40
# Run with the LO from the operating point at each new supply and temperature, whose last 60 LO
# periods give the quad's dissipation. Its units carry their switched currents by 0.5 ns.
PRESET_STOP = 1.5e-9
THERMAL_PERIODS = 60
# the core as the trim's circuit instantiates it, and the LO ports whose HBTs self-heat with the LO
CORE, CORE_PATH, LO_PORTS = "howler_core", "xrx.xcore", ("lobp", "lobn")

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


def thermal_lines(nodes):
    """A parameter and an initial condition for each thermal node, set before each run."""
    lines = [f".param tq{index}=0" for index in range(len(nodes))]
    lines += [f".ic v({node})={{tq{index}}}" for index, node in enumerate(nodes)]
    return "\n".join(lines)


def write_deck(folder, root, nodes):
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
        "* the quad's thermal nodes start each run at their temperature with the LO running",
        thermal_lines(nodes),
        ".end", ""])
    deck.write_text(text)
    return deck


def printed_values(text, names):
    """Values of vectors that ngspice's print wrote as 'name = value', in the order of names."""
    values = []
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if match is None:
            raise TrimError(f"ngspice printed no value for {name}")
        values.append(float(match.group(1)))
    return values


class Trim:
    def __init__(self, session, vddd, nodes):
        self.session = session
        self.vddd = vddd
        self.nodes = nodes
        self.runs = 0
        self.retries = 0
        self.settle_mv = 0.0
        # the quad's final temperatures at each supply and temperature, and how far a run's start missed them
        self.final_k = {}
        self.thermal_miss_k = 0.0
        self.tau = None

    def _setup(self, code, vdd, temp, preset=None):
        lines = [f"alterparam tq{index}={value:.6g}" for index, value in enumerate(preset or [])]
        lines += ["reset", f"alter vcc dc={vdd}", f"option temp={temp}"]
        lines += [f"alter vcode{bit} dc={self.vddd if code >> bit & 1 else 0}" for bit in range(6)]
        return lines

    def _run(self, setup, analysis, where):
        """Send setup and analysis, again with each retry option set if ngspice fails."""
        for options in [None, *RETRY_OPTIONS]:
            try:
                if options is None:
                    return self.session.command(*setup, *analysis)
                self.retries += 1
                return self.session.command(*setup, f"option {options}", *analysis, f"option {BASE_OPTIONS}")
            except TrimError as error:
                if not str(error).startswith("ngspice:"):
                    raise
                failure = error
                self.session.command(f"option {BASE_OPTIONS}")
        raise TrimError(f"no operating point {where} with any option set: {failure}")

    def _tran(self, code, vdd, temp, preset, stop, vectors, where):
        self.runs += 1
        name = f"run{self.runs}.txt"
        analysis = [f"save {' '.join(vectors)}", f"tran {STEP} {stop}", f"wrdata {name} {' '.join(vectors)}"]
        self._run(self._setup(code, vdd, temp, preset), analysis, where)
        return read_wrdata(self.session.folder / name, len(vectors))

    def _final_k(self, time, rises, stop):
        start = stop - THERMAL_PERIODS / LO_HZ
        return [final_temperature(time, rise, tau, start, stop) for rise, tau in zip(rises, self.tau)]

    def preset_k(self, code, vdd, temp):
        """The quad's temperatures with the LO running, at this supply and temperature."""
        key = (vdd, temp)
        if key in self.final_k:
            return self.final_k[key]
        where = f"at code {code}, {vdd:g} V, {temp:g} C"
        temperatures = [f"v({node})" for node in self.nodes]
        # operating point without the LO, as the run before it had
        printed = self._run(self._setup(code, vdd, temp), ["op", f"print {' '.join(temperatures)}"], where)
        start = printed_values(printed, temperatures)
        if self.tau is None:
            # after an analysis, so that showmod prints what the model set-up made of rth and cth
            self.tau = thermal_tau(self.session.command(
                *[f"showmod q.{node[:-len('.t')]}.qnpn13g2 : rth cth" for node in self.nodes]))
            if len(self.tau) != len(self.nodes):
                raise TrimError(f"showmod printed {len(self.tau)} thermal time constants for {len(self.nodes)} units")
        # a short run with the LO gives their dissipation, and so the temperature it settles them at
        time, rises = self._tran(code, vdd, temp, start, PRESET_STOP, temperatures, where)
        self.final_k[key] = self._final_k(time, rises, PRESET_STOP)
        return self.final_k[key]

    def offset_mv(self, code, vdd, temp):
        """Differential output offset in mV at a code, supply and temperature, with the LO running."""
        # A fresh operating point each time, because one started from the end of a transient at
        # another code fails to converge. The fixed seed draws the same mismatch after the reset.
        preset = self.preset_k(code, vdd, temp)
        vectors = ["v(ifp)", "v(ifn)", *[f"v({node})" for node in self.nodes]]
        time, (positive, negative, *rises) = self._tran(code, vdd, temp, preset, STOP, vectors,
                                                         f"at code {code}, {vdd:g} V, {temp:g} C")
        # the temperatures this run settles at, for the next run here and for the figure of how well it started
        final = self._final_k(time, rises, STOP)
        self.thermal_miss_k = max(self.thermal_miss_k, *(abs(a - b) for a, b in zip(final, preset)))
        self.final_k[(vdd, temp)] = final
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
    nodes = driven_hbts(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), CORE, CORE_PATH, LO_PORTS)
    session = Session(write_deck(folder, root, nodes), folder)
    try:
        trim = Trim(session, vddd, nodes)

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
    print(f"quad units whose start temperature is preset: {len(nodes)}")
    print(f"largest miss of a preset quad temperature: {trim.thermal_miss_k:.4f} K")
    print(f"cpu_s = {session.cpu_s:.1f}")
    print(f"offset_mv = {abs(trimmed):.4f}")
    print(f"spare_pct = {spare_pct(untrimmed, step):.2f}")
    print(f"drift_mv = {drift_mv(trimmed, held):.4f}")
    return 0


