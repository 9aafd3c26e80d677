"""Phase margin of every beta-helper loop, from its loop gain in .ac by double injection.

Each loop is broken at its helper's base in a copy of $SIGNOFF_NETLIST: the base moves to a net of
its own, a 0 V source joins it to the loop's net, and a 0 A source feeds the loop's net. The
extracted core can carry no probe, so the schematic blocks are probed the same way and their own
files hold no test sources. With a the voltage at the helper's base while the 0 V source is driven
at 1, and b the current into the base while the 0 A source is driven at 1,

    T = 1 / (a + b) - 1

which is Middlebrook's 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) with Tv = (1 - a)/a and
Ti = (1 - b)/b. It holds whatever the impedance on either side of the break, and when the break
passes signal both ways.
"""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
from howler_trim.measure import TrimError  # noqa: E402
from howler_trim.thermal import hbt_groups  # noqa: E402

# sweep, 40 points a decade
START_HZ, STOP_HZ, PER_DECADE = 1e3, 100e9, 40

# the receiver as the deck instantiates it
TOP, TOP_PATH = "howler_rx", "xrx"


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    name: str
    # (subcircuit, instance) of the helper; the first that the netlist holds is taken, so the
    # core's extraction and its schematic both serve
    places: tuple
    # terminal of the helper that is moved to the probe, 1 for the base
    terminal: int = 1


LOOPS = (
    Loop("bias_reference", (("bias", "xqh0"),)),
    Loop("bias_tail", (("bias", "xqht"),)),
    Loop("lna_stage1", (("lna", "xqh1"),)),
    Loop("lna_stage2", (("lna", "xqh2"),)),
    Loop("if_reference", (("howler_core", "xif_xqh"), ("if_amp", "xqh"))),
)

FIXTURE = """
* supplies
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* reference current with 1 Mohm output resistance, and enable through the control path
iref vcc iref_pin 100u
riref vcc iref_pin 1meg
venable enable_src 0 {vddd}
renable enable_src bias_en 100

* code 32, driven through 100 ohm
vcode5 code5_src 0 {vddd}
rcode5 code5_src code5 100
%(code)s

* LO and RF sources off, behind their own impedance
rlop lop 0 50
rlon lon 0 50
rrf rfin 0 50

* IF load
rlp ifp 0 10k
rln ifn 0 10k
clp ifp 0 2p
cln ifn 0 2p

xrx vcc vddd 0 rfin lop lon iref_pin ifp ifn bias_en code5 code4 code3 code2 code1 code0 howler_rx
"""


def sweep_points():
    decades = np.log10(STOP_HZ / START_HZ)
    return int(round(decades * PER_DECADE)) + 1


# netlist

def _logical(lines):
    """Lines joined with their '+' continuations: [(first line index, last line index, text)]."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            first, _, text = joined[-1]
            joined[-1] = (first, index, text + " " + line[1:])
        else:
            joined.append((index, index, line))
    return joined


def subcircuits(text):
    """{name: (ports, [instance lines as word lists])}, names in lower case."""
    found = {}
    current = None
    for _, _, line in _logical(text.splitlines()):
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is not None:
                found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword.startswith("x"):
            current[2].append([word.lower() for word in words])
    return found


def instance_path(library, top, top_path, target):
    """Instance path of the one instance of subcircuit target under top."""
    paths = []

    def walk(name, path):
        if name == target:
            paths.append(path)
            return
        for words in library[name][1]:
            terminals = [word for word in words[1:] if "=" not in word]
            if terminals and terminals[-1] in library:
                walk(terminals[-1], f"{path}.{words[0]}")

    if top not in library:
        raise LoopError(f"no subcircuit {top} in the netlist")
    walk(top, top_path)
    if len(paths) != 1:
        raise LoopError(f"{len(paths)} instances of {target} under {top}, where one was expected")
    return paths[0]


def insert_probe(text, loop):
    """The netlist with loop's probe in it, the subcircuit that holds the probe, and the probe's net."""
    lines = text.splitlines()
    hits = []
    subckt = None
    for first, last, line in _logical(lines):
        words = line.split(";", 1)[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subckt = words[1].lower()
        elif keyword == ".ends":
            subckt = None
        elif (subckt, keyword) in loop.places:
            hits.append((first, last, subckt, words))
    if len(hits) != 1:
        wanted = " or ".join(f"{instance} in {name}" for name, instance in loop.places)
        raise LoopError(f"loop {loop.name}: {len(hits)} instances of {wanted} in the netlist, where one was expected")
    first, last, subckt, words = hits[0]
    terminals = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
    if len(terminals) < loop.terminal + 2:
        raise LoopError(f"loop {loop.name}: {words[0]} has no terminal {loop.terminal}")
    position = terminals[loop.terminal]
    net = words[position]
    probe = f"loop_{loop.name}"
    words = list(words)
    words[position] = probe
    lines[first:last + 1] = [" ".join(words)]

    # source lines before the subcircuit's end
    end = next(index for index in range(first, len(lines)) if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends")
    lines[end:end] = [f"* probe of loop {loop.name}, at the base of {words[0]}",
                      f"vloop_{loop.name} {probe} {net} dc 0 ac 0",
                      f"iloop_{loop.name} 0 {net} dc 0 ac 0"]
    return "\n".join(lines) + "\n", subckt, probe


# deck

def control_lines(probes):
    """probes: [(loop name, instance path of the subcircuit that holds its probe)]."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", "echo operating point done"]
    sweep = f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    for name, path in probes:
        source = f"v.{path}.vloop_{name}"
        current = f"i.{path}.iloop_{name}"
        lines += ["", f"* loop {name}",
                  f"alter @{source}[acmag]=1", sweep,
                  f"wrdata {name}_voltage.txt v({path}.loop_{name})",
                  f"alter @{source}[acmag]=0",
                  f"alter @{current}[acmag]=1", sweep,
                  f"wrdata {name}_current.txt i({source})",
                  f"alter @{current}[acmag]=0"]
    lines += ["", "echo sweeps done", ".endc"]
    return lines


def write_deck(folder, netlist_text, header, root=ROOT):
    folder = Path(folder)
    probes = []
    for loop in LOOPS:
        netlist_text, subckt, _ = insert_probe(netlist_text, loop)
        probes.append((loop.name, subckt))
    top_text = (Path(root) / "spice/howler_rx.sp").read_text() + (Path(root) / "spice/howler_controls.sp").read_text()
    whole = netlist_text + "\n" + top_text
    library = subcircuits(whole)
    probes = [(name, instance_path(library, TOP, TOP_PATH, subckt)) for name, subckt in probes]
    thermal = [node for group in hbt_groups(whole, TOP, TOP_PATH) for node in group]
    (folder / "cells_probed.spice").write_text(netlist_text)

    code = "\n".join(f"rcode{bit} code{bit} 0 100" for bit in range(5))
    text = "\n".join([
        "howler-rx beta-helper loop gain",
        f".include {header}",
        f".include {folder / 'cells_probed.spice'}",
        f".include {root}/spice/howler_rx.sp",
        f".include {root}/spice/howler_controls.sp",
        FIXTURE % {"code": code},
        "* HBT thermal nodes held in .ac",
        "* ngspice's VBIC stamps the electrothermal coupling into .ac with the wrong sign: at low",
        "* frequency an npn13G2 unit's output conductance comes out negative where DC and transient",
        "* give it positive. 1 F on every thermal node keeps the self-heating in the operating point",
        "* and takes it out of the small signal, so the loop gain is that of isothermal devices.",
        *[f"cth{index} {node} 0 1" for index, node in enumerate(thermal)],
        "",
        "* The operating point at the fast corner fails a plain Newton start in the HBT model.",
        "* 1e12 ohm from every node and 1e-10 S across every junction let it converge.",
        ".options rshunt=1e12 gmin=1e-10",
        "* Every .ac solves the operating point again, and KLU takes about a third off each.",
        ".options klu",
        *control_lines(probes),
        ".end", ""])
    deck = folder / "bias_loop.sp"
    deck.write_text(text)
    return deck


# results

def read_wrdata(path, points):
    """Frequency and the complex vector of an ngspice wrdata file with one vector."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"no sweep in {path}: {error.strerror}") from None
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise LoopError(f"{path} has no wrdata header")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3:
            raise LoopError(f"{path} holds a line of {len(words)} columns where 3 were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise LoopError(f"{path} holds a value that is not a number") from None
    if len(rows) != points:
        raise LoopError(f"{path} holds {len(rows)} points where {points} were expected; the sweep was cut short")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise LoopError(f"{path} has frequencies out of order")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def loop_gain(voltage, current):
    """T from the probe's voltage in the voltage sweep and the current into the helper's side in
    the current sweep."""
    total = np.asarray(voltage) + np.asarray(current)
    if np.any(total == 0):
        raise LoopError("the probe saw no response")
    return 1 / total - 1


def margin(frequency, gain):
    """Least phase margin over the unity-gain crossings of gain, in degrees, and its frequency in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude.max() <= 1:
        raise LoopError(f"the loop gain never reaches unity, {magnitude.max():.3g} at most")
    if magnitude[-1] >= 1:
        raise LoopError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz")
    if magnitude[0] > 1 and gain[0].real <= 0:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, positive feedback")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    worst = None
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found = (180 - abs(angle), float(np.exp(log_f)))
        if worst is None or found[0] < worst[0]:
            worst = found
    return worst


def loop_margin(voltage_path, current_path, points):
    """Phase margin, unity-gain frequency and loop gain at the lowest frequency of one loop, from
    the wrdata files of its two sweeps."""
    frequency, voltage = read_wrdata(voltage_path, points)
    frequency_2, probe_current = read_wrdata(current_path, points)
    if not np.allclose(frequency, frequency_2):
        raise LoopError("the two sweeps have different frequencies")
    # ngspice's current of a source flows into its positive terminal, the helper's side
    gain = loop_gain(voltage, -probe_current)
    pm, crossing = margin(frequency, gain)
    return pm, crossing, abs(gain[0])


def results(folder, points):
    """{loop name: (phase margin, unity-gain frequency, loop gain at the lowest frequency)}."""
    found = {}
    for loop in LOOPS:
        try:
            found[loop.name] = loop_margin(Path(folder) / f"{loop.name}_voltage.txt",
                                           Path(folder) / f"{loop.name}_current.txt", points)
        except LoopError as error:
            raise LoopError(f"loop {loop.name}: {error}") from None
    return found


def report(found):
    lines = []
    for name, (pm, crossing, low) in found.items():
        lines += [f"{name}_pm_deg = {pm:.2f}",
                  f"{name}_ugf_mhz = {crossing / 1e6:.2f}",
                  f"{name}_t0_db = {20 * np.log10(low):.1f}"]
    worst = min(found, key=lambda name: found[name][0])
    lines += [f"least margin in loop {worst}", f"pm_deg = {found[worst][0]:.2f}"]
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck = write_deck(folder, netlist, os.environ["SIGNOFF_HEADER"])
    for loop in LOOPS:
        for kind in ("voltage", "current"):
            (folder / f"{loop.name}_{kind}.txt").unlink(missing_ok=True)
    log = folder / "bias_loop.log"
    with open(log, "w") as output:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0:
        raise LoopError(f"ngspice exited with {run.returncode}; see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise LoopError(f"ngspice reported: {errors[0].strip()}")
    if "sweeps done" not in text:
        raise LoopError(f"ngspice stopped before the last sweep; see {log}")
    print(report(results(folder, sweep_points())))
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, TrimError) as error:
        print(f"bias_loop failed: {error}")
        sys.exit(1)
