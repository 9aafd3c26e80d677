"""Self-heating in the trim's runs: the HBTs, and the temperature each settles at.

Each npn13G2 has a thermal node t, its temperature rise in kelvin, behind rth and cth (the kit's
VBIC model; 11 ns for an Nx=1 unit). Started from an operating point without the LO, the quad's
units carry the tail currents split by their mismatch; with the LO running they carry it by the
switching duty, and the other units' dissipation moves with the bias lines' shift when the LO
starts. Their temperatures then move by tenths of a kelvin over tens of ns, and the IF offset
follows. Each trim run therefore estimates, from the LO periods that end at 1 ns, the temperature
that each unit settles at,
    T_final = mean(T) + tau * (T(stop) - T(start)) / (stop - start)
over whole LO periods (over a window, cth dT/dt = P - T/rth gives the mean dissipation
P = cth (T(stop) - T(start)) / window + mean(T) / rth, and the final temperature is rth P),
and sets the unit's thermal node there before it goes on.
"""

import re

import numpy as np

from .measure import TrimError, window_mean

NPN = "npn13g2"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Subcircuit definitions of a netlist: {name: (ports, [instance lines])}, names in lower case."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is not None:
                found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword.startswith("x"):
            current[2].append(words)
    return found


def devices(library, top, prefix):
    """Every leaf instance under subcircuit top, as (instance path, its words, its nets as seen from
    the top, model or subcircuit name), walked through the subcircuits of library. An npn13G2 is a
    leaf even where the netlist defines it."""
    def walk(name, path, nets_of):
        for words in library[name][1]:
            terminals = [word.lower() for word in words[1:] if "=" not in word]
            if not terminals:
                continue
            instance = f"{path}.{words[0].lower()}"
            nets = [nets_of.get(net, f"{path}.{net}") for net in terminals[:-1]]
            if terminals[-1] in library and terminals[-1] != NPN:
                yield from walk(terminals[-1], instance, dict(zip(library[terminals[-1]][0], nets)))
            else:
                yield instance, words, nets, terminals[-1]

    yield from walk(top, prefix, {port: port for port in library[top][0]})


def hbt_groups(text, top, prefix):
    """Thermal nodes of the npn13G2 instances under subcircuit top (instance path prefix), in
    groups of units in parallel: the same collector, base and emitter nets and the same parameters.
    Units whose terminals are all on one net (dummies) dissipate nothing and are left out."""
    library = subcircuits(text)
    if top.lower() not in library:
        raise TrimError(f"no subcircuit {top} in the netlist")
    groups = {}
    for instance, words, nets, model in devices(library, top.lower(), prefix):
        # dummies, with every terminal on one net, are left out
        if model == NPN and len(set(nets)) > 1:
            parameters = tuple(sorted(word.lower() for word in words[1:] if "=" in word))
            groups.setdefault((tuple(nets[:3]), parameters), []).append(f"{instance}.t")
    if not groups:
        raise TrimError(f"no npn13G2 under {top}")
    return list(groups.values())


def thermal_tau(showmod_text):
    """rth * cth of each model that ngspice's showmod printed, in seconds."""
    rth = [float(value) for value in re.findall(r"^\s*rth\s+(\S+)\s*$", showmod_text, re.M)]
    cth = [float(value) for value in re.findall(r"^\s*cth\s+(\S+)\s*$", showmod_text, re.M)]
    if not rth or len(rth) != len(cth):
        raise TrimError("showmod printed no rth and cth to read")
    return [r * c for r, c in zip(rth, cth)]


def final_temperature(time, rise, tau, start, stop):
    """Temperature rise that a thermal node settles at, from its waveform over [start, stop]."""
    if tau < 0:
        raise TrimError("a negative thermal time constant")
    mean = window_mean(time, rise, start, stop)
    # at the window's two ends, which are whole LO periods apart, so the LO ripple drops out
    change = float(np.interp(stop, time, rise) - np.interp(start, time, rise))
    return mean + tau * change / (stop - start)
