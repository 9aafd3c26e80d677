"""The quad's self-heating: which HBTs the LO drives, and the temperature they settle at.

Each npn13G2 has a thermal node t, its temperature rise in kelvin, behind rth and cth (the kit's
VBIC model; about 11 ns for one unit). Started from an operating point without the LO, the quad's
units carry the tail currents split by their mismatch; with the LO running they carry it by the
switching duty, so their temperatures move by tenths of a kelvin over tens of ns, and the IF offset
follows. The trim starts each run with the quad's thermal nodes at the temperature that the same
circuit settles at with the LO running, which is read from a short run by
    T_final = mean(T) + tau * (T(stop) - T(start)) / (stop - start)
over whole LO periods: over a window, cth dT/dt = P - T/rth gives the mean dissipation
P = cth (T(stop) - T(start)) / window + mean(T) / rth, and the final temperature is rth P.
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


def driven_hbts(text, top, prefix, ports):
    """Thermal nodes of the npn13G2 instances under subcircuit top whose base is one of its ports.

    prefix is top's instance path in the simulated circuit (xrx.xcore); ports are top's port names.
    """
    library = subcircuits(text)
    if top.lower() not in library:
        raise TrimError(f"no subcircuit {top} in the netlist")
    nodes = []

    def walk(name, path, driven):
        _, instances = library[name]
        for words in instances:
            terminals = [word.lower() for word in words[1:] if "=" not in word]
            if len(terminals) < 2:
                continue
            cell, nets = terminals[-1], terminals[:-1]
            instance = f"{path}.{words[0].lower()}"
            if cell == NPN:
                if len(nets) >= 2 and nets[1] in driven:
                    nodes.append(f"{instance}.t")
            elif cell in library:
                child_ports, _ = library[cell]
                walk(cell, instance, {port for port, net in zip(child_ports, nets) if net in driven})

    top_ports, _ = library[top.lower()]
    missing = [port for port in ports if port.lower() not in top_ports]
    if missing:
        raise TrimError(f"subcircuit {top} has no port {', '.join(missing)}")
    walk(top.lower(), prefix, {port.lower() for port in ports})
    if not nodes:
        raise TrimError(f"no npn13G2 under {top} has its base on {', '.join(ports)}")
    return nodes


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
