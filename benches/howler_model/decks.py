"""Decks of the model bench, each built around the project's own netlists."""

import re
from pathlib import Path

from howler_trim.thermal import NPN, devices, subcircuits

from .measure import ModelError

LO_HZ = 60.5e9
RF_HZ = 61e9
IF_HZ = 500e6
# 0 dBm available from 100 ohm differential, as in the conversion bench
LO_OPEN = 0.8944
# The operating point at 2.625 V and 125 C fails a plain Newton start in the HBT model, as in the
# conversion bench; 1 nA a volt at most.
OPTIONS = ".options rshunt=1e12 gmin=1e-10"

# the quad's devices by pair and output: (collector, base, emitter) at the core's ports
QUAD = {"a_positive": ("quadp", "lobp", "emp"), "a_negative": ("quadn", "lobn", "emp"),
        "b_positive": ("quadp", "lobn", "emn"), "b_negative": ("quadn", "lobp", "emn")}
CORE, CORE_PATH = "howler_core", "xcore"


def top_level(root):
    """The body of howler_rx with its ports as nets of the bench, so that the bench reaches the
    nets between its blocks (emp, emn, lobp, lobn)."""
    text = (Path(root) / "spice/howler_rx.sp").read_text()
    match = re.search(r"^\.subckt\s+howler_rx\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise ModelError("no subcircuit howler_rx in spice/howler_rx.sp")
    rename = {"vss": "0", "iref": "iref_pin"}
    ports = match.group(1).split()
    if not set(rename) <= set(ports):
        raise ModelError(f"howler_rx has the ports {ports}")
    lines = []
    for line in match.group(2).splitlines():
        if line.strip().startswith("*") or not line.strip():
            lines.append(line)
            continue
        lines.append(" ".join(rename.get(word, word) for word in line.split()))
    return "\n".join(lines)


def balun_primary(root):
    """Nets of the balun's primary ends in the receiver's top level."""
    for line in top_level(root).splitlines():
        words = line.split()
        if words and words[0].lower() == "xbalun":
            return words[1], words[2]
    raise ModelError("no xbalun in howler_rx")


def quad_units(netlist):
    """Device paths of the quad's npn13G2 units under the core, by QUAD's keys."""
    library = subcircuits(netlist)
    if CORE not in library:
        raise ModelError(f"no subcircuit {CORE} in the netlist")
    found = {key: [] for key in QUAD}
    wanted = {tuple(f"{CORE_PATH}.{net}" if net.startswith("quad") else net for net in nets): key
              for key, nets in QUAD.items()}

    for instance, _, nets, model in devices(library, CORE, CORE_PATH):
        key = wanted.get(tuple(nets[:3])) if model == NPN else None
        if key:
            found[key].append(f"q.{instance}.qnpn13g2")

    counts = {len(units) for units in found.values()}
    if 0 in counts or len(counts) != 1:
        raise ModelError(f"quad units found: {({key: len(units) for key, units in found.items()})}")
    return found


def fixture(code_bits, lo_running):
    lines = ["* supplies, reference and enable",
             "vcc vcc 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "iref vcc iref_pin 100u",
             "riref vcc iref_pin 1meg",
             "cref iref_pin 0 1p",
             "venable enable_src 0 {vddd}",
             "renable enable_src bias_en 100",
             "",
             "* trim code through 100 ohm"]
    for bit in range(6):
        level = "{vddd}" if code_bits >> bit & 1 else "0"
        lines += [f"vcode{bit} code{bit}_src 0 {level}", f"rcode{bit} code{bit}_src code{bit} 100"]
    lines += ["",
              "* RF source, 50 ohm, noiseless so that .noise gives the noise factor",
              "vrf rf_src 0 dc 0 ac 1",
              "rrf rf_src rfin 50 noisy=0",
              "",
              "* LO, 100 ohm differential"]
    if lo_running:
        lines += [f"vlop lop_src 0 sin(0 {LO_OPEN / 2:g} {LO_HZ:g})", f"vlon lon_src 0 sin(0 {-LO_OPEN / 2:g} {LO_HZ:g})"]
    else:
        lines += ["vlop lop_src 0 0", "vlon lon_src 0 0"]
    lines += ["rlop lop_src lop 50", "rlon lon_src lon 50",
              "",
              "* IF load",
              "rlp ifp 0 10k", "rln ifn 0 10k", "clp ifp 0 2p", "cln ifn 0 2p"]
    return "\n".join(lines)


def lo_deck(root, header, netlist, units, stop, step):
    """The receiver with the LO running and RF terminated, saving the IF pins and the quad's
    collector currents."""
    vectors = ["v(ifp)", "v(ifn)"] + [f"@{unit}[ic]" for key in QUAD for unit in units[key]]
    return "\n".join([
        "howler-rx LO-only run for the model",
        fixture(32, lo_running=True),
        "",
        top_level(root),
        "",
        OPTIONS,
        ".options klu",
        f".save {' '.join(vectors)}",
        f".tran {step:g} {stop:g} 0 {step:g}",
        f".include {Path(root) / 'spice/howler_controls.sp'}",
        f".include {header}",
        f".include {netlist}",
        ".end", ""]), vectors


def blocks_deck(root, header, netlist):
    """The receiver with its LO held at the positive peak, for operating points, .ac and .noise."""
    return "\n".join([
        "howler-rx block runs for the model",
        fixture(32, lo_running=False),
        "",
        "* LO held by DC through the buffer's base feed, so that one device of each quad pair",
        "* conducts. These stand in for the LO drive and are kept out of .noise.",
        "rholdp vcc lobp 2k noisy=0",
        "rholdn lobn 0 2.4k noisy=0",
        "",
        "* test currents into the quad emitters and out of the IF pins",
        "iin emp emn dc 0 ac 0",
        "itest ifn ifp dc 0",
        "",
        top_level(root),
        "",
        OPTIONS,
        f".include {Path(root) / 'spice/howler_controls.sp'}",
        f".include {header}",
        f".include {netlist}",
        ".end", ""])


def conversion_deck(root, header, netlist):
    """The conversion bench's deck as it stands, with its analysis control left out."""
    benches = Path(root) / "benches"
    source = (benches / "conversion.sp").read_text()
    if ".control" not in source:
        raise ModelError("benches/conversion.sp has no .control block")
    body = source.split(".control", 1)[0].splitlines()
    lines = [body[0] + " (model bench)"]
    for line in body[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f".include {(benches / words[1]).resolve()}"
        lines.append(line)
    if not any(line.lower().startswith(".tran") for line in lines):
        raise ModelError("benches/conversion.sp has no .tran line")
    # after pins.sp, whose .param vddd is only a default
    lines += [f".include {header}", f".include {netlist}", ".end", ""]
    return "\n".join(lines)


def model_deck(parameters, stop, step):
    """The baseband model on 1 mV at the IF from 50 ohm, driving the real IF load. The model is
    loaded from the configuration's [spice] osdi."""
    weights = " ".join(f"w{bit}={value:.9g}" for bit, value in enumerate(parameters["w"]))
    return "\n".join([
        "howler-rx baseband model at 500 MHz",
        f"vsrc src 0 sin(0 1m {IF_HZ:g})",
        "rsrc src vin 50",
        "n1 vin 0 ifp ifn bbmod",
        f".model bbmod howler_bb gain={parameters['gain']:.9g} fp={parameters['fp']:.9g} v0={parameters['v0']:.9g}",
        f"+ {weights} code=32 vcm={parameters['vcm']:.9g} rout={parameters['rout']:.9g}",
        "rlp ifp 0 10k", "rln ifn 0 10k", "clp ifp 0 2p", "cln ifn 0 2p",
        f".tran {step:g} {stop:g}",
        ".end", ""])
