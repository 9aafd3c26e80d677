"""The baseband model as the trim fits and searches it."""

import re
from dataclasses import dataclass
from pathlib import Path

from .measure import TrimError, printed_value
from .search import MID_CODE, TOP_CODE, binary_search

BITS = 6
STEP_DOWN, STEP_UP = MID_CODE - 16, MID_CODE + 15
# a verified offset further than this many steps from the model's prediction refits v0 once
REFIT_STEPS = 0.3
MODEL_TITLE = "howler-rx baseband model"
LOAD_OHMS = 10e3
# The pins' division by rout into the load scales every offset alike, so rout only has to match
# between the deck and the fit.
ROUT_OHMS = 50.0


def bit(code, index):
    return code >> index & 1


def toggled_codes():
    """Code 32 with one bit toggled at a time, bit 0 first."""
    return [MID_CODE ^ 1 << index for index in range(BITS)]


def model_offset(v0, weights, code):
    """The model's offset at a code: v0 at mid-scale, and each bit's weight against code 32."""
    return v0 + sum(weight * (bit(code, index) - bit(MID_CODE, index)) for index, weight in enumerate(weights))


def bit_weights(at_mid, at_toggled):
    """Each bit's weight from offsets at code 32 and at code 32 with that bit toggled."""
    if len(at_toggled) != BITS:
        raise TrimError(f"{len(at_toggled)} toggled codes measured, {BITS} needed")
    return [(value - at_mid) / (bit(code, index) - bit(MID_CODE, index))
            for index, (code, value) in enumerate(zip(toggled_codes(), at_toggled))]


def step_code(untrimmed, slope):
    """The code of the step's own run: 16 codes down or 15 up, whichever side cancels the offset.
    slope is any figure with the sign of the offset's change with the code."""
    if slope == 0:
        raise TrimError("the DAC moves the offset neither way")
    return STEP_DOWN if untrimmed * slope > 0 else STEP_UP


@dataclass
class Fit:
    v0: float
    weights: list
    step: float

    def offset(self, code):
        return model_offset(self.v0, self.weights, code)


def fit(untrimmed, code, at_code, relative):
    """v0 and the bit weights from the offsets at code 32 and at the step's code (both with the LO
    running), and bit weights in any scale (with the LO off). step is the change per code between
    the two runs."""
    span = model_offset(0.0, relative, code)
    if span == 0:
        raise TrimError(f"the relative bit weights give no change between codes {MID_CODE} and {code}")
    scale = (at_code - untrimmed) / span
    # the DAC moves the offset the same way with the LO on and off
    if scale <= 0:
        raise TrimError(f"the step run at code {code} moved the offset by {at_code - untrimmed:.4f} mV, "
                        f"against {span:.4f} from the LO-off bit weights")
    return Fit(untrimmed, [scale * weight for weight in relative], (at_code - untrimmed) / (code - MID_CODE))


@dataclass
class Outcome:
    code: int
    offset: float
    predicted: float
    refits: int


def search_and_verify(search, verify, step):
    """search(shift) gives a code and the model's offset there with v0 moved by shift; verify(code)
    gives the offset on transistors. Where the two differ by more than REFIT_STEPS steps, v0 is
    refitted once and the better verified code is kept."""
    code, predicted = search(0.0)
    found = Outcome(code, verify(code), predicted, 0)
    if abs(found.offset - predicted) <= REFIT_STEPS * abs(step):
        return found
    shift = found.offset - predicted
    code, predicted = search(shift)
    again = Outcome(code, verify(code), predicted, 1)
    if abs(again.offset) < abs(found.offset):
        return again
    found.refits = 1
    return found


def deck_text():
    return "\n".join([
        MODEL_TITLE,
        "* RF terminated, no noise record",
        "rvin vin 0 50",
        "rnin nin 0 50",
        "n1 vin nin ifp ifn bbmod",
        f".model bbmod howler_bb v0=0 w0=0 w1=0 w2=0 w3=0 w4=0 w5=0 code={MID_CODE} vcm=1.2 rout={ROUT_OHMS:g}",
        "",
        "* IF load",
        f"rlp ifp 0 {LOAD_OHMS:g}",
        f"rln ifn 0 {LOAD_OHMS:g}",
        "clp ifp 0 2p",
        "cln ifn 0 2p",
        ".end", ""])


def circuit_numbers(listing):
    """{title: number} from what ngspice's setcirc prints."""
    found = {}
    for line in listing.splitlines():
        match = re.fullmatch(r"\s*(?:Current\s+)?(\d+)\s+(\S.*?)\s*", line)
        if match:
            found[match.group(2)] = int(match.group(1))
    return found


class ModelCircuit:
    """The model as a second circuit of the trim's ngspice session, with its offsets in mV at the pins."""

    def __init__(self, session, folder, home):
        self.session = session
        self.home = home
        deck = Path(folder) / "trim_model.sp"
        deck.write_text(deck_text())
        if f"Circuit: {MODEL_TITLE}" not in session.command(f"source {deck.resolve()}"):
            raise TrimError(f"ngspice loaded no model circuit from {deck}")
        self.fit = None
        self.vcm = None
        self.shift = 0.0
        self.steps = 0
        self.cache = {}
        # the fraction of the model's own offset that reaches the pins
        self.division = LOAD_OHMS / (LOAD_OHMS + ROUT_OHMS)
        self.switch(home)

    def switch(self, title):
        """Make a circuit the current one. Its number is looked up each time, because a reset of
        the receiver loads it again under a new number."""
        numbers = circuit_numbers(self.session.command("setcirc"))
        if title not in numbers:
            raise TrimError(f"setcirc listed {sorted(numbers)}, not {title!r}")
        if title not in self.session.command(f"setcirc {numbers[title]}"):
            raise TrimError(f"setcirc {numbers[title]} did not make {title!r} the current circuit")

    def load(self, shift):
        """The fit with v0 moved by shift, and the pins' common mode (V), into the current circuit."""
        if self.fit is None or self.vcm is None:
            raise TrimError("the model circuit has no fit to load")
        self.shift, self.cache = shift, {}
        values = [self.fit.v0 + shift, *self.fit.weights]
        names = ["v0", *[f"w{index}" for index in range(BITS)]]
        # altermod takes the first parameter of its line alone, so each gets its own line
        settings = [f"altermod bbmod {name}={1e-3 * value / self.division:.9g}" for name, value in zip(names, values)]
        settings.append(f"altermod bbmod vcm={self.vcm:.6g}")
        self.session.command(*settings)

    def offset_mv(self, code):
        """The pins' offset at a code, from an operating point of the current circuit."""
        if code not in self.cache:
            self.steps += 1
            printed = self.session.command(f"altermod bbmod code={code}", "op", "let vd = v(ifp) - v(ifn)", "print vd")
            self.cache[code] = 1e3 * printed_value(printed, "vd")
        return self.cache[code]

    def search(self, shift):
        """Load the fit with v0 moved by shift, check it at the pins, and search it. Returns the code
        and the model's offset there."""
        if self.fit is None or self.vcm is None:
            raise TrimError("the model circuit has no fit to load")
        self.switch(MODEL_TITLE)
        try:
            self.load(shift)
            for code in (MID_CODE, 0, TOP_CODE):
                expected = self.fit.offset(code) + shift
                if abs(self.offset_mv(code) - expected) > 1e-3 * max(1.0, abs(expected)):
                    raise TrimError(f"the model circuit reads {self.offset_mv(code):.4f} mV at code {code}, "
                                    f"where its fit gives {expected:.4f} mV")
            code = binary_search(self.offset_mv)
            return code, self.offset_mv(code)
        finally:
            self.switch(self.home)
