"""The model bench at one corner: block runs, the model's parameters, and its gain against the
receiver's conversion transient."""

import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from howler_trim.bench import printed_values
from howler_trim.measure import read_wrdata, window_mean
from howler_trim.session import Session

from . import decks
from .measure import (ModelError, bit_weights, corner_frequency, fit_white_flicker, gain_db, input_white_noise,
                      model_offset, noise_factor, quad_conversion, read_spectrum, write_parameters)

LOAD_OHM = 10e3
MID_CODE = 32
TEST_CURRENT = 100e-6
# The LO-only run starts from the operating point without the LO, and the IF common mode moves
# by about 30 mV over the first nanosecond as the bias lines take up the LO. Its last 20 LO periods
# give the switching function and the offset, and the 20 before them the offset's settling.
LO_STOP, LO_STEP, LO_PERIODS = 2e-9, 1e-12, 20
# the conversion bench's window: one IF period after 3 ns
CONVERSION_STOP, CONVERSION_PERIODS = 5e-9, 1
MODEL_STOP, MODEL_STEP, MODEL_PERIODS = 10e-9, 1e-12, 2
IF_SWEEP = "ac dec 20 1k 20g"
NOISE_SWEEP = "noise v(ifp,ifn) vrf dec 5 1 1meg"
NOISE_POINTS = 31
# lines that ngspice prints as warnings where a value that we read was not made
MISSING = re.compile(r"is not available|no such vector|not found|unknown parameter|can't find", re.I)


def session(folder, name, text):
    place = Path(folder) / name
    place.mkdir(exist_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text(text)
    run = Session(deck, place)
    run.command("set num_threads=1")
    return run


def checked(run, *lines):
    text = run.command(*lines)
    match = MISSING.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
        raise ModelError(f"ngspice: {line.strip()}")
    return text


def values(run, names, *lines):
    try:
        found = printed_values(checked(run, *lines, f"print {' '.join(names)}"), names)
    except ValueError as error:
        raise ModelError(f"ngspice printed a value that is not a number: {error}") from None
    for name, value in zip(names, found):
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value}")
    return found


def block_runs(folder, root, header, netlist, vddd):
    """Operating points, .ac and .noise with the LO held at its positive peak."""
    run = session(folder, "blocks", decks.blocks_deck(root, header, netlist))
    result = {}
    try:
        # IF pins at code 32, and the hold
        positive, negative, base_p, base_n = values(run, ["v(ifp)", "v(ifn)", "v(lobp)", "v(lobn)"], "op")
        result["vcm_pins"] = (positive + negative) / 2
        result["offset_held"] = positive - negative
        result["lo_split"] = base_p - base_n

        # output resistance from a differential test current, both ways
        moved = []
        for current in (TEST_CURRENT, -TEST_CURRENT):
            positive, negative = values(run, ["v(ifp)", "v(ifn)"], f"alter itest dc={current:g}", "op")
            moved.append(positive - negative)
        checked(run, "alter itest dc=0")
        thevenin = (moved[0] - moved[1]) / (4 * TEST_CURRENT)
        if not 0 < thevenin < LOAD_OHM:
            raise ModelError(f"IF pins of {thevenin:g} ohm behind their 10 kohm loads")
        result["rout"] = 1 / (1 / thevenin - 1 / LOAD_OHM)

        # each bit toggled from code 32
        toggled = []
        for bit in range(6):
            code = MID_CODE ^ (1 << bit)
            level = vddd if code >> bit & 1 else 0
            rest = vddd if MID_CODE >> bit & 1 else 0
            positive, negative = values(run, ["v(ifp)", "v(ifn)"], f"alter vcode{bit} dc={level:g}", "op")
            checked(run, f"alter vcode{bit} dc={rest:g}")
            toggled.append(positive - negative)
        result["w_pins"] = bit_weights(result["offset_held"], toggled, MID_CODE)

        # IF transimpedance from the quad emitters, and its bandwidth
        checked(run, "alter @iin[acmag]=1", "alter @vrf[acmag]=0", IF_SWEEP,
                "let zmag = mag(v(ifp)-v(ifn))", "wrdata if_ac.txt zmag")
        frequency, (magnitude,) = read_wrdata(run.folder / "if_ac.txt", 1)
        result["if_ohm"] = float(magnitude[0])
        result["fp"] = corner_frequency(frequency, magnitude)
        (result["if_ohm_500mhz"],) = values(run, ["z500"], f"ac lin 1 {decks.IF_HZ:g} {decks.IF_HZ:g}",
                                            "let z500 = mag(v(ifp)-v(ifn))")

        # front end: differential RF current into the quad emitters per volt on the matched input
        # Each emitter node takes the secondary winding's and the interwinding capacitor's current,
        # less the route estimate's. ngspice gives an inductor's current but not a capacitor's.
        p1, p2 = decks.balun_primary(root)
        current, common, impedance = values(
            run, ["fe_current", "fe_common", "quad_in_ohm"],
            "alter @iin[acmag]=0", "alter @vrf[acmag]=1", f"ac lin 1 {decks.RF_HZ:g} {decks.RF_HZ:g}",
            f"let omega = {2 * math.pi * decks.RF_HZ:.9g}",
            f"let into_p = -i(l.xbalun.ls1) - j(omega*@c.xbalun.cw1[capacitance]*(v(emp)-v({p1}))) - j(omega*@cwep[capacitance]*v(emp))",
            f"let into_n = i(l.xbalun.ls2) - j(omega*@c.xbalun.cw2[capacitance]*(v(emn)-v({p2}))) - j(omega*@cwen[capacitance]*v(emn))",
            "let fe_current = mag(into_p - into_n) / 2",
            "let fe_common = mag(into_p + into_n) / mag(into_p - into_n)",
            "let quad_in_ohm = mag(v(emp) - v(emn)) / mag(into_p - into_n)")
        # the source is 1 V open, 0.5 V on a matched input
        result["fe_siemens"] = current / 0.5
        result["fe_common"] = common
        result["quad_in_ohm"] = impedance

        # front end noise factor, and the IF noise at the pins
        (input_noise,) = values(run, ["inoise_spectrum"], f"noise v(xcore.quadp,xcore.quadn) vrf lin 1 {decks.RF_HZ:g} {decks.RF_HZ:g}")
        result["noise_factor"] = noise_factor(input_noise)
        # a sweep leaves the integrated noise as the current plot, its spectrum just before it
        checked(run, NOISE_SWEEP, "setplot previous", "wrdata if_noise.txt onoise_spectrum")
        result["if_noise"] = read_spectrum(run.folder / "if_noise.txt", NOISE_POINTS, 1, 1e6)
    finally:
        run.close()
    return result


def lo_run(folder, root, header, netlist, units):
    """Switching function of the quad and the IF offset, with the LO running and RF terminated."""
    text, vectors = decks.lo_deck(root, header, netlist, units, LO_STOP, LO_STEP)
    run = session(folder, "lo_run", text)
    try:
        checked(run, "run", f"wrdata lo_run.txt {' '.join(vectors)}")
    finally:
        run.close()
    time, (positive, negative, *currents) = read_wrdata(run.folder / "lo_run.txt", len(vectors))
    sums, index = {}, 0
    for key in decks.QUAD:
        count = len(units[key])
        sums[key] = np.sum(currents[index:index + count], axis=0)
        index += count
    conversion, _ = quad_conversion(time, *(sums[key] for key in decks.QUAD), decks.LO_HZ, LO_STOP, LO_PERIODS)
    window = LO_PERIODS / decks.LO_HZ
    offset = window_mean(time, positive - negative, LO_STOP - window, LO_STOP)
    before = window_mean(time, positive - negative, LO_STOP - 2 * window, LO_STOP - window)
    common = window_mean(time, (positive + negative) / 2, LO_STOP - window, LO_STOP)
    return conversion, offset, abs(offset - before), common


def conversion_run(folder, root, header, netlist):
    run = session(folder, "conversion", decks.conversion_deck(root, header, netlist))
    try:
        checked(run, "run", "wrdata conversion.txt v(ifp) v(ifn)")
    finally:
        run.close()
    time, (positive, negative) = read_wrdata(run.folder / "conversion.txt", 2)
    return gain_db(time, positive - negative, decks.IF_HZ, CONVERSION_STOP, CONVERSION_PERIODS)


def model_run(folder, parameters, scale):
    """The model's gain on the IF tone, and its pins at three codes against the levels that the
    parameters were taken from."""
    run = session(folder, "model", decks.model_deck(parameters, MODEL_STOP, MODEL_STEP))
    try:
        checked(run, "run", "wrdata model.txt v(ifp) v(ifn)")
        for code in (MID_CODE, 0, 63):
            positive, negative = values(run, ["v(ifp)", "v(ifn)"], f"altermod n1 code={code}", "op")
            expected = model_offset(parameters["v0"], parameters["w"], code, MID_CODE) / scale
            if abs(positive - negative - expected) > 1e-6 or abs((positive + negative) / 2 - parameters["vcm"] / scale) > 1e-6:
                raise ModelError(f"the model's pins at code {code} sit at {positive:.6f} and {negative:.6f} V, "
                                 f"against an offset of {expected:.6f} V about {parameters['vcm'] / scale:.6f} V")
    finally:
        run.close()
    time, (positive, negative) = read_wrdata(run.folder / "model.txt", 2)
    return gain_db(time, positive - negative, decks.IF_HZ, MODEL_STOP, MODEL_PERIODS)


def cpu_s():
    """CPU time of the ngspice runs so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path(__file__).resolve().parents[2]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    units = decks.quad_units(Path(netlist).read_text())

    spent = [("block runs", cpu_s())]
    blocks = block_runs(folder, root, header, netlist, vddd)
    spent.append(("LO-only run", cpu_s()))
    quad, offset, settle, common = lo_run(folder, root, header, netlist, units)

    # the pins see the model's open-circuit levels through rout into the 10 kohm loads
    scale = (LOAD_OHM + blocks["rout"]) / LOAD_OHM
    gain_pins = blocks["fe_siemens"] * quad * blocks["if_ohm"]
    white, flicker, residual = fit_white_flicker(*blocks["if_noise"])
    parameters = {
        "corner": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "gain": scale * gain_pins,
        "fp": blocks["fp"],
        "v0": scale * offset,
        "w": [scale * step for step in blocks["w_pins"]],
        "vcm": scale * blocks["vcm_pins"],
        "rout": blocks["rout"],
        "noise_white": input_white_noise(blocks["noise_factor"], gain_pins, white),
        "noise_flicker": flicker / gain_pins ** 2,
    }
    spent.append(("model", cpu_s()))
    parameters["cg_model_db"] = model_run(folder, parameters, scale)
    spent.append(("conversion transient", cpu_s()))
    parameters["cg_transistor_db"] = conversion_run(folder, root, header, netlist)
    spent.append(("", cpu_s()))
    write_parameters(folder / "model.json", parameters)

    print("model parameters from block runs on the extracted core; model gain against the conversion transient")
    print(f"front end, A per V on the matched input at 61 GHz: fe_gain = {blocks['fe_siemens']:.6g}")
    print(f"common-mode share of the emitter current: {blocks['fe_common']:.4f}, quad input {blocks['quad_in_ohm']:.3f} ohm a side")
    print(f"quad conversion from its switching function: quad_conversion = {quad:.5f} (ideal {2 / math.pi:.5f})")
    print(f"IF transimpedance at 1 kHz: if_ohm = {blocks['if_ohm']:.5g}, at 500 MHz {blocks['if_ohm_500mhz']:.5g} ohm")
    print(f"LO held at a split of {blocks['lo_split']:.3f} V, held offset {1e3 * blocks['offset_held']:.4f} mV")
    print(f"block product at the pins: {20 * math.log10(gain_pins):.3f} dB, at 500 MHz through one pole "
          f"{20 * math.log10(gain_pins / math.hypot(1, decks.IF_HZ / blocks['fp'])):.3f} dB")
    for key in ("gain", "fp", "v0"):
        print(f"{key} = {parameters[key]:.6g}")
    for bit, weight in enumerate(parameters["w"]):
        print(f"w{bit} = {weight:.6g}")
    for key in ("vcm", "rout", "noise_white", "noise_flicker"):
        print(f"{key} = {parameters[key]:.6g}")
    print(f"front end noise factor: nf_db = {10 * math.log10(blocks['noise_factor']):.3f}")
    print(f"IF noise at the pins: white {white:.4g} V^2/Hz, flicker {flicker:.4g} V^2, worst misfit {100 * residual:.1f} %")
    print(f"input noise at 1 kHz: {1e9 * math.sqrt(parameters['noise_white'] + parameters['noise_flicker'] / 1e3):.4g} nV/rtHz")
    print(f"offset settling over the last two windows of the LO run: {1e3 * settle:.4f} mV")
    print(f"IF common mode at the pins: {blocks['vcm_pins']:.4f} V with the LO held, {common:.4f} V with it running")
    print(f"cg_transistor_db = {parameters['cg_transistor_db']:.4f}")
    print(f"cg_model_db = {parameters['cg_model_db']:.4f}")
    print(f"cg_error_db = {abs(parameters['cg_model_db'] - parameters['cg_transistor_db']):.4f}")
    for (name, start), (_, stop) in zip(spent, spent[1:]):
        print(f"CPU of the {name}: {stop - start:.1f} s")
    print(f"cpu_s = {spent[-1][1]:.1f}")
    return 0
