"""Trim of one corner and mismatch sample on transistors: measure, choose, verify, hold."""

import os
from pathlib import Path

import numpy as np

from .measure import TrimError, printed_value, read_wrdata, window_mean
from .model import ModelCircuit, bit_weights, fit, search_and_verify, step_code, toggled_codes
from .search import MID_CODE, drift_mv, pick_code, spare_pct
from .session import Session
from .thermal import final_temperature, hbt_groups, thermal_tau

LO_HZ = 60.5e9
# Each run starts from an operating point without the LO. Its last 30 LO periods give the offset,
# and the 30 before them the settling figure. With every HBT's temperature set in the run (below),
# the offset read over 30 periods ending at 2.25 ns was within 0.009 mV of that ending at 2.5 ns in
# 26 runs of four tt sessions (samples 1 and 2, with and without the model search); runs of 30 ns
# at mid code (tt and fast sample 2) read within 0.04 mV of their value at 30 ns. The step's run,
# 15 or 16 codes from mid-scale, settles last (0.08 mV from the 30 periods before at 2.25 ns),
# about 0.2% of the change that it measures.
STOP = 2.25e-9
STEP = 1e-12
WINDOW_PERIODS = 30
# Every HBT's thermal node is set once in each run, by elements in the deck (thermal_lines): over
# the ESTIMATE_PERIODS LO periods that end at SET_AT they estimate the temperature that each group
# of units in parallel settles at with the LO running (thermal.py), and from SET_AT + HOLD_START a
# 0.1 ohm switch holds each unit's node there for HOLD_LENGTH (0.1 ps against an Nx=1 unit's 1 pF).
# The quad's units carry their switched currents by 0.5 ns. Setting the quad alone left readings
# 0.04 to 0.28 mV from a 40 ns run's, from the other units' self-heating (doc/design-notes.md).
SET_AT = 1.0e-9
ESTIMATE_PERIODS = 30
HOLD_START, HOLD_LENGTH = 5e-12, 20e-12
# largest difference allowed between a temperature set in the run and the same estimate made here
# from the run's waveform. The LO ripple on a unit's temperature, about 0.1 mK, taken at the
# window's two ends a fraction of a picosecond apart, is multiplied by tau over the window (23
# for an Nx=1 unit); the two estimates differed by up to 5.0 mK in the CI runs at b44313e and
# a3b9af7.
SET_TOLERANCE_K = 10e-3
# the receiver as the trim's circuit instantiates it
TOP, TOP_PATH = "howler_rx", "xrx"

# operating point options, tried in turn
# The cold-start Newton of the whole receiver fails for a few percent of the mismatch draws and
# conditions, and which ones is chaotic. A failed start is tried again with a larger junction gmin,
# then a lower shunt to ground, then both. Each leaks 1 nA a volt at most, against the 0.1 uA
# trickle of a disabled branch.
BASE_OPTIONS = "rshunt=1e12 gmin=1e-10"
RETRY_OPTIONS = ["gmin=1e-9", "rshunt=1e9", "rshunt=1e9 gmin=1e-9"]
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


def steps(level, *times):
    """A source that starts at level (0 or 1 V) and toggles at each time, with 1 ps edges centred
    on it."""
    points = [f"0 {level}"]
    for time in times:
        points += [f"{time - 0.5e-12:.6g} {level}", f"{time + 0.5e-12:.6g} {1 - level}"]
        level = 1 - level
    return f"pwl({' '.join(points)})"


def thermal_lines(groups):
    """Elements that set each HBT's thermal node, within the run, to the temperature it settles at.

    Each unit k gets its start temperature ti<k> (a parameter set before each run, for .ic). Each
    group g of units in parallel, whose temperatures stay within 0.1 mK of each other, gets one
    estimate from its first unit n: tb<g> and te<g>, 1 pF that follow n through 1 S until the
    window's start and end, then hold; tm<g>, n's mean over the window, on 1 mF times the window's
    length (0.5 pF) fed 1 mA a volt while vtwin is high (held at 0 through 1 S before it); and the
    estimate, the source vq<g> = tm + ta<g> * (te - tb), where ta<g> is the unit's thermal time
    constant over the window's length (a parameter set from showmod). From SET_AT + HOLD_START a
    switch of 0.1 ohm ties each unit's node to its group's vq for HOLD_LENGTH.
    """
    window = ESTIMATE_PERIODS / LO_HZ
    start = SET_AT - window
    hold = SET_AT + HOLD_START
    lines = [f"vtkb tkb 0 {steps(1, start)}",
             f"vtke tke 0 {steps(1, SET_AT)}",
             f"vtwin twin 0 {steps(0, start, SET_AT)}",
             f"vthset thset 0 {steps(0, hold, hold + HOLD_LENGTH)}",
             ".model thswitch sw vt=0.5 vh=0 ron=0.1 roff=1e15"]
    index = 0
    for group, units in enumerate(groups):
        node = units[0]
        lines += [f".param ta{group}=0",
                  f"btb{group} 0 tb{group} i=v(tkb)*(v({node})-v(tb{group}))",
                  f"ctb{group} tb{group} 0 1p",
                  f"bte{group} 0 te{group} i=v(tke)*(v({node})-v(te{group}))",
                  f"cte{group} te{group} 0 1p",
                  f"btm{group} 0 tm{group} i=1m*v(twin)*v({node})-v(tkb)*v(tm{group})",
                  f"ctm{group} tm{group} 0 {1e-3 * window:.6g}",
                  f"bq{group} vq{group} 0 v=v(tm{group})+{{ta{group}}}*(v(te{group})-v(tb{group}))"]
        for unit in units:
            lines += [f".param ti{index}=0", f".ic v({unit})={{ti{index}}}",
                      f"sset{index} {unit} vq{group} thset 0 thswitch"]
            index += 1
    return "\n".join(lines)


TITLE = "howler-rx trim session"


def write_deck(folder, root, groups):
    deck = Path(folder) / "trim_session.sp"
    text = "\n".join([
        TITLE,
        ".options klu",
        f".options {BASE_OPTIONS}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root}/spice/howler_rx.sp",
        f".include {root}/spice/howler_controls.sp",
        FIXTURE % {"code": code_lines(), "lo": LO_HZ},
        "* the HBTs' thermal nodes start each run near their temperature with the LO running, and are set there at 1 ns",
        thermal_lines(groups),
        ".end", ""])
    deck.write_text(text)
    return deck


def printed_values(text, names):
    """Values of vectors that ngspice's print wrote as 'name = value', in the order of names."""
    return [printed_value(text, name) for name in names]


class Trim:
    def __init__(self, session, vddd, groups):
        self.session = session
        self.vddd = vddd
        # each group's units, and its first unit, from whose temperature its estimate is made; the
        # bench follows each group by that unit
        self.groups = groups
        self.nodes = [units[0] for units in groups]
        self.runs = 0
        self.retries = 0
        self.settle_mv = 0.0
        # the groups' temperatures at each supply and temperature: at the operating point without the
        # LO, and those that the last run there settled at with it
        self.op_k = {}
        self.final_k = {}
        self.reference = None
        self.readings = {}
        self.vcm = None
        self.run_cpu_s = []
        # how far a set temperature was from the estimate made here from the waveform, and how far
        # the units' temperatures still moved after they were set
        self.set_error_k = 0.0
        self.thermal_miss_k = 0.0
        self.tau = None

    def _setup(self, code, vdd, temp, start=()):
        """start: a temperature for each group, given to each of its units."""
        units = [value for value, members in zip(start, self.groups) for _ in members]
        lines = [f"alterparam ti{index}={value:.6g}" for index, value in enumerate(units)]
        window = ESTIMATE_PERIODS / LO_HZ
        if self.tau is not None:
            lines += [f"alterparam ta{group}={tau / window:.6g}" for group, tau in enumerate(self.tau)]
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
        raise TrimError(f"nothing converged {where} with any option set: {failure}")

    def dc_offset_mv(self, code, vdd, temp):
        """Differential output offset in mV at the operating point, with the LO off. The units'
        temperatures there are kept for the first run at this supply and temperature."""
        where = f"at code {code}, {vdd:g} V, {temp:g} C, LO off"
        temperatures = [f"v({node})" for node in self.nodes]
        printed = self._run(self._setup(code, vdd, temp), ["op", f"print v(ifp) v(ifn) {' '.join(temperatures)}"], where)
        positive, negative, *rises = printed_values(printed, ["v(ifp)", "v(ifn)", *temperatures])
        self.op_k.setdefault((vdd, temp), rises)
        self.vcm = (positive + negative) / 2
        if self.tau is None:
            # after an analysis, so that showmod prints what the model set-up made of rth and cth
            self.tau = thermal_tau(self.session.command(
                *[f"showmod q.{node[:-len('.t')]}.qnpn13g2 : rth cth" for node in self.nodes]))
            if len(self.tau) != len(self.nodes):
                raise TrimError(f"showmod printed {len(self.tau)} thermal time constants for {len(self.nodes)} groups")
        return 1e3 * (positive - negative)

    def start_k(self, code, vdd, temp):
        """The groups' temperatures to start a run with: where the last run at this supply and
        temperature settled; else, after a run elsewhere, that run's temperatures moved by each
        group's change between the operating points there and here (for the quad's units within
        0.13 K of where the run settled, over the 96 hold points of the CI run at 9efda0e); else the
        operating point's. The run sets them at 1 ns in any case; a close start keeps the bias
        lines from moving before then."""
        key = (vdd, temp)
        if key in self.final_k:
            return self.final_k[key]
        if key not in self.op_k:
            self.dc_offset_mv(code, vdd, temp)
        if self.reference is None:
            return self.op_k[key]
        final, op = self.reference
        return [value + here - there for value, here, there in zip(final, self.op_k[key], op)]

    def offset_mv(self, code, vdd, temp):
        """Differential output offset in mV at a code, supply and temperature, with the LO running.
        A point already run is not run again."""
        key = (code, vdd, temp)
        if key not in self.readings:
            self.readings[key] = self._lo_run(code, vdd, temp)
        return self.readings[key]

    def _lo_run(self, code, vdd, temp):
        # A fresh operating point each time, because one started from the end of a transient at
        # another code fails to converge. The fixed seed draws the same mismatch after the reset.
        where = f"at code {code}, {vdd:g} V, {temp:g} C"
        start = self.start_k(code, vdd, temp)
        self.runs += 1
        name = f"run{self.runs}.txt"
        vectors = ["v(ifp)", "v(ifn)", *[f"v({node})" for node in self.nodes]]
        analysis = [f"save {' '.join(vectors)}", f"tran {STEP} {STOP}", f"wrdata {name} {' '.join(vectors)}"]
        before = self.session.cpu_now()
        self._run(self._setup(code, vdd, temp, start), analysis, where)
        self.run_cpu_s.append(self.session.cpu_now() - before)
        time, (positive, negative, *rises) = read_wrdata(self.session.folder / name, len(vectors))

        # the groups' temperatures set in the run, against the same estimate made here from its waveform
        window = ESTIMATE_PERIODS / LO_HZ
        estimate = [final_temperature(time, rise, tau, SET_AT - window, SET_AT) for rise, tau in zip(rises, self.tau)]
        held = SET_AT + HOLD_START + HOLD_LENGTH
        set_k = [float(np.interp(held, time, rise)) for rise in rises]
        error = max(abs(a - b) for a, b in zip(set_k, estimate))
        if error > SET_TOLERANCE_K:
            raise TrimError(f"a group's temperature was set {error:.4f} K from its estimate {where}")
        self.set_error_k = max(self.set_error_k, error)
        # and the temperatures that the run settles at, against those it was set to
        final = [final_temperature(time, rise, tau, STOP - window, STOP) for rise, tau in zip(rises, self.tau)]
        self.thermal_miss_k = max(self.thermal_miss_k, *(abs(a - b) for a, b in zip(final, set_k)))
        self.final_k[(vdd, temp)] = final
        if self.reference is None:
            self.reference = (final, self.op_k[(vdd, temp)])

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
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + (root / "spice/howler_rx.sp").read_text()
    groups = hbt_groups(netlist, TOP, TOP_PATH)
    trim = Trim(Session(write_deck(folder, root, groups), folder), vddd, groups)
    try:
        # The model is loaded before the receiver's first run, so that every run of the receiver
        # follows the same sequence of circuit loads.
        model = ModelCircuit(trim.session, folder, TITLE)

        # relative bit weights, LO off
        dc_mid = trim.dc_offset_mv(MID_CODE, vdd, temp)
        vcm = trim.vcm
        relative = bit_weights(dc_mid, [trim.dc_offset_mv(code, vdd, temp) for code in toggled_codes()])

        # untrimmed offset and the DAC step, LO running
        untrimmed = trim.offset_mv(MID_CODE, vdd, temp)
        other = step_code(untrimmed, sum(relative))
        fitted = fit(untrimmed, other, trim.offset_mv(other, vdd, temp), relative)

        # search on the model, verify on transistors
        model.fit, model.vcm = fitted, vcm
        runs_before = len(trim.run_cpu_s)
        start = trim.session.cpu_now()
        outcome = search_and_verify(model.search, lambda code: trim.offset_mv(code, vdd, temp), fitted.step)
        model_cpu_s = trim.session.cpu_now() - start - sum(trim.run_cpu_s[runs_before:])

        # the same mismatch draw after the model's searches
        again = trim.dc_offset_mv(MID_CODE, vdd, temp)
        if abs(again - dc_mid) > 1e-3:
            raise TrimError(f"the LO-off offset at code {MID_CODE} moved from {dc_mid:.5f} to {again:.5f} mV "
                            "after the model circuit was used")

        # hold the code over supply and temperature
        held = [trim.offset_mv(outcome.code, hold_vdd, hold_temp) for hold_vdd, hold_temp in HOLD_POINTS]
    finally:
        trim.session.close()

    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"step run at code {other}: {fitted.offset(other):.4f} mV")
    print(f"step_mv = {fitted.step:.4f}")
    print(f"bit weights with the LO, mV: {' '.join(f'{weight:.4f}' for weight in fitted.weights)}")
    print(f"LO-off weights scaled by {fitted.weights[5] / relative[5]:.5f} to the LO step")
    print(f"model search steps: {model.steps}")
    print(f"code = {outcome.code}")
    print(f"code from the step alone, for comparison: {pick_code(untrimmed, fitted.step)}")
    print(f"model_mv = {outcome.predicted:.4f}")
    print(f"refits = {outcome.refits}")
    for (code, hold_vdd, hold_temp), value in trim.readings.items():
        if (hold_vdd, hold_temp) == (vdd, temp):
            print(f"LO run at code {code}: {value:.4f} mV")
    for (hold_vdd, hold_temp), value in zip(HOLD_POINTS, held):
        print(f"held at {hold_vdd:g} V {hold_temp:g} C: {value:.4f} mV")
    print(f"operating points tried again: {trim.retries}")
    print(f"settle_mv = {trim.settle_mv:.4f}")
    print(f"LO runs: {trim.runs}")
    print(f"HBT units whose temperature is set in each run: {sum(map(len, groups))}, in {len(groups)} groups in parallel")
    print(f"largest difference of a set temperature from its estimate: {trim.set_error_k:.5f} K")
    print(f"largest miss of a set temperature: {trim.thermal_miss_k:.4f} K")
    lo_cpu_s = sum(trim.run_cpu_s)
    print(f"CPU-s of each LO run: {' '.join(f'{value:.1f}' for value in trim.run_cpu_s)}")
    print(f"CPU-s in the LO runs {lo_cpu_s:.1f}, in the model's searches {model_cpu_s:.2f}, "
          f"in loading and operating points {trim.session.cpu_s - lo_cpu_s - model_cpu_s:.1f}")
    print(f"cpu_s = {trim.session.cpu_s:.1f}")
    print(f"offset_mv = {abs(outcome.offset):.4f}")
    print(f"spare_pct = {spare_pct(untrimmed, fitted.step):.2f}")
    print(f"drift_mv = {drift_mv(outcome.offset, held):.4f}")
    return 0
